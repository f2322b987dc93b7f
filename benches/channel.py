"""Whole channel (cells/channel.spice) with its sequencer: gain of two pixels 100 mK apart, and power.

The codes for the nominal pixel are searched first on the analog part alone
(bias for 1.000 V across the pixel, offset for int back at mid-scale). The
whole channel then runs blanking and two rows: pixel A, then pixel B 100 mK
warmer, each at its frame-periodic thermal state. The bus is read at the end
of each read slot.

The sequencer runs by d_cosim (its gate-level netlist in Icarus); with
LETHE_SEQUENCER=transistor it runs on the kit's standard cells as transistors.
"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lethe import bench, timing, trim  # noqa: E402

NOMINAL = 100e3
STEP_K = 0.1
C_INT = 2e-12           # nominal C_int, the figure's reference
FIRST_EDGE = 0.45e-6    # clock edge that starts the blanking row
SLOT = 95
PIXELS = "abcd"


def logic_source(name, points, high="{vddd}"):
    """A 1.2 V input through 100 ohm with 1 ns edges; points are (time, 0 or 1) changes."""
    pairs = ["0 0"] if not points or points[0][0] > 0 else []
    level = 0
    for time, value in points:
        if time <= 0:
            level = value
            pairs = [f"0 {high if value else 0}"]
            continue
        pairs += [f"{time:.9g} {high if level else 0}", f"{time + 1e-9:.9g} {high if value else 0}"]
        level = value
    return [f"V{name} {name}_s 0 pwl({' '.join(pairs)})", f"R{name} {name}_s {name} 100"]


# The bench clock, 10 MHz, through 100 ohm: rising edges at 50 ns and falling edges at 100 ns of
# each period, each about 1.1 ns from 10 to 90 % (tanh of 32 sin), held low for the first 25 ns.
# A pulse source puts four breakpoints in every period, and ngspice restarts its step after each:
# 70 % of a co-simulated run's 12 000 time points sat on them (channel bench at ff_hot, 2026-12-20)
CLOCK = ["Bclk clk_s 0 v = {vddd}/2 * (1 - tanh(32 * sin(6.283185307e7 * time) + 40 * max(0, 1 - time / 25e-9)))",
         "Rclk clk_s clk 100"]

STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VIEWS = ("cosim", "transistor")


def sequencer_lines(view, folder):
    """The sequencer's view: co-simulated gate-level netlist, or the kit's cells as transistors."""
    if view == "cosim":
        return cosim_view(folder)
    if view != "transistor":
        raise ValueError(f"sequencer view {view!r} is not one of {VIEWS}")
    return [f'.include "{bench.ROOT}/build/sequencer/sequencer.spice"',
            f'.include "{os.environ["PDK_ROOT"]}/{STDCELL_SPICE}"',
            "* ngspice needs these to pass the standard cells' clock edges (lethe/bench.py)",
            *bench.LOGIC_OPTIONS]


def search_options(view):
    """Options of the code searches: the judged run's, so both see the same circuit."""
    return bench.LOGIC_OPTIONS if view == "transistor" else ()


def search_stop(measures):
    """A search run ends just after its last measured instant: the row's end, where every code bit
    and strobe switches at once, adds nothing to a search and once stopped ngspice there."""
    instants = [float(value) for line in measures for value in re.findall(r"\b(?:at|to)=([-+0-9.eE]+)", line)]
    if not instants:
        raise ValueError(f"no measured instant in {measures}")
    return max(instants) + 50e-9


