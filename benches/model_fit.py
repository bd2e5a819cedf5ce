#!/usr/bin/env python3
"""Block fits for the loop model"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import presets  # noqa: E402
import ring_sweep  # noqa: E402
from nundax.waveform import MeasurementError  # noqa: E402
import slots  # noqa: E402

PUMP_CODES = (0, 7, 28, 39, 127)
PUMP_VOLTS = (0.7, 0.9375, 1.175, 1.4125, 1.65)
DETECTOR_CODE = 39

# Ten warm-up cycles and two cycles a point gave a false gain step of 2.4 near zero error and -16 fC at zero
# (tt); with these counts the curve lies within 11% of the pfd bench's from -2 to +2 ns.
DETECTOR_WARMUP_CYCLES = 25
DETECTOR_CYCLES_EACH = 3
# Leave the step to the truncation error with trtol at 1 and a 100 ps ceiling, in place of a 5 ps ceiling, so
# that the steps crowd at the edges and open up between them. This cut the deck from 592 to 156 s of CPU at tt
# and from 667 to 146 s at fast. From -3 to +0.5 ns every point stays within 0.2 fC of the 5 ps deck's at both
# corners, and the largest move is 0.65 fC at +2 ns (tt) and 0.54 fC at +1 ns (fast), where the 5 ps deck's
# own points move by up to 5 fC between step controls. The default trtol let a 50 ps ceiling move the points
# near zero error by up to 1.6 fC.
DETECTOR_LARGEST_STEP_PS = 100
DETECTOR_TRTOL = 1
# The 3 ns early point follows the 2 ns one, because warmed up at 3 ns early the detector took the
# reference for 5 ns ahead
DETECTOR_ERRORS_PS = (-2000, -3000, -1000, -500, -200, -50, 0, 50, 200, 500, 1000, 2000, 3000, 4000)
FILTER_HERTZ = (1e5, 1e6, 1e7, 1e8)
PRESET_TAU_NS = 150.0
DIVIDER_DELAY_NS = 0.231

# Bands whose window ends the model's ring sweep simulates. Every band's middle is simulated, and the others
# take the ratio of their ends to their middle from these, nearest in frequency. On the full sweeps of every
# corner this put every band's ends within 0.12% of their own simulated values (ring and model benches,
# schematic), at 82 points in place of 192.
RING_END_BANDS = (0, 8, 16, 24, 32, 40, 48, 56, 63)

# Largest spread of vtoi's bias current over the ring sweep's points; the bias cell's output does not depend on
# the band or the control voltage, so a wider spread means that a point ran on another bias.
RING_IB_VTOI_SPREAD = 0.01
BIAS_TAILS = 16
BUFFER_MIDDLE_HZ = 2.8e9
BUFFER_CYCLES = 3
BUFFER_SETTLE_NS = 2.2

PUMP_DECK = """Pump current against code and control voltage
.include {header}
.include {netlist}
vdda vdda 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
xbias vdda 0 ib_cp_out ib_vtoi vbn bias
vib_cp ib_cp_out ib_cp 0
rvtoi ib_vtoi 0 10k
xcp vdda vdd_lv 0 ib_cp up upb dn dnb pump0 pump1 pump2 pump3 pump4 pump5 pump6 cp_en 0 0 vctrl vlow vhigh cp
vhold vctrl 0 1.2
vup up_source 0 0
vupb upb_source 0 {vdd}
vdn dn_source 0 0
vdnb dnb_source 0 {vdd}
rup up_source up 300
rupb upb_source upb 300
rdn dn_source dn 300
rdnb dnb_source dnb 300
vcp_en cp_en_source 0 {vdd_lv}
rcp_en cp_en_source cp_en 1k
{codes}
.control
set num_threads=1
set wr_singlescale
{sweeps}
.endc
.end
"""

DETECTOR_DECK = """Detector and pump net charge against phase error
.include {header}
.include {netlist}
vdda vdda 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
xbias vdda 0 ib_cp ib_vtoi vbn bias
rvtoi ib_vtoi 0 10k
* the reference's ramp ends at 4 ns, as each divided edge's ramp ends at its time
vref ref_source 0 pulse(0 {vdd_lv} 3.94n 60p 60p 3.94n 8n)
rref ref_source ref_in 500
vdiv div_source 0 pwl({divided})
rdiv div_source div_in 500
vcp_en cp_en_source 0 pulse(0 {vdd_lv} 1n 60p 60p 1 2)
rcp_en cp_en_source cp_en 500
xpfd vdda vdd_lv 0 ref_in div_in cp_en up upb dn dnb pfd
xcp vdda vdd_lv 0 ib_cp up upb dn dnb pump0 pump1 pump2 pump3 pump4 pump5 pump6 cp_en 0 0 pump_out vlow vhigh cp
{codes}
* vctrl on the loop filter, as in the loop, its mean held at middle through 1 MOhm only
vout pump_out vctrl 0
xfilter vctrl 0 filter
vmean mean 0 {middle}
rmean mean vctrl 1meg
.options method=trap trtol={trtol}
.control
set num_threads=1
tran 1p {stop}n 0 {largest}p
{points}
.endc
.end
"""

BIAS_DECK = """Bias cell currents and vbn under their loads
.include {header}
.include {netlist}
vdda vdda 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
xbias vdda 0 ib_cp_out ib_vtoi_out vbn bias
vib_cp ib_cp_out ib_cp 0
vib_vtoi ib_vtoi_out ib_vtoi 0
xcp vdda vdd_lv 0 ib_cp up upb dn dnb pump0 pump1 pump2 pump3 pump4 pump5 pump6 cp_en 0 0 vctrl vlow vhigh cp
vhold vctrl 0 {middle}
vup up_source 0 0
vupb upb_source 0 {vdd}
vdn dn_source 0 0
vdnb dnb_source 0 {vdd}
rup up_source up 300
rupb upb_source upb 300
rdn dn_source dn 300
rdnb dnb_source dnb 300
vcp_en cp_en_source 0 {vdd_lv}
rcp_en cp_en_source cp_en 1k
{codes}
xvtoi_input ib_vtoi ib_vtoi 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
vtail vtail 0 {tail}
{tails}
.control
set num_threads=1
op
let bias_ib_cp = i(vib_cp)
let bias_ib_vtoi = i(vib_vtoi)
let bias_vbn = v(vbn)
echo "bias_ib_cp = $&bias_ib_cp"
echo "bias_ib_vtoi = $&bias_ib_vtoi"
echo "bias_vbn = $&bias_vbn"
.endc
.end
"""

BUFFER_DECK = """Phase buffer delays from the ring's taps
.include {header}
.include {netlist}
.include {vco}
.param band=32 vc=1.2
.param bit0={{band-2*floor(band/2)}}
.param bit1={{floor(band/2)-2*floor(band/4)}}
.param bit2={{floor(band/4)-2*floor(band/8)}}
.param bit3={{floor(band/8)-2*floor(band/16)}}
.param bit4={{floor(band/16)-2*floor(band/32)}}
.param bit5={{floor(band/32)-2*floor(band/64)}}
vdda vdda 0 {vdd}
vdd_lv vdd_lv 0 {vdd_lv}
vvbn vbn 0 {vbn}
ivtoi vdda ib_vtoi {ib_vtoi}
vctrl vctrl_source 0 {{vc}}
rctrl vctrl_source vctrl 1k
{bits}
xvco vdda vdd_lv 0 vbn ib_vtoi vctrl band0 band1 band2 band3 band4 band5
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 div_p div_n vco
{loads}
xcdivp div_p 0 cparasitic C=15f
xcdivn div_n 0 cparasitic C=15f
* A nodeset, not an initial condition, because a tap held at 2.4 V left no operating point for vtoi at the
* fast corner with 57.5 uA into its input (band 0, 0.82 V)
.nodeset v(xvco.tap_p0)=2.4
.options method=trap rshunt=1e12
.control
set num_threads=1
{points}
.endc
.end
"""

FILTER_DECK = """Loop filter admittance
.include {header}
.include {netlist}
vdrive drive 0 dc 0 ac 1
xfilter drive 0 filter
.control
set num_threads=1
{points}
.endc
.end
"""


def ngspice(folder, name, text):
    """Run one deck in the folder and stop on any fault in its log."""
    # 1 TOhm from every node, because at the cold fast corner the nodes between off switches leak only
    # attoamperes and ngspice finds no operating point without it; the failed search cost 7 minutes of CPU
    # a deck before the run again with it (pump deck, fast)
    title, body = text.split("\n", 1)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.options rshunt=1e12\n{body}")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(slots.command(["ngspice", "-b", deck.name]),
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    faults = ring_sweep.log_faults(text.splitlines())
    if done.returncode or faults:
        detail = "".join(f"\n  | {line[:160]}" for line in faults[:5])
        raise SystemExit(f"model_fit: ngspice stopped on {deck.name} (exit {done.returncode}){detail}")
    return text


def figures(text, names):
    """Values printed as "name = number" in a log, every name required."""
    found = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise SystemExit(f"model_fit: the run printed no value for {name}") from None
    return values


def code_sources(code, vdd_lv, prefix="pump"):
    lines = []
    for bit in range(7):
        level = vdd_lv if code >> bit & 1 else 0
        lines += [f"v{prefix}{bit} {prefix}{bit}_source 0 {level}", f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k"]
    return "\n".join(lines)


def fit_pump(folder, header, netlist, vdd, vdd_lv):
    """Up and down current of the pump at each code and control voltage, its net current with both off and the
    bias cell's ib_cp into it."""
    sweeps = []
    names = []
    states = {"up": (vdd, 0, 0, vdd), "down": (0, vdd, vdd, 0), "off": (0, vdd, 0, vdd)}
    for code in PUMP_CODES:
        for bit in range(7):
            level = vdd_lv if code >> bit & 1 else 0
            sweeps.append(f"alter vpump{bit} dc = {level}")
        for state, (up, upb, dn, dnb) in states.items():
            if state == "off" and code != PUMP_CODES[0]:
                continue
            sweeps += [f"alter vup dc = {up}", f"alter vupb dc = {upb}", f"alter vdn dc = {dn}", f"alter vdnb dc = {dnb}"]
            sweeps.append(f"dc vhold {PUMP_VOLTS[0]} {PUMP_VOLTS[-1]} {(PUMP_VOLTS[-1] - PUMP_VOLTS[0]) / (len(PUMP_VOLTS) - 1)}")
            for volts in PUMP_VOLTS:
                name = f"i_{state}_c{code}_v{round(volts * 10000)}"
                sweeps += [f"meas dc {name} find i(vhold) at={volts}", f"echo \"{name} = $&{name}\""]
                names.append(name)
            name = f"ib_{state}_c{code}"
            sweeps += [f"meas dc {name} find i(vib_cp) at={PUMP_VOLTS[len(PUMP_VOLTS) // 2]}", f"echo \"{name} = $&{name}\""]
            names.append(name)
            sweeps.append("destroy all")
    text = PUMP_DECK.format(header=header, netlist=netlist, vdd=vdd, vdd_lv=vdd_lv, codes=code_sources(0, vdd_lv),
                            sweeps="\n".join(sweeps))
    print(f"model_fit: pump at {len(PUMP_CODES)} codes and {len(PUMP_VOLTS)} control voltages", flush=True)
    values = figures(ngspice(folder, "pump", text), names)
    offset = [values[f"i_off_c{PUMP_CODES[0]}_v{round(v * 10000)}"] for v in PUMP_VOLTS]

    # take the offset source out of both sides, because the model adds it whenever the pump is on
    table = {"up": {}, "down": {}}
    for code in PUMP_CODES:
        table["up"][code] = [values[f"i_up_c{code}_v{round(v * 10000)}"] - off for v, off in zip(PUMP_VOLTS, offset)]
        table["down"][code] = [off - values[f"i_down_c{code}_v{round(v * 10000)}"] for v, off in zip(PUMP_VOLTS, offset)]
    for side in table:
        for code, currents in table[side].items():
            if min(currents) <= 0:
                raise SystemExit(f"model_fit: the pump's {side} current at code {code} is not positive: {currents}")
    ib_cp = float(numpy.median([value for name, value in values.items() if name.startswith("ib_")]))
    return table, offset, ib_cp


