"""Decks around the analog channel for command benches (trim, model).

The analog part (channel_core) runs with bench strobes in place of the
sequencer, through its own level shifters, as the sequencer would drive them.
"""

import math
import os
import re
import subprocess

from . import timing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARENTS = ("bias_dac", "offset_dac", "front_end", "integrator", "sh_buffer", "channel_core")

# bolometer: thermistor law and thermal constants, as in cells/bolometer.spice
ACTIVATION_EV = 0.1992
BOLTZMANN_EV = 8.617333e-5
HEAT_CAPACITY = 4.34e-10
CONDUCTANCE = 3.7e-8
FRAME = 16.7e-3
BIAS_TIME = 94 * timing.PERIOD - timing.PERIOD  # row_en cycles 1..94


class RunError(RuntimeError):
    """ngspice failed or printed no figure."""


def resistance(r25, kelvin):
    return r25 * math.exp(ACTIVATION_EV / BOLTZMANN_EV * (1 / kelvin - 1 / 298.15))


def periodic_rise(r25, celsius, volts=1.0):
    """Frame-periodic rise of a pixel at the start of its row: dT_row * a / (1 - a)."""
    kelvin = celsius + 273.15
    row = volts ** 2 / resistance(r25, kelvin) * BIAS_TIME / HEAT_CAPACITY
    carried = math.exp(-FRAME * CONDUCTANCE / HEAT_CAPACITY)
    return row * carried / (1 - carried)


def includes(header, netlist):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT}/cells/{name}.spice"' for name in PARENTS]
    return "\n".join(lines)


# The array's column that every fixture carries: ROWS pixels on one line, each behind its row
# select switch (hv PMOS, SELECT_W_UM/SELECT_L_UM in SELECT_NG fingers, the size the datasheet
# requires of the array), and the line's wire, COLUMN_WIRE_PF (estimated: 128 pixels at 17 um pitch,
# 2.2 mm of metal). The fixture's own pixels are drawn one by one (pixel_lines); the column's other
# pixels are unselected and stand as one lumped branch (unselected_pixels).
ROWS = 128
SELECT_W_UM = 24.0
SELECT_L_UM = 0.4
SELECT_NG = 2
COLUMN_WIRE_PF = 0.5
NOMINAL_R25 = 100e3


def frame_mean_rise(r25, celsius, volts=1.0):
    """Rise of a pixel above the substrate averaged over its frame: its mean power over the leg
    conductance, volts^2 / R * (bias time / frame) / G."""
    kelvin = celsius + 273.15
    return volts ** 2 / resistance(r25, kelvin) * BIAS_TIME / FRAME / CONDUCTANCE


def select_switch(drain, gate, source, count=1, warmer=0.0):
    """A row select switch of the array (count of them in parallel, warmer kelvin above the
    substrate), as the instance text after its name."""
    text = f"{drain} {gate} {source} vdda sg13_hv_pmos w={SELECT_W_UM:g}u l={SELECT_L_UM:g}u ng={SELECT_NG}"
    if count != 1:
        text += f" m={count}"
    if warmer:
        text += f" trise={warmer:g}"
    return text


def unselected_pixels(celsius, count, warmer=0.0, r25=NOMINAL_R25):
    """The column's count unselected pixels, lumped: their bolometers in parallel (one of r25/count,
    shunted at the substrate's temperature plus their frame-mean rise) behind their select switches
    held off (gate at vdda, m=count). warmer: kelvin by which these pixels' substrate (switches and
    bolometers) sits above the run's temperature. The current that they leak into the column passes
    Vunsel, from the pixels into the column."""
    if not 0 <= count < ROWS + 1 or int(count) != count:
        raise ValueError(f"{count} unselected pixels on a column of {ROWS}")
    if count == 0:
        return []
    rise = frame_mean_rise(r25, celsius + warmer)
    return [f"* the column's {count} unselected pixels, lumped: bolometers in parallel behind their select"
            " switches, held off",
            f"XBunsel vdda punsel bolometer r25={r25 / count:.6g} shunt=1 dt={warmer:.6g} t0={rise:.6g}",
            f"XRunsel {select_switch('xunsel', 'vdda', 'punsel', count, warmer)}",
            "Vunsel xunsel column 0"]


