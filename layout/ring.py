# Ring layout

import sys
from collections import defaultdict

from sheet import Sheet, grid

PORTS = ["vdda", "vdd_lv", "vss", "vb_in", "vb_cc"] + [f"band{bit}" for bit in range(6)] + \
    [f"tap_{side}{stage}" for stage in range(4) for side in "pn"]

TRACK_PITCH = 0.8
TAP_PITCH = 1.6
TRACK_WIDTH = 0.3
DROP_WIDTH = 0.28
JUMPER_WIDTH = 0.4
CHANNEL_MARGIN = 1.0

# Bank bits as MIM side, units, switch width and fingers, as in the schematic. Every side and finger width lies on
# the kit's 5 nm grid, and no finger may exceed 2.64 um, which sets the bottom plates' height.
BANK = [(1.56, 1, 1.125, 1), (1.46, 2, 0.875, 1), (1.475, 4, 0.625, 1), (4.08, 1, 3.81, 2), (5.625, 1, 7.8, 3), (7.84, 1, 15.33, 7)]
TAPS = [f"tap_{side}{stage}" for stage in range(4) for side in "pn"]

sheet = Sheet("ring")
rect, pcell, place = sheet.rect, sheet.pcell, sheet.place


def via(x, y, bottom, top_layer):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1), x, y)


class Row:
    """Devices placed at a local baseline, with the terminals that leave them downward or upward."""

    def __init__(self):
        self.items = []      # (cell, x, y)
        self.shapes = []     # (layer, x1, y1, x2, y2)
        self.vias = []       # (x, y, bottom, top)
        self.terminals = []  # (net, x, y, side)
        self.low = 0.0
        self.high = 0.0
        self.offset = 0.0

    def add(self, cell, x, y):
        self.items.append((cell, x, y))
        box = cell.dbbox()
        self.low = min(self.low, y + box.bottom)
        self.high = max(self.high, y + box.top)

    def shape(self, name, x1, y1, x2, y2):
        self.shapes.append((name, x1, y1, x2, y2))
        self.low = min(self.low, y1, y2)
        self.high = max(self.high, y1, y2)

    def terminal(self, net, x, y, side):
        self.terminals.append((net, x, y, side))


def mos(row, kind, x, w, l, ng, strips, gate):
    """A kit MOS with its gate contacted below the channel; strips lists the net of each diffusion strip."""
    finger = w / ng
    cell = pcell(kind, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng)
    row.add(cell, x, 0)
    pitch = l + 0.38
    strip_x = [x + 0.15 + k * pitch for k in range(ng + 1)]

    # contact the gate below the channel
    first, last = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    gate_x = x + 0.34 + l / 2
    row.shape("GatPoly", min(first, gate_x - 0.15), -0.48, max(last, gate_x + 0.15), -0.18)
    row.shape("Cont", gate_x - 0.08, -0.41, gate_x + 0.08, -0.25)
    row.shape("Metal1", gate_x - 0.145, -0.855, gate_x + 0.145, -0.2)
    row.vias.append((gate_x, -0.75, "Metal1", "Metal2"))
    row.terminal(gate, gate_x, -0.75, "down")

    # take each diffusion strip up
    for sx, net in zip(strip_x, strips):
        row.shape("Metal1", sx - 0.08, finger - 0.1, sx + 0.08, finger + 0.35)
        row.vias.append((sx, finger + 0.25, "Metal1", "Metal2"))
        row.terminal(net, sx, finger + 0.25, "up")


def tap_to_substrate(row, x, kind="ptap1", net="vss"):
    row.add(pcell(kind, w="1u", l="1u"), x, 0)
    row.vias.append((x + 0.5, 0.5, "Metal1", "Metal2"))
    row.terminal(net, x + 0.5, 0.5, "up")


def npn(row, x, emitters, collector, base, emitter, emitter_side):
    row.add(pcell("npn13G2", Nx=emitters), x, 0)
    span = 1.85 * (emitters - 1)
    collector_y = 1.13 if emitters == 1 else 1.24
    row.vias.append((x + span + 0.5, collector_y, "Metal1", "Metal2"))
    row.terminal(collector, x + span + 0.5, collector_y, "up")
    row.vias.append((x + span / 2 + 0.45, -1.14, "Metal1", "Metal2"))
    row.terminal(base, x + span / 2 + 0.45, -1.14, "down")
    row.terminal(emitter, x - 0.5, 0.0, emitter_side)  # the emitter is on Metal2 already
    return 3.35 + span + 3.35