def fit_bias(folder, header, netlist, vdd, vdd_lv, middle):
    """ib_cp into the pump (code 39, switches off, vctrl at middle), ib_vtoi into a copy of vtoi's input diode and
    vbn on 160 unit tails, at the operating point."""
    tails = []
    for index in range(BIAS_TAILS):
        tails += [f"xtail{index} vtail vbn tail{index} 0 npn13G2 Nx=10", f"xtail_r{index} tail{index} 0 0 rppd w=10e-6 l=2e-6 m=1 b=0"]
    text = BIAS_DECK.format(header=header, netlist=netlist, vdd=vdd, vdd_lv=vdd_lv, middle=middle, tail=f"{vdd - 1.1:g}",
                            codes=code_sources(DETECTOR_CODE, vdd_lv), tails="\n".join(tails))
    print(f"model_fit: bias cell with the pump, vtoi's input and {10 * BIAS_TAILS} unit tails", flush=True)
    values = figures(ngspice(folder, "bias", text), ("bias_ib_cp", "bias_ib_vtoi", "bias_vbn"))
    return check_bias(values["bias_ib_cp"], values["bias_ib_vtoi"], values["bias_vbn"])


def check_bias(ib_cp, ib_vtoi, vbn):
    """The bias figures, refused where the bias model would refuse them."""
    for name, value in (("ib_cp", ib_cp), ("ib_vtoi", ib_vtoi)):
        if not 1e-6 < value < 500e-6:
            raise SystemExit(f"model_fit: the bias cell's {name} of {value:.4g} A is outside 1 to 500 uA")
    if not 0.7 < vbn < 1.2:
        raise SystemExit(f"model_fit: the bias cell's vbn of {vbn:.4f} V is outside 0.7 to 1.2 V")
    return ib_cp, ib_vtoi, vbn