def channel_deck(header, netlist, bias, offset, celsius, folder, rows=2, view="cosim", sequencer=None,
                 steps=(0.0, STEP_K), read_int=False):
    """Blanking, then one pixel row for each entry of steps (the pixel's temperature above the
    substrate's, in kelvin), of which the first rows are run. read_int measures int at the release
    of rst and at the sample instant in each row run."""
    if not 1 <= rows <= len(steps) <= len(PIXELS):
        raise ValueError(f"{rows} rows run of {len(steps)} pixels")
    row = timing.ROW * timing.PERIOD
    starts = [FIRST_EDGE + (index + 1) * row for index in range(len(steps))]
    stop = starts[rows - 1] + row + 50e-9
    bias_word = timing.code_word(*trim.split(bias), 0, 0)
    offset_word = timing.code_word(0, 0, *trim.split(offset)) >> 14
    slot = " ".join(f"slot_{bit}" for bit in range(7))
    codes = " ".join(f"bias_code_{bit}" for bit in range(14)) + " " + " ".join(f"offset_code_{bit}" for bit in range(14))
    lines = ["* whole channel", bench.includes(header, netlist),
             f'.include "{bench.ROOT}/cells/channel.spice"',
             *(sequencer or sequencer_lines(view, folder)),
             "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}", "Vcmx vcmx 0 {vdd/2}", "Rcm vcmx vcm 1k",
             f"Xdut vdda vddd 0 clk rst_n fsync lsync {slot} {codes} vcm column det bus row_en row_enb channel",
             "Cbus bus 0 5p", *bench.column(celsius, len(steps)), *bench.start_lines("xdut.xcore"), *CLOCK]
    lines += logic_source("rst_n", [(0.32e-6, 1)])
    lines += logic_source("fsync", [(FIRST_EDGE - 50e-9, 1), (FIRST_EDGE + 50e-9, 0)])
    lines += logic_source("lsync", sorted([(start - 50e-9, 1) for start in (FIRST_EDGE, *starts)]
                                          + [(start + 50e-9, 0) for start in (FIRST_EDGE, *starts)]))
    for bit in range(7):
        lines += logic_source(f"slot_{bit}", [(0, SLOT >> bit & 1)])
    for bit in range(14):
        lines += logic_source(f"bias_code_{bit}", [(0, bias_word >> bit & 1)])
        lines += logic_source(f"offset_code_{bit}", [(0, offset_word >> bit & 1)])

    # pixels A, B, ... on the column, each behind its row select and the channel's row_en
    for name, start, dt in zip(PIXELS, starts, steps):
        select = (f"0 {{vdd}} {start - 20e-9:.9g} {{vdd}} {start - 19e-9:.9g} 0 "
                  f"{start + row - 20e-9:.9g} 0 {start + row - 19e-9:.9g} {{vdd}}")
        lines += bench.pixel_lines(name, select, *bench.pixel(NOMINAL, celsius, dt))
    period = timing.PERIOD
    senses = " ".join(f"i(vs{name})" for name in PIXELS[:len(steps)])
    lines.append(f".save v(bus) {senses} i(vdda) i(vddd) v(xdut.xcore.int) v(xdut.xcore.sum) v(det)")
    for name, start in list(zip(PIXELS, starts))[:rows]:
        lines += [f".meas tran q{name} integ i(vs{name}) from={start + 10 * period:.9g} to={start + 93 * period:.9g}",
                  f".meas tran bus_{name} find v(bus) at={start + 98 * period - 2e-9:.9g}"]
        if read_int:
            lines += [f".meas tran int_{name}_reset find v(xdut.xcore.int) at={start + bench.RELEASE * period - 2e-9:.9g}",
                      f".meas tran int_{name}_end find v(xdut.xcore.int) at={start + bench.SAMPLE * period - 2e-9:.9g}"]
    # power over the last row: buffer off in cycles 1..94, on in its slot 95..97
    last = starts[rows - 1]
    lines += [f".meas tran ia_off avg i(vdda) from={last + 1 * period:.9g} to={last + 95 * period:.9g}",
              f".meas tran id_off avg i(vddd) from={last + 1 * period:.9g} to={last + 95 * period:.9g}",
              f".meas tran ia_on avg i(vdda) from={last + 95 * period:.9g} to={last + 98 * period:.9g}",
              f".meas tran id_on avg i(vddd) from={last + 95 * period:.9g} to={last + 98 * period:.9g}"]
    lines += [f".tran 10n {stop:.9g} 0 50n", ".end"]
    return "\n".join(lines) + "\n"