def resistor(row, x, w, l, low_net, high_net):
    row.add(pcell("rppd", w=f"{w}u", l=f"{l}u", b=0), x, 0)
    row.vias.append((x + w / 2, -0.28, "Metal1", "Metal2"))
    row.terminal(low_net, x + w / 2, -0.28, "down")
    row.vias.append((x + w / 2, l + 0.28, "Metal1", "Metal2"))
    row.terminal(high_net, x + w / 2, l + 0.28, "up")
    return w + 0.4


# Place the load resistors and both pairs of each stage
core = Row()
x = 0.0
for stage in range(4):
    tap_p, tap_n = f"tap_p{stage}", f"tap_n{stage}"

    # Stage 0 takes the last stage's taps crossed, which makes the ring's inversion.
    input_p, input_n = ("tap_n3", "tap_p3") if stage == 0 else (f"tap_p{stage - 1}", f"tap_n{stage - 1}")
    x += resistor(core, x, 2, 1.7, tap_p, "vdda") + 0.6
    x += resistor(core, x, 2, 1.7, tap_n, "vdda") + 0.6
    for collector, base, emitter in [(tap_n, input_p, f"ein{stage}"), (tap_p, input_n, f"ein{stage}"),
                                     (tap_n, tap_p, f"ecc{stage}"), (tap_p, tap_n, f"ecc{stage}")]:
        x += 3.35
        x += npn(core, x, 1, collector, base, emitter, "up") - 3.35 + 0.6
    tap_to_substrate(core, x)
    x += 2.0
core_width = x

# Place the tails and their degeneration resistors
tail = Row()
x = 0.0
for stage in range(4):
    for base, emitter, resistor_net, collector in [("vb_in", f"rin{stage}", f"rin{stage}", f"ein{stage}"),
                                                   ("vb_cc", f"rcc{stage}", f"rcc{stage}", f"ecc{stage}")]:
        x += 3.35
        x += npn(tail, x, 5, collector, base, emitter, "down") - 3.35 + 0.6
        x += resistor(tail, x, 5, 2, resistor_net, "vss") + 0.6
    tap_to_substrate(tail, x)
    x += 2.0

# Place one level shifter for each band bit
shifters = Row()
x = 0.0
for bit in range(6):
    band, bandb, enable, high = f"band{bit}", f"bandb{bit}", f"enable{bit}", f"high{bit}"
    mos(shifters, "pmos", x, 1.0, 0.13, 1, ["vdd_lv", bandb], band)
    tap_to_substrate(shifters, x + 1.6, "ntap1", "vdd_lv")
    shifters.shape("NWell", x - 0.31, -0.31, x + 2.84, 1.31)
    x += 4.4
    mos(shifters, "nmos", x, 0.5, 0.13, 1, [bandb, "vss"], band)
    x += 2.6
    mos(shifters, "nmosHV", x, 4.0, 0.45, 1, [enable, "vss"], band)
    x += 2.2
    mos(shifters, "nmosHV", x, 4.0, 0.45, 1, [high, "vss"], bandb)
    shifters.shape("ThickGateOx", x - 2.6, -0.6, x + 1.53, 4.52)
    x += 2.2
    tap_to_substrate(shifters, x)
    x += 2.6
    mos(shifters, "pmosHV", x, 0.5, 1.0, 1, [enable, "vdda"], high)
    tap_to_substrate(shifters, x + 2.6, "ntap1", "vdda")
    mos(shifters, "pmosHV", x + 4.3, 0.5, 1.0, 1, ["vdda", high], enable)
    shifters.shape("NWell", x - 0.62, -0.62, x + 6.6, 1.62)
    shifters.shape("ThickGateOx", x - 0.62, -0.62, x + 6.6, 1.62)
    x += 9.4