def buffer_points(ring, middle_hz=BUFFER_MIDDLE_HZ):
    """Band and control voltage of the buffer fit's points: the ring's slowest, the band nearest middle_hz at the
    window's middle and the ring's fastest."""
    volts, curves = ring
    bands = sorted(curves)
    if len(volts) != 3 or not bands:
        raise MeasurementError("the buffer fit needs the ring's table at three control voltages")
    slowest = min(bands, key=lambda band: curves[band][0])
    fastest = max(bands, key=lambda band: curves[band][2])
    nearest = min(bands, key=lambda band: abs(curves[band][1] - middle_hz))
    return [(slowest, volts[0]), (nearest, volts[1]), (fastest, volts[2])]


def buffer_figures(values, count):
    """Frequency and delays of each buffer point from the deck's rising crossings, each counted from the same time
    and paired with the nearest earlier or later crossing, in rising frequency."""
    points = []
    for index in range(count):
        taps = [values[f"tap{index}_{cycle}"] for cycle in range(BUFFER_CYCLES + 1)]
        period = (taps[-1] - taps[0]) / BUFFER_CYCLES
        if not period > 0:
            raise MeasurementError(f"buffer point {index} has no ring period")

        def lag(name, start):
            return float(numpy.mean([(values[f"{name}{index}_{cycle}"] - start[cycle] + period / 2) % period - period / 2
                                     for cycle in range(BUFFER_CYCLES)]))

        phase = lag("phase", taps)
        divider = lag("divider", taps)
        spacing = lag("next", [values[f"phase{index}_{cycle}"] for cycle in range(BUFFER_CYCLES)])
        if abs(spacing / period - 0.125) > 0.02:
            raise MeasurementError(f"phase 1 follows phase 0 by {spacing / period:.3f} of a cycle at buffer point {index}, "
                                   "not an eighth")
        if not 0 < phase < period / 2 or not 0 < divider < period / 2:
            raise MeasurementError(f"buffer point {index} gives delays of {phase * 1e12:.1f} and {divider * 1e12:.1f} ps "
                                   f"in a {period * 1e12:.1f} ps cycle")
        points.append((1 / period, phase * 1e9, divider * 1e9))
    points.sort()
    if len({round(point[0]) for point in points}) != len(points):
        raise MeasurementError("two buffer points run the ring at the same frequency")
    return points