def sequencer_deck(header, netlist, bias, offset):
    """The sequencer alone at transistor level over blanking and one pixel row, its outputs loaded
    as by the level shifters' input inverters and their wiring."""
    row = timing.ROW * timing.PERIOD
    start_a = FIRST_EDGE + row
    bias_word = timing.code_word(*trim.split(bias), 0, 0)
    offset_word = timing.code_word(0, 0, *trim.split(offset)) >> 14
    slot = " ".join(f"slot_{bit}" for bit in range(7))
    codes = " ".join(f"bias_code_{bit}" for bit in range(14)) + " " + " ".join(f"offset_code_{bit}" for bit in range(14))
    outputs = [f"code_{bit}" for bit in range(28)] + ["dac_load", "row_en", "rst", "smp_a", "smp_b", "sel", "buf_en", "dac_rst"]
    lines = ["* sequencer alone", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{bench.ROOT}/build/sequencer/sequencer.spice"',
             f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
             "Vddd vddd 0 {vddd}",
             f"Xseq clk rst_n fsync lsync {slot} {codes} {' '.join(outputs)} vddd 0 sequencer", *CLOCK,
             "* ngspice needs these to pass the standard cells' clock edges (lethe/bench.py); with gear it",
             "* stopped at a clock edge at 4 us, with trap it passed (doc/design_notes.md)",
             *bench.LOGIC_OPTIONS, ".options method=trap"]
    # a level shifter's input inverter and its wiring: 5 fF
    lines += [f"Cload_{name} {name} 0 5f" for name in outputs]
    lines += logic_source("rst_n", [(0.32e-6, 1)])
    lines += logic_source("fsync", [(FIRST_EDGE - 50e-9, 1), (FIRST_EDGE + 50e-9, 0)])
    lines += logic_source("lsync", sorted([(start - 50e-9, 1) for start in (FIRST_EDGE, start_a)]
                                          + [(start + 50e-9, 0) for start in (FIRST_EDGE, start_a)]))
    for bit in range(7):
        lines += logic_source(f"slot_{bit}", [(0, SLOT >> bit & 1)])
    for bit in range(14):
        lines += logic_source(f"bias_code_{bit}", [(0, bias_word >> bit & 1)])
        lines += logic_source(f"offset_code_{bit}", [(0, offset_word >> bit & 1)])
    period = timing.PERIOD
    lines += [f".meas tran iseq_off avg i(vddd) from={start_a + 1 * period:.9g} to={start_a + 95 * period:.9g}",
              f".meas tran iseq_on avg i(vddd) from={start_a + 95 * period:.9g} to={start_a + 98 * period:.9g}",
              f".tran 10n {start_a + 99 * period:.9g} 0 50n", ".end"]
    return "\n".join(lines) + "\n"


def gain_figures(got):
    """Bus step over the step that the integrated detector-current step makes on nominal C_int."""
    step = got["bus_b"] - got["bus_a"]
    expected = (got["qb"] - got["qa"]) / C_INT
    if expected == 0:
        raise ValueError("the two pixels carried the same charge")
    # more detector current pulls int, and so the bus, down
    return {"bus_a": got["bus_a"], "bus_b": got["bus_b"], "bus_step_mv": step * 1e3,
            "expected_step_mv": -expected * 1e3, "gain_ratio": -step / expected}


def supply_mw(got, phase, vdd, vddd):
    """Power from both supplies over a phase; the supply sources deliver -i."""
    return -(got[f"ia_{phase}"] * vdd + got[f"id_{phase}"] * vddd) * 1e3


COSIM_VIEW = "build/sequencer/sequencer_cosim.spice"
LIBERTY = "build/sequencer/sg13g2_stdcell_typ_1p20V_25C.lib"
NETLIST_V = "build/sequencer/sequencer.v"


LINK = "sequencer_cosim"


def cosim_view(folder, vcd=False):
    """The co-simulation view for one run folder. ngspice lowercases d_cosim's sim_args, so the
    compiled netlist's absolute path (which may hold capitals, as a clone's folder may) is reached
    through a link in the run folder, ngspice's working folder, under a lowercase name. With vcd,
    its Icarus run dumps the netlist's activity (+vcd) into folder."""
    text = open(os.path.join(bench.ROOT, COSIM_VIEW)).read()
    found = re.findall(r'sim_args=\["([^"]+)"\]', text)
    if len(found) != 1:
        raise ValueError(f"{COSIM_VIEW} has {len(found)} d_cosim sim_args, not one")
    link = os.path.join(folder, LINK)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(found[0], link)
    args = f'"{LINK}" "+vcd"' if vcd else f'"{LINK}"'
    text = re.sub(r'sim_args=\["[^"]+"\]', lambda _: f"sim_args=[{args}]", text)
    if vcd:
        stale = os.path.join(folder, "sequencer.vcd")
        if os.path.exists(stale):
            os.remove(stale)
    path = os.path.join(folder, "sequencer_cosim_vcd.spice" if vcd else "sequencer_cosim_run.spice")
    with open(path, "w") as out:
        out.write(text)
    return [f'.include "{path}"']


def report_power_w(text):
    """Total power in watts from OpenSTA's report_power."""
    found = re.search(r"(?m)^Total\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s", text)
    if not found:
        raise ValueError("no Total row in the report_power output")
    return float(found.group(4))


