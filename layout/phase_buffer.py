# Phase buffer layout

import sys

from sheet import Sheet

PORTS = ["vdda", "vss", "vbn", "in_p", "in_n", "out_p", "out_n"]

# npn13G2 outlines (pSD) from the emitter centre, its emitter pitch, and the rppd outline beyond its body
NPN_LEFT, NPN_RIGHT, NPN_BELOW, NPN_ABOVE = 3.35, 3.35, 3.33, 3.78
EMITTER_PITCH = 1.85
RESISTOR_BELOW, RESISTOR_ABOVE = 0.61, 0.61

# The npn13G2 outlines may touch, since their pSD merges, while rppd's EXTBlock keeps 0.31 um from pSD (EXTB.c).
NPN_GAP = 0.0
RESISTOR_GAP = 0.4
EDGE = 0.6
STRAP = 1.0
STUB = 0.3

sheet = Sheet("phase_buffer")
rect, pcell, place = sheet.rect, sheet.pcell, sheet.place
labelled = set()


def via(x, y, top_layer, columns=1, rows=1):
    place(pcell("via_stack", b_layer="Metal1", t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y)


def label(net, x, y):
    sheet.label(net, x, y)
    labelled.add(net)


def npn(x, y, emitters):
    """Place an npn13G2 with its first emitter at (x, y); return its terminals as (x1, x2, y1, y2) boxes."""
    place(pcell("npn13G2", Nx=emitters), x, y)
    span = EMITTER_PITCH * (emitters - 1)
    collector_top = 1.25 if emitters == 1 else 1.46
    return {
        "collector": (x - 0.925, x + span + 0.925, y + 1.02, y + collector_top),
        "base": (x - 0.975, x + span + 0.975, y - 1.26, y - 1.02),
        "emitter": (x - 0.925, x + span + 0.925, y - 0.785, y + 0.77),
        "centre": x + span / 2,
    }


def resistor(x, y, w, l):
    """Place an rppd with its body's lower left corner at (x, y); return its end contacts' Metal1 bars."""
    place(pcell("rppd", w=f"{w}u", l=f"{l}u", b=0), x, y)
    return {"low": (x + 0.02, x + w - 0.02, y - 0.43, y - 0.13), "high": (x + 0.02, x + w - 0.02, y + l + 0.13, y + l + 0.43)}


def port(net, x, y, side):
    """Lift a Metal1 point to Metal3, padded to the M2.d and M3.d areas, and run a labelled stub to the cell's side."""
    via(x, y, "Metal3")
    rect("Metal2", x - 0.24, y - 0.2, x + 0.24, y + 0.2)
    end = 0.0 if side == "left" else width
    inner = x + 0.3 if side == "left" else x - 0.3
    rect("Metal3", inner, y - STUB / 2, end, y + STUB / 2)
    label(net, end + (0.15 if side == "left" else -0.15), y)


# Stack the rows bottom up: substrate tie, tail resistor, tail, input pair, loads
tail_npn_x = EDGE + NPN_LEFT
tail_span = EMITTER_PITCH * 7
centre = tail_npn_x + tail_span / 2
width = tail_npn_x + tail_span + NPN_RIGHT + EDGE

# The pair's emitters stand symmetric about the tail's centre
pair_pitch = EMITTER_PITCH + NPN_RIGHT + NPN_GAP + NPN_LEFT
left_npn_x = centre - (pair_pitch + EMITTER_PITCH) / 2
right_npn_x = left_npn_x + pair_pitch

tie_y = 0.45
tail_resistor_y = tie_y + 0.6 + RESISTOR_GAP + RESISTOR_BELOW
tail_npn_y = tail_resistor_y + 2.0 + RESISTOR_ABOVE + RESISTOR_GAP + NPN_BELOW
pair_y = tail_npn_y + NPN_ABOVE + NPN_GAP + NPN_BELOW
load_y = pair_y + NPN_ABOVE + RESISTOR_GAP + RESISTOR_BELOW

# Place the devices
tail_resistor = resistor(centre - 4.0, tail_resistor_y, 8, 2)
tail = npn(tail_npn_x, tail_npn_y, 8)
left = npn(left_npn_x, pair_y, 2)
right = npn(right_npn_x, pair_y, 2)
load_n = resistor(left["centre"] - 2.0, load_y, 4, 2.35)
load_p = resistor(right["centre"] - 2.0, load_y, 4, 2.35)

# Tie the substrate under a vss strap
place(pcell("ptap1", w=f"{width - 2 * EDGE + 1.0:.3f}u", l="0.6u"), EDGE - 0.5, tie_y)
vss_low, vss_high = tie_y - 0.15, tie_y + 0.75
rect("Metal1", EDGE - 0.5, vss_low, width - EDGE + 0.5, vss_high)
rect("Metal3", 0.0, vss_low, width, vss_high)
for x in (EDGE + 0.5, centre, width - EDGE - 0.5):
    via(x, (vss_low + vss_high) / 2, "Metal3", columns=3, rows=2)

# Take the tail resistor's lower end down to the strap
x1, x2, y1, y2 = tail_resistor["low"]
rect("Metal1", x1, vss_high - 0.1, x2, y2)

# Drop the tail's emitter to the tail resistor on Metal2
x1, x2, y1, y2 = tail_resistor["high"]
for x in (x1 + 0.8, centre, x2 - 0.8):
    rect("Metal2", x - 0.3, (y1 + y2) / 2, x + 0.3, tail["emitter"][2] + 0.3)
    via(x, (y1 + y2) / 2, "Metal2", columns=2)

# Join the pair's emitters and drop them to the tail's collector
rect("Metal2", left["emitter"][1] - 0.3, left["emitter"][2], right["emitter"][0] + 0.3, left["emitter"][3])
collector_y = (tail["collector"][2] + tail["collector"][3]) / 2
rect("Metal2", centre - 0.4, collector_y, centre + 0.4, left["emitter"][2] + 0.3)
via(centre, collector_y, "Metal2", columns=3)

# Join the loads' upper ends under a vdda strap
vdda_low = load_p["high"][2]
vdda_high = vdda_low + STRAP
rect("Metal1", EDGE - 0.5, vdda_low, width - EDGE + 0.5, vdda_high)
rect("Metal3", 0.0, vdda_low, width, vdda_high)
for bar in (load_n, load_p):
    x1, x2, y1, y2 = bar["high"]
    via((x1 + x2) / 2, (vdda_low + vdda_high) / 2, "Metal3", columns=6, rows=2)

# Tie each collector to the load above it, crossed: the left device drives out_n
for device, load, net, side in ((left, load_n, "out_n", "left"), (right, load_p, "out_p", "right")):
    x = device["centre"]
    rect("Metal1", x - 0.5, device["collector"][2] + 0.1, x + 0.5, load["low"][2] + 0.1)
    port(net, x, (device["collector"][3] + load["low"][2]) / 2, side)

# Run the bases out to the sides on Metal1, each input to its own side
for device, net, side in ((left, "in_p", "left"), (right, "in_n", "right")):
    x1, x2, y1, y2 = device["base"]
    end = EDGE - 0.4 if side == "left" else width - EDGE + 0.4
    rect("Metal1", min(x1, end), y1, max(x2, end), y2)
    port(net, end + (0.15 if side == "left" else -0.15), (y1 + y2) / 2, side)

# Run the tail's base out to vbn
x1, x2, y1, y2 = tail["base"]
rect("Metal1", EDGE - 0.4, y1, x2, y2)
port("vbn", EDGE - 0.25, (y1 + y2) / 2, "left")

# Label the supplies on their straps
for net, y in (("vss", (vss_low + vss_high) / 2), ("vdda", (vdda_low + vdda_high) / 2)):
    label(net, 0.15, y)
missing = [net for net in PORTS if net not in labelled]
if missing:
    sys.exit(f"phase buffer layout: no label for {', '.join(missing)}")

output, box = sheet.write("build/gds/phase_buffer.gds")
print(f"phase buffer layout: {box.width():.2f} x {box.height():.2f} um, written to {output}")