def column(celsius, drawn, warmer=0.0):
    """The array's column: the bus termination, the line's wire and its DC paths, and the column's
    ROWS - drawn unselected pixels lumped (drawn: the fixture's own pixels on the column, pixel_lines)."""
    return ["* bus termination at the readout's input",
            "Rbus bus vcmx 100meg",
            f"* column line of {ROWS} pixels: its wire, and 1 Tohm to vdda for the operating point (1 pA at",
            "* 1 V, 8 aC in a window); the channel's column switch joins it to det",
            f"Ccolumn column 0 {COLUMN_WIRE_PF:g}p",
            "Rcolumn column vdda 1t",
            "Rdet det vdda 10g",
            *unselected_pixels(celsius, ROWS - drawn, warmer)]


def header_celsius(header):
    """The temperature of a run's header (its .temp line)."""
    try:
        text = open(header).read()
    except OSError as error:
        raise RunError(f"no header: {error}") from None
    found = re.findall(r"(?mi)^\.temp\s+([-+0-9.eE]+)\s*$", text)
    if len(found) != 1:
        raise RunError(f"{header} holds {len(found)} .temp lines, not one")
    return float(found[0])


def pixel_lines(name, select, r25, dt, t0):
    """One pixel: its bolometer from vdda through a current sense, and its row select (active low, 1 kohm).

    The select switch is the size the datasheet requires of the array (select_switch; the noise
    bench prints its share apart: 0.026 at ff_hot)."""
    return [f"Vsel{name} sels{name} 0 pwl({select})",
            f"Rsel{name} sels{name} selb{name} 1k",
            f"Vs{name} vdda top{name} 0",
            f"XB{name} top{name} p{name} bolometer r25={r25:.6g} dt={dt:.6g} t0={t0:.6g}",
            f"XR{name} {select_switch('column', f'selb{name}', f'p{name}')}"]


def fixture(pixels, rows, blank_cycles=timing.ROW, bus_pf=5.0, *, celsius, warmer=0.0):
    """Supplies, VCM through 1 kohm, the core, its bench strobes, one pixel per row that has one, and
    the rest of the array's column (column: celsius, the run's temperature; warmer, as there).

    pixels: {row index: (r25, dt, t0)}; rows: [(kind, code)].
    """
    spans = timing.levels(rows, blank_cycles)
    first = timing.starts(rows, blank_cycles)
    codes = " ".join(f"c{bit}" for bit in range(28))
    lines = [
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        "Vcmx vcmx 0 {vdd/2}",
        "Rcm vcmx vcm 1k",
        f"Xcore vdda vddd 0 vcm column det bus row_en row_enb {codes} dac_rst_l row_en_l rst_l smp_a_l smp_b_l sel_l buf_en_l channel_core",
        f"Cbus bus 0 {bus_pf}p",
        *column(celsius, len(pixels), warmer),
    ]
    for name in [*timing.STROBES, *(f"c{bit}" for bit in range(28))]:
        pin = name if name.startswith("c") else f"{name}_l"
        lines.append(f"V{pin} {pin}s 0 pwl({timing.pwl(spans[name], '{vddd}')})")
        lines.append(f"R{pin} {pin}s {pin} 100")
    for row, (r25, dt, t0) in pixels.items():
        # row select from the array's row driver, active low over its row, through 1 kohm
        idle = [(0, first[row]), (first[row + 1], timing.FOREVER)]
        lines += pixel_lines(row, timing.pwl(idle, "{vdd}"), r25, dt, t0)
    return "\n".join(lines)


# The kit's standard cells stop ngspice at a clock edge ("timestep too small") unless every node
# carries some capacitance; 10 fF on every node (and 1 Tohm for the nodes that float in a cell)
# lets a 60-flop chain run 30 us where 1 fF stopped at 20 us. Whole-channel runs with the sequencer
# as transistors use it, and their code searches too, so that both see the same circuit; the
# co-simulated sequencer needs neither. It adds 2.5 pF to each DAC top plate (one per unit
# capacitor), which the search absorbs.
LOGIC_OPTIONS = (".options cshunt=1e-14 rshunt=1e12",)

# channel_core's level shifters by input pin: (instance, true output, complement output)
SHIFTERS = {**{f"c{bit}": (f"xlc{bit}", f"k{bit}", f"kb{bit}") for bit in range(28)},
            "dac_rst_l": ("xldac_rst", "drst", "drstb"), "row_en_l": ("xlrow_en", "row_en", "row_enb"),
            "rst_l": ("xlrst", "irst", "irstb"), "smp_a_l": ("xlsmp_a", "smpa", "smpab"),
            "smp_b_l": ("xlsmp_b", "smpb", "smpbb"), "sel_l": ("xlsel", "sel", "selb"),
            "buf_en_l": ("xlbuf_en", "en", "enb")}
