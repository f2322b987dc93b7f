"""Whole channel with its sequencer as transistors: gain of two pixels 100 mK apart, and power.

The codes for the nominal pixel are searched first on the analog part alone
(bias for 1.000 V across the pixel, offset for int back at mid-scale). The
whole channel then runs blanking and two rows: pixel A, then pixel B 100 mK
warmer, each at its frame-periodic thermal state. The bus is read at the end
of each read slot.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lethe import bench, timing, trim  # noqa: E402

NOMINAL = 100e3
STEP_K = 0.1
C_INT = 2e-12           # nominal C_int, the figure's reference
FIRST_EDGE = 0.45e-6    # clock edge that starts the blanking row
SLOT = 95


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


def channel_deck(header, netlist, bias, offset, celsius, rows=2):
    row = timing.ROW * timing.PERIOD
    start_a, start_b = FIRST_EDGE + row, FIRST_EDGE + 2 * row
    stop = (start_b if rows == 2 else start_a) + row + 50e-9
    bias_word = timing.code_word(*trim.split(bias), 0, 0)
    offset_word = timing.code_word(0, 0, *trim.split(offset)) >> 14
    slot = " ".join(f"slot_{bit}" for bit in range(7))
    codes = " ".join(f"bias_code_{bit}" for bit in range(14)) + " " + " ".join(f"offset_code_{bit}" for bit in range(14))
    lines = ["* whole channel", bench.includes(header, netlist),
             f'.include "{bench.ROOT}/cells/channel.spice"',
             f'.include "{bench.ROOT}/build/sequencer/sequencer.spice"',
             f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
             "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}", "Vcmx vcmx 0 {vdd/2}", "Rcm vcmx vcm 1k",
             f"Xdut vdda vddd 0 clk rst_n fsync lsync {slot} {codes} vcm column det bus row_en row_enb channel",
             "Cbus bus 0 5p", *bench.COLUMN,
             "Vclk clk_s 0 pulse(0 {vddd} 49.5n 1n 1n 49n 100n)", "Rclk clk_s clk 100",
             "* ngspice needs these to pass the standard cells' clock edges (lethe/bench.py)",
             *bench.LOGIC_OPTIONS]
    lines += logic_source("rst_n", [(0.32e-6, 1)])
    lines += logic_source("fsync", [(FIRST_EDGE - 50e-9, 1), (FIRST_EDGE + 50e-9, 0)])
    lines += logic_source("lsync", sorted([(start - 50e-9, 1) for start in (FIRST_EDGE, start_a, start_b)]
                                          + [(start + 50e-9, 0) for start in (FIRST_EDGE, start_a, start_b)]))
    for bit in range(7):
        lines += logic_source(f"slot_{bit}", [(0, SLOT >> bit & 1)])
    for bit in range(14):
        lines += logic_source(f"bias_code_{bit}", [(0, bias_word >> bit & 1)])
        lines += logic_source(f"offset_code_{bit}", [(0, offset_word >> bit & 1)])

    # pixels A and B on the column, each behind its row select and the channel's row_en
    for name, start, dt in (("a", start_a, 0.0), ("b", start_b, STEP_K)):
        select = (f"0 {{vdd}} {start - 20e-9:.9g} {{vdd}} {start - 19e-9:.9g} 0 "
                  f"{start + row - 20e-9:.9g} 0 {start + row - 19e-9:.9g} {{vdd}}")
        lines += bench.pixel_lines(name, select, *bench.pixel(NOMINAL, celsius, dt))
    period = timing.PERIOD
    lines.append(".save v(bus) i(vsa) i(vsb) i(vdda) i(vddd) v(xdut.xcore.int) v(xdut.xcore.sum) v(det)")
    for name, start in (("a", start_a), ("b", start_b))[:rows]:
        lines += [f".meas tran q{name} integ i(vs{name}) from={start + 10 * period:.9g} to={start + 93 * period:.9g}",
                  f".meas tran bus_{name} find v(bus) at={start + 98 * period - 2e-9:.9g}"]
    # power over the last row: buffer off in cycles 1..94, on in its slot 95..97
    last = start_b if rows == 2 else start_a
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
    outputs = [f"code_{bit}" for bit in range(28)] + ["dac_load", "row_en", "rst", "smp", "buf_en", "dac_rst"]
    lines = ["* sequencer alone", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{bench.ROOT}/build/sequencer/sequencer.spice"',
             f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
             "Vddd vddd 0 {vddd}",
             f"Xseq clk rst_n fsync lsync {slot} {codes} {' '.join(outputs)} vddd 0 sequencer",
             "Vclk clk_s 0 pulse(0 {vddd} 49.5n 1n 1n 49n 100n)", "Rclk clk_s clk 100",
             "* ngspice needs these to pass the standard cells' clock edges (lethe/bench.py)",
             *bench.LOGIC_OPTIONS, ".options reltol=1e-3"]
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


def power(one, header, netlist, folder, celsius, vdd, vddd):
    """Power over a row: the analog part with bench strobes (through its own level shifters) and the
    sequencer alone at transistor level, added; each from its own transient."""
    bias, _, _ = bench.find_bias(one, celsius, tolerance=0.02)
    offset, _, _ = bench.find_offset(one, celsius, bias, NOMINAL, tolerance=0.3)
    rows = [("blank", 0), ("pixel", timing.code_word(*trim.split(bias), *trim.split(offset)))]
    row = timing.starts(rows, timing.ROW)[1] * timing.PERIOD
    period = timing.PERIOD
    measures = [f".meas tran ia_off avg i(vdda) from={row + 1 * period:.9g} to={row + 95 * period:.9g}",
                f".meas tran id_off avg i(vddd) from={row + 1 * period:.9g} to={row + 95 * period:.9g}",
                f".meas tran ia_on avg i(vdda) from={row + 95 * period:.9g} to={row + 98 * period:.9g}",
                f".meas tran id_on avg i(vddd) from={row + 95 * period:.9g} to={row + 98 * period:.9g}"]
    analog = bench.run(bench.core_deck(header, netlist, rows, {1: bench.pixel(NOMINAL, celsius)}, measures,
                                       timing.ROW, title="power, analog part"), folder, "power_analog")
    logic = bench.run(sequencer_deck(header, netlist, bias, offset), folder, "power_sequencer")
    # supply sources deliver -i
    analog_off = -analog["ia_off"] * vdd - analog["id_off"] * vddd
    analog_on = -analog["ia_on"] * vdd - analog["id_on"] * vddd
    print(f"bias_code = {bias}")
    print(f"offset_code = {offset}")
    print(f"analog_off_mw = {analog_off * 1e3:.5g}")
    print(f"sequencer_off_mw = {-logic['iseq_off'] * vddd * 1e3:.5g}")
    print(f"off_mw = {(analog_off - logic['iseq_off'] * vddd) * 1e3:.5g}")
    print(f"on_mw = {(analog_on - logic['iseq_on'] * vddd) * 1e3:.5g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", choices=("gain", "power"), default="gain")
    figures = parser.parse_args().figures
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, celsius = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_TEMP"])
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    count = [0]

    def one(rows, pixels, measures):
        count[0] += 1
        return bench.run(bench.core_deck(header, netlist, rows, pixels, measures, title="code search",
                                         options=bench.LOGIC_OPTIONS), folder, f"search{count[0]:02d}")

    if figures == "power":
        power(one, header, netlist, folder, celsius, vdd, vddd)
        return 0

    # the gain needs int well inside its swing, not exactly at mid-scale
    bias, bias_miss, _ = bench.find_bias(one, celsius, tolerance=0.003)
    offset, offset_miss, _ = bench.find_offset(one, celsius, bias, NOMINAL, tolerance=0.05)
    print(f"bias_code = {bias}")
    print(f"offset_code = {offset}")
    print(f"search_residual_mv = {offset_miss * 1e3:.4g}")

    got = bench.run(channel_deck(header, netlist, bias, offset, celsius), folder, "channel")
    step = got["bus_b"] - got["bus_a"]
    expected = (got["qb"] - got["qa"]) / C_INT
    print(f"bus_a = {got['bus_a']:.6g}")
    print(f"bus_b = {got['bus_b']:.6g}")
    print(f"bus_step_mv = {step * 1e3:.5g}")
    print(f"expected_step_mv = {-expected * 1e3:.5g}")
    print(f"gain_ratio = {-step / expected:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.RunError, trim.SearchError, KeyError) as error:
        print(f"channel: {error!r}", file=sys.stderr)
        sys.exit(1)