def fit_buffer(folder, header, netlist, vdd, vdd_lv, bias, ring):
    """Delay from tap 0 to phase 0 and to the divider's input, and the spacing of phases 0 and 1, at the ring's
    slowest, middle and fastest points, on the bias fit's vbn and ib_vtoi."""
    _, ib_vtoi, vbn = bias
    bits = []
    for bit in range(6):
        bits += [f"vb{bit} b{bit}_source 0 {{bit{bit}*vdd_lv}}", f"rb{bit} b{bit}_source band{bit} 1k"]
    loads = [f"xload_{side}{phase} ph_{side}{phase} 0 cparasitic C=100f" for side in "pn" for phase in range(8)]
    lines, names = [], []
    chosen = buffer_points(ring)
    for index, (band, volts) in enumerate(chosen):
        # Run five of the point's periods past settling: a fixed 4.5 ns left the tap's fourth rise out of the run at
        # the slow corner's slowest point (1.60 GHz), where its first rise came 0.6 ns after settling
        stop_ns = BUFFER_SETTLE_NS + (BUFFER_CYCLES + 2) * 1e9 / ring[1][band][index]
        lines += [f"alterparam band = {band}", f"alterparam vc = {volts:.5f}", "reset", f"tran 2p {stop_ns:.3f}n 0 2p",
                  "let tap_diff = v(xvco.tap_p0) - v(xvco.tap_n0)", "let phase_diff = v(ph_p0) - v(ph_n0)",
                  "let next_diff = v(ph_p1) - v(ph_n1)", "let divider_diff = v(div_p) - v(div_n)"]
        for name in ("tap", "phase", "divider", "next"):
            for cycle in range(BUFFER_CYCLES + 1 if name == "tap" else BUFFER_CYCLES):
                lines.append(f"meas tran {name}{index}_{cycle} when {name}_diff=0 rise={cycle + 1} from={BUFFER_SETTLE_NS}n")
                names.append(f"{name}{index}_{cycle}")
        lines += [f"echo \"{name} = $&{name}\"" for name in names[-(4 * BUFFER_CYCLES + 1):]]
        lines.append("destroy all")
    text = BUFFER_DECK.format(header=header, netlist=netlist, vco=ROOT / "spice/vco.spice", vdd=vdd, vdd_lv=vdd_lv,
                              vbn=f"{vbn:.6f}", ib_vtoi=f"{ib_vtoi:.6e}", bits="\n".join(bits), loads="\n".join(loads),
                              points="\n".join(lines))
    print(f"model_fit: phase buffers at {len(chosen)} ring points " + ", ".join(f"band {b} at {v:.3f} V" for b, v in chosen),
          flush=True)
    values = figures(ngspice(folder, "phase_buffer", text), names)
    try:
        return buffer_figures(values, len(chosen))
    except MeasurementError as error:
        raise SystemExit(f"model_fit: {error}") from None