# Place each tap's bank with a switch under every MIM, a grounded rail below the switches, a pull-up for each plate
# below the rail and the top plates joined on TopMetal1. The lower row's stacks stand 2.3 um further out, where the
# upper row leaves room for their Metal4 lines.
RAIL_TOP = 1.0
SWITCH_Y = 2.2
PULL_Y = -2.0
PULL_WIDTH, PULL_LENGTH = 0.3, 1.0
SUPPLY_TOP, SUPPLY_BOTTOM = PULL_Y - 1.05, PULL_Y - 2.05
WELL_BOTTOM = SUPPLY_BOTTOM - 0.7
PLATE_Y = SWITCH_Y + 2.64 + 0.6
MIM_Y = PLATE_Y + 0.6
STRIP_Y = MIM_Y + 0.1
STACK_Y = STRIP_Y + 0.82
banks = [Row(), Row()]
descents = []  # (tap, row, x) of each TopMetal1 to Metal4 stack
for index, tap in enumerate(TAPS):
    row = banks[0 if index < 4 else 1]
    x = getattr(row, "next_x", 0.0)
    strip_start = x + 0.6
    for bit, (side, units, width, fingers) in enumerate(BANK):
        plate_width = units * side + (units - 1) * 1.2 + 1.2
        row.shape("Metal5", x, PLATE_Y, x + plate_width, PLATE_Y + side + 1.2)
        for unit in range(units):
            mim_x = x + 0.6 + unit * (side + 1.2)
            row.add(pcell("cmim", w=f"{side}u", l=f"{side}u"), mim_x, MIM_Y)
            switch_x = mim_x
            cell = pcell("nmosHV", w=f"{width:.3f}u", l="0.450u", ng=fingers)
            row.items.append((cell, switch_x, SWITCH_Y))
            strips = [switch_x + 0.15 + k * 0.83 for k in range(fingers + 1)]
            finger = width / fingers

            # contact the gate and take it down
            gate_x = switch_x + 0.34 + 0.225
            row.shape("GatPoly", switch_x + 0.34, SWITCH_Y - 0.48, switch_x + 0.34 + (fingers - 1) * 0.83 + 0.45, SWITCH_Y - 0.18)
            row.shape("Cont", gate_x - 0.08, SWITCH_Y - 0.41, gate_x + 0.08, SWITCH_Y - 0.25)
            row.shape("Metal1", gate_x - 0.145, SWITCH_Y - 0.855, gate_x + 0.145, SWITCH_Y - 0.2)
            row.vias.append((gate_x, SWITCH_Y - 0.75, "Metal1", "Metal2"))
            row.terminal(f"enable{bit}", gate_x, SWITCH_Y - 0.75, "down")

            # tie the sources to the rail and take the drains up to the bottom plate
            for k, sx in enumerate(strips):
                if k % 2 == 0:
                    row.shape("Metal1", sx - 0.08, RAIL_TOP - 0.1, sx + 0.08, SWITCH_Y + 0.1)
                else:
                    drain_y = SWITCH_Y + finger / 2
                    row.vias.append((sx, drain_y, "Metal1", "Metal5"))
                    for name in ("Metal2", "Metal3", "Metal4"):
                        row.shape(name, sx - 0.2, drain_y - 0.2, sx + 0.2, drain_y + 0.2)
                    row.shape("Metal5", sx - 0.2, drain_y - 0.2, sx + 0.2, PLATE_Y + 0.3)

        # Hold the plate at vdda while the switch is off, with a pull-up below the rail. Its gate lies under the first
        # switch's gate drop, and its drain, the left strip, rises on Metal5 into the plate beside the switch.
        pull_x = x + 0.6 + 0.565 - 0.34 - PULL_LENGTH / 2
        row.add(pcell("pmosHV", w=f"{PULL_WIDTH:.3f}u", l=f"{PULL_LENGTH:.3f}u", ng=1), pull_x, PULL_Y)
        gate_x = pull_x + 0.34 + PULL_LENGTH / 2
        row.shape("GatPoly", pull_x + 0.34, PULL_Y - 0.48, pull_x + 0.34 + PULL_LENGTH, PULL_Y - 0.18)
        row.shape("Cont", gate_x - 0.08, PULL_Y - 0.41, gate_x + 0.08, PULL_Y - 0.25)
        row.shape("Metal1", gate_x - 0.145, PULL_Y - 0.855, gate_x + 0.145, PULL_Y - 0.2)
        row.vias.append((gate_x, PULL_Y - 0.75, "Metal1", "Metal2"))
        row.terminal(f"enable{bit}", gate_x, PULL_Y - 0.75, "down")
        drain_x, source_x = pull_x + 0.15, pull_x + 0.53 + PULL_LENGTH
        row.shape("Metal1", source_x - 0.08, SUPPLY_TOP - 0.1, source_x + 0.08, PULL_Y + 0.1)
        row.shape("Metal1", drain_x - 0.145, PULL_Y - 0.05, drain_x + 0.145, PULL_Y + 0.35)
        row.vias.append((drain_x, PULL_Y + 0.15, "Metal1", "Metal5"))
        for name in ("Metal2", "Metal3", "Metal4"):
            row.shape(name, drain_x - 0.2, PULL_Y - 0.05, drain_x + 0.2, PULL_Y + 0.35)
        row.shape("Metal5", drain_x - 0.2, PULL_Y - 0.05, drain_x + 0.2, PLATE_Y + 0.3)
        x += plate_width + 0.6
    strip_end = x - 0.6
    stack_x = strip_end + 1.5 + (2.3 if row is banks[0] else 0.0)
    row.shape("TopMetal1", strip_start, STRIP_Y, stack_x, STRIP_Y + 1.64)
    row.vias.append((stack_x, STACK_Y, "Metal4", "TopMetal1"))
    descents.append((tap, row, stack_x))
    row.next_x = strip_end + 1.5 + 2.3 + 3.0
    row.high = max(row.high, STRIP_Y + 1.64)
    row.low = min(row.low, 0.0)