# inputs high in the sequencer's reset state, where every run starts: codes 0, rst, both sample
# switches and dac_rst high, sel low (B)
RESET_HIGH = ("dac_rst_l", "rst_l", "smp_a_l", "smp_b_l")


def shifter_nodeset(core, high=RESET_HIGH, outer=("row_en", "row_enb")):
    """A .nodeset that starts channel_core's level shifters (instance path core) in the state of their
    inputs (start_lines). outer: core ports that reach the deck under their own name."""
    def net(name):
        return name if name in outer else f"{core}.{name}"
    terms = []
    for pin, (instance, out, outb) in SHIFTERS.items():
        up = pin in high
        inner = f"{core}.{instance}"
        levels = {f"{inner}.inb": not up, f"{inner}.x": not up, f"{inner}.y": up, f"{inner}.yb": not up,
                  f"{inner}.xb": up, net(out): up, net(outb): not up}
        terms += [f"v({node})={'{vddd}' if node.endswith('.inb') and level else '{vdd}' if level else '0'}"
                  for node, level in levels.items()]
    return [".nodeset " + " ".join(terms[:7])] + [f"+ {' '.join(terms[at:at + 7])}" for at in range(7, len(terms), 7)]


def analog_nodeset(core):
    """A .nodeset of channel_core's analog nodes in the reset state (rst and both sample switches
    closed, so both hold nodes and the buffer's input, through B's select switch, sit on int; row_en
    and buf_en low, top plates at their taps), from operating points at ss_cold, tt and ff_hot (trim
    bench, 2026-12-20) written against vdd (start_lines)."""
    ota, buf = f"{core}.xint.xst", f"{core}.xsh.xbuf"
    levels = {f"{core}.sum": "{vdd/2}", f"{core}.int": "{vdd/2}", f"{core}.xint.xst.load": "{vdd/2}",
              f"{core}.xsh.hold_a": "{vdd/2}", f"{core}.xsh.hold_b": "{vdd/2}", f"{core}.xsh.bin": "{vdd/2}",
              f"{core}.ibo": "{vdd-0.9}", f"{core}.ibb": "{vdd-0.7}",
              f"{core}.xbias.so": "{vdd/2-0.87}", f"{core}.xbias.sb": "{vdd/2-0.87}",
              f"{ota}.tail": "{vdd/2+0.6}", f"{ota}.x1": "{vdd-0.36}", f"{ota}.x2": "{vdd-0.36}",
              f"{ota}.pb": "{vdd-1.18}", f"{ota}.pc": "{vdd-1.37}", f"{ota}.fold1": "0.51", f"{ota}.fold2": "0.51",
              f"{ota}.nb": "0.51", f"{ota}.vbn": "1.0", f"{ota}.vcn": "1.29",
              # the buffer parked: its tail switch open, its output stages off
              f"{buf}.d1": "{vdd-0.07}", f"{buf}.n1": "{vdd-0.7}", f"{buf}.d6": "{vdd}", f"{buf}.d7": "0",
              f"{buf}.tail": "{vdd/2-0.3}", f"{buf}.tn": "0", f"{buf}.vbn": "0.75", f"{buf}.g7": "0.75", f"{buf}.cc": "{vdd/2}",
              f"{core}.xfe.xin.drain": "0", f"{core}.xfe.src": "0"}
    terms = [f"v({node})={level}" for node, level in levels.items()]
    return [".nodeset " + " ".join(terms[:6])] + [f"+ {' '.join(terms[at:at + 6])}" for at in range(6, len(terms), 6)]


def start_lines(core, outer=("row_en", "row_enb")):
    """The first operating point of a run from the reset state: both node sets, and up to 400 direct
    Newton steps before gmin stepping. With 100 steps a trim run at tt still took gmin stepping;
    with 400 its operating point took 17 CPU-seconds at tt, 8 at ss_cold and ff_hot, against 21, 38
    and 16 through gmin stepping without the node sets (trim bench's decks, 2026-12-20)."""
    return [*shifter_nodeset(core, outer=outer), *analog_nodeset(core), ".options itl1=400"]