def divided_edges(errors_ps, first_cycle, cycles_each):
    """PWL of the divided clock, low for 1.5 ns before each rising edge, the edge at the reference plus the point's
    error, each point held for cycles_each reference cycles after first_cycle cycles at the first point's error."""
    points = ["0 {high}"]
    for cycle in range(first_cycle):
        edge = 4.0 + 8.0 * cycle + errors_ps[0] * 1e-3
        if edge > 1.6:
            points += [f"{edge - 1.5:.4f}n {{high}}", f"{edge - 1.44:.4f}n 0", f"{edge - 0.06:.4f}n 0", f"{edge:.4f}n {{high}}"]
    for index, error in enumerate(errors_ps):
        for repeat in range(cycles_each):
            edge = 4.0 + 8.0 * (first_cycle + index * cycles_each + repeat) + error * 1e-3
            points += [f"{edge - 1.5:.4f}n {{high}}", f"{edge - 1.44:.4f}n 0", f"{edge - 0.06:.4f}n 0", f"{edge:.4f}n {{high}}"]
    return " ".join(points)


def fit_detector(folder, header, netlist, vdd, vdd_lv, middle, offset_a=0.0, code=DETECTOR_CODE):
    """Net charge into vctrl over one reference cycle against phase error, detector and pump at the code, in one
    transient after the bias cell has started; each point runs three cycles and the last is measured. The offset
    source's charge over the cycle (offset_a at vctrl = middle) is taken off every point.

    vctrl sits on the loop filter as in the loop. Held by a source, it gave the pump's dump amplifier no ripple
    to follow, and the curve crossed zero about 45 ps nearer zero error than with the filter (code 21, tt)."""
    first, each = DETECTOR_WARMUP_CYCLES, DETECTOR_CYCLES_EACH
    stop = 4.0 + 8.0 * (first + each * len(DETECTOR_ERRORS_PS)) + 2.0
    points, names = [], []
    for index, error in enumerate(DETECTOR_ERRORS_PS):
        label = f"{'m' if error < 0 else 'p'}{abs(error)}"
        reference = 4.0 + 8.0 * (first + index * each + each - 1)
        points += [f"meas tran qraw_{label} integ i(vout) from={reference - 3.0:.3f}n to={reference + 5.0:.3f}n",
                   f"let q_{label} = qraw_{label} * 1e15", f"echo \"q_{label} = $&q_{label}\""]
        names.append(f"q_{label}")
    divided = divided_edges(DETECTOR_ERRORS_PS, first, each).replace("{high}", f"{vdd_lv}")
    text = DETECTOR_DECK.format(header=header, netlist=netlist, vdd=vdd, vdd_lv=vdd_lv, middle=middle, stop=f"{stop:.1f}",
                                largest=f"{DETECTOR_LARGEST_STEP_PS:g}", trtol=f"{DETECTOR_TRTOL:g}", divided=divided,
                                codes=code_sources(code, vdd_lv), points="\n".join(points))
    print(f"model_fit: detector at code {code}, {len(DETECTOR_ERRORS_PS)} phase errors in one {stop:.0f} ns run", flush=True)
    values = figures(ngspice(folder, "detector", text), names)
    cycle_fc = offset_a * 8e-9 * 1e15
    curve = sorted((error * 1e-3, values[name] - cycle_fc) for error, name in zip(DETECTOR_ERRORS_PS, names))
    if not curve[-1][1] > curve[0][1]:
        raise SystemExit(f"model_fit: the detector's net charge does not rise with phase error: {curve}")
    return curve