# Cover the switches with thick oxide and tie the rails to the substrate
for row in banks:
    row.shape("ThickGateOx", -0.5, SWITCH_Y - 0.6, row.next_x - 2.0, SWITCH_Y + 2.64 + 0.55)
    row.shape("Metal1", -1.0, 0.0, row.next_x - 2.0, RAIL_TOP)
    for tie_x in range(0, int(row.next_x - 3.0), 12):
        row.add(pcell("ptap1", w="1u", l="1u"), float(tie_x), 0.0)
    row.vias.append((-0.5, 0.5, "Metal1", "Metal2"))
    row.terminal("vss", -0.5, 0.5, "down")

    # Put the pull-ups in one well on a vdda rail below the grounded one
    row.shape("NWell", -1.9, WELL_BOTTOM, row.next_x - 1.7, PULL_Y + 0.92)
    row.shape("ThickGateOx", -1.9, WELL_BOTTOM, row.next_x - 1.7, PULL_Y + 0.92)
    row.shape("Metal1", -1.6, SUPPLY_BOTTOM, row.next_x - 2.0, SUPPLY_TOP)
    for tie_x in range(-1, int(row.next_x - 3.0), 12):
        row.add(pcell("ntap1", w="1u", l="1u"), float(tie_x), SUPPLY_BOTTOM)
    row.vias.append((-1.3, (SUPPLY_TOP + SUPPLY_BOTTOM) / 2, "Metal1", "Metal2"))
    row.terminal("vdda", -1.3, (SUPPLY_TOP + SUPPLY_BOTTOM) / 2, "down")


def tracks_from(bottom, nets):
    """Track heights from the channel's bottom. Taps get a wider pitch, which cuts their coupling to each other."""
    tracks, y = {}, bottom + CHANNEL_MARGIN
    for i, net in enumerate(nets):
        if i:
            y += TAP_PITCH if net in TAPS or nets[i - 1] in TAPS else TRACK_PITCH
        tracks[net] = y
    return tracks, (y if nets else bottom) + CHANNEL_MARGIN


# Stack the rows, each with a channel below and above
order = [banks[0], banks[1], core, tail, shifters]
channels = []  # (row, side, nets)
y = 0.0
for row in order:
    for side in ("down", "up"):
        nets = sorted({terminal[0] for terminal in row.terminals if terminal[3] == side})
        if row is core:
            nets = sorted(set(nets) | set(TAPS))
        if side == "down":
            bottom = y
            tracks, y = tracks_from(bottom, nets)
            channels.append((row, side, tracks))
            row.offset = grid(y - row.low + 0.5)
            y = row.offset + row.high + 0.5
        elif nets:
            tracks, y = tracks_from(y, nets)
            channels.append((row, side, tracks))