def sta_estimate_mw(folder):
    """report_power of the netlist (typical Liberty) with the activity of the run's VCD."""
    vcd = os.path.join(folder, "sequencer.vcd")
    if not os.path.exists(vcd):
        raise bench.RunError(f"the co-simulated run wrote no {vcd}")
    env = dict(os.environ, LIBERTY=os.path.join(bench.ROOT, LIBERTY), NETLIST=os.path.join(bench.ROOT, NETLIST_V),
               VCD=vcd, SCOPE="sequencer_cosim/logic_netlist")
    done = subprocess.run(["sta", "-no_init", "-exit", os.path.join(bench.ROOT, "flow/sequencer_power.tcl")],
                          capture_output=True, text=True, env=env, cwd=folder, timeout=600)
    with open(os.path.join(folder, "sta_power.log"), "w") as out:
        out.write(done.stdout + done.stderr)
    if done.returncode != 0 or "Annotated" not in done.stdout:
        raise bench.RunError(f"report_power failed; see {folder}/sta_power.log")
    return report_power_w(done.stdout) * 1e3


def offset_start(celsius):
    """First two offset codes for the nominal pixel, on lines through the codes found at tt (6303)
    and ss_cold (8962) on the extraction (clean-clone CI run of commit 282ad90, 2026-12-20) and at
    ff_hot (3916, memory bench with the array's column and the clamp, signoff sim, 2026-12-21);
    they only shorten the search."""
    guess = 6303 - (59.1 if celsius < 25 else 39.8) * (celsius - 25)
    guess = int(min(max(round(guess), 0), trim.LAST - 200))
    return guess, guess + 200


def power(one, header, netlist, folder, celsius, vdd, vddd, view):
    """Power over a pixel row. The analog supplies come from the whole channel with its sequencer
    co-simulated. The logic's share needs the sequencer alone at transistor level (view
    'transistor'), which does not finish in CI's time (doc/design_notes.md); the co-simulated run's
    activity gives OpenSTA's estimate of it in every view."""
    # coarse tolerances: a first code within them is kept after one run
    bias, _, _ = bench.find_bias(one, celsius, offset=offset_start(celsius)[0], tolerance=0.02, settle_first=True)
    offset, _, _ = bench.find_offset(one, celsius, bias, NOMINAL, first=offset_start(celsius), tolerance=0.3,
                                     settle_first=True)
    print(f"bias_code = {bias}")
    print(f"offset_code = {offset}")
    whole = bench.run(channel_deck(header, netlist, bias, offset, celsius, folder, rows=1, sequencer=cosim_view(folder, vcd=True)),
                      folder, "power_channel")
    analog = {phase: supply_mw(whole, phase, vdd, vddd) for phase in ("off", "on")}
    print(f"analog_off_mw = {analog['off']:.5g}")
    print(f"analog_on_mw = {analog['on']:.5g}")
    print(f"logic_sta_estimate_mw = {sta_estimate_mw(folder):.5g}")
    if view != "transistor":
        return
    logic = bench.run(sequencer_deck(header, netlist, bias, offset), folder, "power_sequencer")
    logic_mw = {phase: -logic[f"iseq_{phase}"] * vddd * 1e3 for phase in ("off", "on")}
    print(f"sequencer_off_mw = {logic_mw['off']:.5g}")
    print(f"sequencer_on_mw = {logic_mw['on']:.5g}")
    print(f"off_mw = {analog['off'] + logic_mw['off']:.5g}")
    print(f"on_mw = {analog['on'] + logic_mw['on']:.5g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", choices=("gain", "power"), default="gain")
    figures = parser.parse_args().figures
    view = os.environ.get("LETHE_SEQUENCER", "cosim")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, celsius = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_TEMP"])
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    count = [0]
    # power's whole-channel run is co-simulated in every view, and its searches with it
    search_view = "cosim" if figures == "power" else view

    def one(rows, pixels, measures):
        count[0] += 1
        return bench.run(bench.core_deck(header, netlist, rows, pixels, measures, title="code search",
                                         stop=search_stop(measures), options=search_options(search_view)),
                         folder, f"search{count[0]:02d}")

    if figures == "power":
        power(one, header, netlist, folder, celsius, vdd, vddd, view)
        return 0

    # the gain needs int well inside its swing, not exactly at mid-scale
    bias, _, _ = bench.find_bias(one, celsius, offset=offset_start(celsius)[0], tolerance=0.003, settle_first=True)
    offset, offset_miss, _ = bench.find_offset(one, celsius, bias, NOMINAL, first=offset_start(celsius), tolerance=0.05,
                                               settle_first=True)
    print(f"bias_code = {bias}")
    print(f"offset_code = {offset}")
    print(f"search_residual_mv = {offset_miss * 1e3:.4g}")
    print(f"search_runs = {count[0]}")

    got = bench.run(channel_deck(header, netlist, bias, offset, celsius, folder, view=view), folder, "channel")
    for name, value in gain_figures(got).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.RunError, trim.SearchError, KeyError, ValueError) as error:
        print(f"channel: {error!r}", file=sys.stderr)
        sys.exit(1)