def filter_values(hertz, admittance):
    """R1, C1 and C2 of the filter from its admittance at two or more frequencies.

    Y = jwC2 + jwC1 / (1 + jwR1C1), so Re(1 / (Y - jwC2)) is R1 at every frequency once C2 is right.
    """
    hertz = numpy.asarray(hertz, dtype=float)
    admittance = numpy.asarray(admittance, dtype=complex)
    if hertz.size < 2 or hertz.shape != admittance.shape or not numpy.all(numpy.isfinite(admittance)):
        raise MeasurementError("the filter fit needs the admittance at two or more frequencies")
    omega = 2 * math.pi * hertz
    if numpy.any(admittance.imag <= 0):
        raise MeasurementError("the filter does not look capacitive")

    def spread(c2):
        resistance = (1 / (admittance - 1j * omega * c2)).real
        return resistance.max() - resistance.min(), resistance

    # bisect C2 below the high-frequency capacitance
    order = numpy.argsort(hertz)
    hertz, admittance, omega = hertz[order], admittance[order], omega[order]
    high = (admittance.imag / omega).min()
    low = 0.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        resistance = (1 / (admittance - 1j * omega * middle)).real
        if 0 < resistance[-1] < resistance[0]:
            low = middle
        else:
            high = middle
    c2 = 0.5 * (low + high)
    remainder = 1 / (admittance - 1j * omega * c2)
    r1 = float(numpy.mean(remainder.real))
    c1 = float(-1 / (omega[0] * remainder.imag[0]))
    if not (r1 > 0 and c1 > 0 and c2 > 0) or spread(c2)[0] > 0.02 * r1:
        raise MeasurementError(f"the admittance does not fit R1 + C1 in parallel with C2 (R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g})")
    return r1, c1, c2


def fit_filter(folder, header, netlist):
    points = []
    names = []
    for index, hertz in enumerate(FILTER_HERTZ):
        points += [f"ac lin 1 {hertz:g} {hertz:g}", f"let yr{index} = -real(i(vdrive))", f"let yi{index} = -imag(i(vdrive))",
                   f"echo \"yr{index} = $&yr{index}\"", f"echo \"yi{index} = $&yi{index}\""]
        names += [f"yr{index}", f"yi{index}"]
    print("model_fit: filter admittance", flush=True)
    values = figures(ngspice(folder, "filter", FILTER_DECK.format(header=header, netlist=netlist, points="\n".join(points))), names)
    admittance = [complex(values[f"yr{k}"], values[f"yi{k}"]) for k in range(len(FILTER_HERTZ))]
    try:
        return filter_values(FILTER_HERTZ, admittance)
    except MeasurementError as error:
        raise SystemExit(f"model_fit: {error}") from None


def ring_points():
    """Band and side of each point of the model's ring sweep: every band at the window's middle, and the bands of
    RING_END_BANDS at its ends as well."""
    return [(band, side) for band in range(ring_sweep.BANDS) for side in ring_sweep.SIDES
            if side == "mid" or band in RING_END_BANDS]


def ring_curves(measured):
    """Every band's frequencies at the window's ends and middle from {(band, side): hertz}. A band without its ends
    takes their ratios to its middle from the bands with ends nearest to it in frequency, interpolated."""
    middles = {band: hertz for (band, side), hertz in measured.items() if side == "mid"}
    anchored = sorted(band for band in middles if (band, "low") in measured and (band, "high") in measured)
    if len(anchored) < 2:
        raise MeasurementError("the ring sweep needs the window's ends at two or more bands")
    anchors = numpy.array(sorted((middles[band], measured[band, "low"] / middles[band], measured[band, "high"] / middles[band])
                                 for band in anchored))
    curves = {}
    for band, hertz in middles.items():
        if band in anchored:
            curves[band] = [measured[band, "low"], hertz, measured[band, "high"]]
        else:
            curves[band] = [numpy.interp(hertz, anchors[:, 0], anchors[:, 1]) * hertz, hertz,
                            numpy.interp(hertz, anchors[:, 0], anchors[:, 2]) * hertz]
    return curves


def fit_ring(folder, header, netlist, middle):
    """Every band's frequency at the window's ends and middle, from the ring bench's deck at the points of
    ring_points, and the current that vtoi took from the bias cell in those points."""
    ring_folder = folder / "ring"
    ring_folder.mkdir(exist_ok=True)
    points = ring_points()
    ring_sweep.simulate(ring_folder, header, netlist, points)
    measured, volts, currents = {}, set(), []
    try:
        for band, side in points:
            reading = ring_sweep.point(ring_folder / ring_sweep.wave_name(band, side),
                                       middle + ring_sweep.SIDES[side] * ring_sweep.WINDOW)
            measured[band, side] = reading.ghz * 1e9
            volts.add(round(reading.volts, 4))
            currents.append(reading.ib_vtoi)
        curves = ring_curves(measured)
    except MeasurementError as error:
        raise SystemExit(f"model_fit: {error}") from None
    if len(volts) != 3 or len(curves) != ring_sweep.BANDS:
        raise SystemExit(f"model_fit: the ring sweep ran at {len(volts)} control voltages and {len(curves)} bands")
    ib_vtoi = ring_current(currents)
    print(ring_sweep.bias_note(currents).replace("ring_sweep:", "model_fit:", 1), flush=True)
    return sorted(volts), {band: curves[band] for band in sorted(curves)}, ib_vtoi