# Draw the devices and their local shapes
for row in order:
    for cell, x, y in row.items:
        place(cell, x, y + row.offset)
    for name, x1, y1, x2, y2 in row.shapes:
        rect(name, x1, y1 + row.offset, x2, y2 + row.offset)
    for x, y, bottom, top_layer in row.vias:
        via(x, y + row.offset, bottom, top_layer)

# Drop each terminal to its track
extent = defaultdict(list)  # (channel index, net) -> x positions
for index, (row, side, tracks) in enumerate(channels):
    for net, x, y, terminal_side in row.terminals:
        if terminal_side != side:
            continue
        track_y = tracks[net]
        rect("Metal2", x - DROP_WIDTH / 2, y + row.offset, x + DROP_WIDTH / 2, track_y)
        via(x, track_y, "Metal2", "Metal3")
        extent[index, net].append(x)

# Keep Metal4 lines clear of the banks' via stacks
obstacles = []
for row in banks:
    for x, y, bottom, top_layer in row.vias:
        if top_layer in ("Metal5", "TopMetal1"):
            obstacles.append((x - 0.2, y + row.offset - 0.2, x + 0.2, y + row.offset + 0.2))


def free(x, low, high):
    return all(x + JUMPER_WIDTH / 2 + 0.3 <= x1 or x - JUMPER_WIDTH / 2 - 0.3 >= x2 or high <= y1 or low >= y2
               for x1, y1, x2, y2 in obstacles)


def jumper(net, x, levels, search=True):
    low, high = min(levels), max(levels)
    step = 0
    while search and not free(x, low, high):
        step += 1
        x += 0.1 * step * (1 if step % 2 else -1)
    rect("Metal4", x - JUMPER_WIDTH / 2, low - 0.2, x + JUMPER_WIDTH / 2, high + 0.2)
    obstacles.append((x - JUMPER_WIDTH / 2, low - 0.2, x + JUMPER_WIDTH / 2, high + 0.2))
    return x


# Take each bank's TopMetal1 down to its tap's track below the stage row
core_down = next(i for i, (row, side, _) in enumerate(channels) if row is core and side == "down")
for tap, row, stack_x in descents:
    track_y = channels[core_down][2][tap]
    jumper(tap, stack_x, [STACK_Y + row.offset, track_y], search=False)
    via(stack_x, track_y, "Metal3", "Metal4")
    extent[core_down, tap].append(stack_x)

# Join the tracks of every net that has them in more than one channel
where = defaultdict(list)
for (index, net) in list(extent):
    where[net].append(index)
for net, indexes in sorted(where.items()):
    if len(indexes) < 2:
        continue
    levels = [channels[index][2][net] for index in indexes]
    if net.startswith("enable") or net in ("vss", "vdda"):
        target = -2.0 - 0.8 * (["vss", "vdda"] + [f"enable{bit}" for bit in range(6)]).index(net)
    else:
        target = sum(x for index in indexes for x in extent[index, net]) / sum(len(extent[index, net]) for index in indexes)
    x = jumper(net, target, levels)
    for index in indexes:
        via(x, channels[index][2][net], "Metal3", "Metal4")
        extent[index, net].append(x)

# Draw the tracks, the taps over the whole stage row
for (index, net), xs in extent.items():
    row, side, tracks = channels[index]
    low, high = min(xs), max(xs)
    if row is core and net in TAPS:
        low, high = min(low, -0.5), max(high, core_width)
    rect("Metal3", low - 0.3, tracks[net] - TRACK_WIDTH / 2, high + 0.3, tracks[net] + TRACK_WIDTH / 2)

# Label each port on its first track
labelled = set()
for (index, net), xs in sorted(extent.items()):
    if net in PORTS and net not in labelled:
        labelled.add(net)
        sheet.label(net, min(xs), channels[index][2][net])
missing = [port for port in PORTS if port not in labelled]
if missing:
    sys.exit(f"ring layout: no track for {', '.join(missing)}")

output, box = sheet.write("build/gds/ring.gds")
print(f"ring layout: {box.width():.1f} x {box.height():.1f} um, {len(channels)} channels, written to {output}")