SHORT_BLANK = 10  # a search run needs the top plates reset, not a whole blanking row
SAMPLE = 93       # cycle of the sample instant
RELEASE = 10      # cycle at which rst falls
MIDROW = 50


def core_deck(header, netlist, rows, pixels, measures, blank_cycles=SHORT_BLANK, max_step=100e-9, title="core run",
              stop=None, options=(), warmer=0.0):
    """A transient deck of channel_core over the rows, ending one cycle after the last unless told;
    the column's unselected pixels at the header's temperature plus warmer."""
    stop = stop or (timing.starts(rows, blank_cycles)[-1] + 1) * timing.PERIOD
    lines = [f"* {title}", includes(header, netlist),
             fixture(pixels, rows, blank_cycles, celsius=header_celsius(header), warmer=warmer), *start_lines("xcore"),
             *options]
    lines.append(".save v(xcore.int) v(vdda) v(bus) " + " ".join(f"v(p{row})" for row in pixels))
    lines += measures
    lines += [f".tran 10n {stop:.9g} 0 {max_step:.6g}", ".end"]
    return "\n".join(lines) + "\n"


def residual_measures(name, rows, row, blank_cycles=SHORT_BLANK):
    """int at the sample instant and at the release of rst, 2 ns before each edge."""
    start = timing.starts(rows, blank_cycles)[row] * timing.PERIOD
    at_release = start + RELEASE * timing.PERIOD - 2e-9
    at_sample = start + SAMPLE * timing.PERIOD - 2e-9
    return [f".meas tran {name}_reset find v(xcore.int) at={at_release:.9g}",
            f".meas tran {name}_end find v(xcore.int) at={at_sample:.9g}"]


def pixel(r25, celsius, dt=0.0):
    """(r25, dt, t0) of a pixel at its frame-periodic state."""
    return (r25, dt, periodic_rise(r25, celsius + dt))


def bias_start(celsius):
    """First two bias codes, on lines through the codes found on the extraction at ss_cold (2202)
    and tt (6390) (channel bench, clean-clone CI run of commit 282ad90, 2026-12-20) and at ff_hot
    (9768, memory bench with the array's column and the clamp, signoff sim, 2026-12-21); they only
    shorten the search."""
    from . import trim
    guess = 6390 + (93.1 if celsius < 25 else 56.3) * (celsius - 25)
    guess = int(min(max(round(guess), 0), trim.LAST - 300))
    return guess, guess + 300


def find_bias(one, celsius, r25=100e3, offset=6400, tolerance=0.0005, settle_first=False):
    """Bias code value that puts 1.000 V across a nominal pixel at mid-row. one(rows, pixels, measures) runs a deck.
    With settle_first, a first code within tolerance ends the search after one run."""
    from . import trim

    def residual(value):
        rows = [("blank", 0), ("pixel", timing.code_word(*trim.split(value), *trim.split(offset)))]
        at = (timing.starts(rows, SHORT_BLANK)[1] + MIDROW) * timing.PERIOD
        got = one(rows, {1: pixel(r25, celsius)}, [f".meas tran vtop find v(vdda) at={at:.9g}",
                                                    f".meas tran vbottom find v(p1) at={at:.9g}"])
        return got["vtop"] - got["vbottom"] - 1.0
    return trim.secant(residual, first=bias_start(celsius), tolerance=tolerance, rising=False,
                       settle_first=settle_first)


def find_offset(one, celsius, bias, r25, dt=0.0, first=(5000, 7000), tolerance=0.002, settle_first=False):
    """Offset code value that brings int back to its reset level at the sample instant (settle_first
    as in find_bias)."""
    from . import trim

    def residual(value):
        rows = [("blank", 0), ("pixel", timing.code_word(*trim.split(bias), *trim.split(value)))]
        got = one(rows, {1: pixel(r25, celsius, dt)}, residual_measures("row", rows, 1))
        return got["row_end"] - got["row_reset"]
    return trim.secant(residual, first=first, tolerance=tolerance, rising=True, settle_first=settle_first)


def run(deck_text, folder, name):
    """Run a deck in folder; returns {figure: value} of its 'name = value' lines."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as out:
        out.write(deck_text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    text = open(log).read()
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|aborted", text):
        raise RunError(f"ngspice failed on {name}; see {log}")
    values = {}
    for key, value in re.findall(r"(?m)^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text):
        values[key.lower()] = float(value)
    return values