def ring_current(currents):
    """The median of the points' bias currents into vtoi, refused when they spread by more than RING_IB_VTOI_SPREAD."""
    if not currents:
        raise SystemExit("model_fit: the ring sweep gives no bias current")
    middle = float(numpy.median(currents))
    if max(currents) - min(currents) > RING_IB_VTOI_SPREAD * middle:
        raise SystemExit(f"model_fit: vtoi took {min(currents) * 1e6:.3f} to {max(currents) * 1e6:.3f} uA over the ring "
                         "sweep, more than 1% apart")
    return middle


def bias_lines(fitted):
    """Lines of the bias figures and of the readers' conditions, which nundax_analog_model reads."""
    ib_cp, ib_vtoi, vbn = fitted["bias"]
    lines = [f"pump_ib_cp {fitted['pump_ib_cp']:.6e}", f"bias_ib_cp {ib_cp:.6e}", f"bias_ib_vtoi {ib_vtoi:.6e}", f"bias_vbn {vbn:.6f}", f"phase_buffer_vbn {vbn:.6f}"]
    lines += [f"phase_buffer {hertz:.6e} {phase:.5f} {divider:.5f}" for hertz, phase, divider in fitted["buffer"]]
    return lines


def write(path, corner, fitted):
    """The parameter file that nundax_analog_model reads."""
    lines = [f"# Generated by benches/model_fit.py from block simulations at corner {corner}; do not edit.",
             f"vdd {fitted['vdd']:.6g}",
             f"preset_lo {fitted['presets'][0]:.6f}",
             f"preset_mid {fitted['presets'][1]:.6f}",
             f"preset_hi {fitted['presets'][2]:.6f}",
             f"preset_tau_ns {PRESET_TAU_NS}",
             f"offset_a {fitted['offset']:.6e}",
             "pump_volts " + str(len(PUMP_VOLTS)) + " " + " ".join(f"{v:g}" for v in PUMP_VOLTS)]
    for side in ("up", "down"):
        for code in PUMP_CODES:
            lines.append(f"pump_{side} {code} " + " ".join(f"{i:.6e}" for i in fitted["pump"][side][code]))
    lines.append(f"detector_code {fitted['detector_code']}")
    curve = fitted["detector"]
    far_up = (curve[-1][1] - curve[-3][1]) / (curve[-1][0] - curve[-3][0]) * 1e-6
    far_down = (curve[2][1] - curve[0][1]) / (curve[2][0] - curve[0][0]) * 1e-6
    lines.append(f"detector_far_a {far_up:.6e} {far_down:.6e}")
    lines += [f"detector {error:.4f} {charge:.4f}" for error, charge in curve]
    r1, c1, c2 = fitted["filter"]
    lines += [f"filter_r1 {r1:.6g}", f"filter_c1 {c1:.6g}", f"filter_c2 {c2:.6g}", f"divider_delay_ns {DIVIDER_DELAY_NS}"]
    volts, curves = fitted["ring"]
    lines.append("ring_volts " + str(len(volts)) + " " + " ".join(f"{v:.5f}" for v in volts))
    lines += [f"ring {band} " + " ".join(f"{f:.7e}" for f in curves[band]) for band in sorted(curves)]
    lines.append(f"ring_ib_vtoi {fitted['ring_ib_vtoi']:.6e}")
    lines += bias_lines(fitted)
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_ring(text):
    """The ring's control voltages and band curves from a parameter file's text."""
    volts, curves = [], {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "ring_volts":
            volts = [float(word) for word in words[2:]]
        elif words and words[0] == "ring":
            curves[int(words[1])] = [float(word) for word in words[2:]]
    if len(volts) != 3 or len(curves) != 64 or any(len(curve) != 3 for curve in curves.values()):
        raise SystemExit("model_fit: the parameter file holds no full ring table")
    return volts, curves


def update(path, folder, header, netlist, vdd, vdd_lv):
    """Fit the bias and the phase buffers and put their lines into an existing parameter file, in place of any
    that it holds; the pump is measured again for the ib_cp that its tables were taken at."""
    text = pathlib.Path(path).read_text()
    fitted = {}
    table, _, fitted["pump_ib_cp"] = fit_pump(folder, header, netlist, vdd, vdd_lv)
    fitted["bias"] = fit_bias(folder, header, netlist, vdd, vdd_lv, 0.48 * vdd)
    fitted["buffer"] = fit_buffer(folder, header, netlist, vdd, vdd_lv, fitted["bias"], read_ring(text))
    added = bias_lines(fitted)
    keys = {line.split()[0] for line in added}
    kept = [line for line in text.splitlines() if not line.split() or line.split()[0] not in keys]
    pathlib.Path(path).write_text("\n".join(kept + added) + "\n")
    for line in added:
        print(f"model_fit: {line}", flush=True)


def fit(folder, header, netlist, corner, vdd, vdd_lv, ring=None, detector_code=DETECTOR_CODE):
    """Fit every block at the corner and write folder/model_parameters.txt. A ring table given as (volts, curves)
    stands in for the ring sweep and must have been taken on the bias cell, whose ib_vtoi it is then held at. The
    detector's curve is taken at detector_code."""
    started = time.process_time()
    middle = 0.48 * vdd
    fitted = {"vdd": vdd}

    # Sweep the ring beside the other fits, which do not need it, so that the bench's wall time is the longer of the two
    sweep = concurrent.futures.ThreadPoolExecutor(1)
    ring_job = None if ring else sweep.submit(fit_ring, folder, header, netlist, middle)
    fitted["filter"] = fit_filter(folder, header, netlist)
    print("model_fit: R1 {:.4g} Ohm, C1 {:.4g} F, C2 {:.4g} F".format(*fitted["filter"]), flush=True)
    fitted["pump"], offsets, fitted["pump_ib_cp"] = fit_pump(folder, header, netlist, vdd, vdd_lv)
    fitted["offset"] = float(numpy.median(offsets))
    print(f"model_fit: pump offset with both switches off {fitted['offset'] * 1e9:.2f} nA, "
          f"ib_cp {fitted['pump_ib_cp'] * 1e6:.3f} uA", flush=True)
    corner_runs = presets.Corner(folder, header, netlist, vdd_lv)
    fitted["presets"] = corner_runs.preset_voltages()
    print("model_fit: presets {:.4f} {:.4f} {:.4f} V".format(*fitted["presets"]), flush=True)
    offset_middle = float(numpy.interp(middle, PUMP_VOLTS, offsets))
    fitted["detector_code"] = detector_code
    fitted["detector"] = fit_detector(folder, header, netlist, vdd, vdd_lv, middle, offset_middle, detector_code)
    for error, charge in fitted["detector"]:
        print(f"model_fit: detector {error:+.3f} ns {charge:+.2f} fC", flush=True)
    if ring:
        fitted["ring"] = ring
    else:
        volts, curves, fitted["ring_ib_vtoi"] = ring_job.result()
        fitted["ring"] = (volts, curves)
    sweep.shutdown()
    fitted["bias"] = fit_bias(folder, header, netlist, vdd, vdd_lv, middle)
    print("model_fit: bias ib_cp {:.3f} uA, ib_vtoi {:.3f} uA, vbn {:.4f} V".format(
        fitted["bias"][0] * 1e6, fitted["bias"][1] * 1e6, fitted["bias"][2]), flush=True)
    fitted.setdefault("ring_ib_vtoi", fitted["bias"][1])
    fitted["buffer"] = fit_buffer(folder, header, netlist, vdd, vdd_lv, fitted["bias"], fitted["ring"])
    for hertz, phase, divider in fitted["buffer"]:
        print(f"model_fit: phase buffer at {hertz * 1e-9:.4f} GHz, {phase * 1e3:.1f} ps to the phase, "
              f"{divider * 1e3:.1f} ps to the divider's input", flush=True)
    path = folder / "model_parameters.txt"
    write(path, corner, fitted)
    print(f"model_fit: wrote {path.name} after {time.process_time() - started:.0f} s of own CPU", flush=True)
    return path, fitted


def main():
    parser = argparse.ArgumentParser(description="fit the block models at one corner")
    parser.add_argument("--block", choices=("filter", "pump", "presets", "detector", "ring", "bias"),
                        help="measure this block alone and write no parameter file, while working on its deck")
    parser.add_argument("--update", metavar="FILE",
                        help="fit the bias and the phase buffers and put their lines into this parameter file")
    options = parser.parse_args()
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDD_LV")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model_fit: {', '.join(missing)} not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd, vdd_lv = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_LV"])
    if options.update:
        update(pathlib.Path(options.update).resolve(), folder, header, netlist, vdd, vdd_lv)
    elif options.block == "filter":
        print(fit_filter(folder, header, netlist))
    elif options.block == "pump":
        print(fit_pump(folder, header, netlist, vdd, vdd_lv))
    elif options.block == "presets":
        print(presets.Corner(folder, header, netlist, vdd_lv).preset_voltages())
    elif options.block == "detector":
        for error, charge in fit_detector(folder, header, netlist, vdd, vdd_lv, 0.48 * vdd):
            print(f"model_fit: detector {error:+.3f} ns {charge:+.2f} fC")
    elif options.block == "ring":
        print(fit_ring(folder, header, netlist, 0.48 * vdd))
    elif options.block == "bias":
        print(fit_bias(folder, header, netlist, vdd, vdd_lv, 0.48 * vdd))
    else:
        fit(folder, header, netlist, os.environ["SIGNOFF_CORNER"], vdd, vdd_lv)
    return 0


if __name__ == "__main__":
    sys.exit(main())
