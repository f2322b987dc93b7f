"""Model bench: the channel's model from block runs at the corner, against the whole channel on a 10 mK step.

Block runs, in $SIGNOFF_DIR: the noise bench's three decks (C_int, the gate pins, gm of the
offset load, the electronics and Johnson charge), the front deck (the common gate's series
resistance at those pins) and, once the codes are searched, the DAC deck (both LSBs at their
gates). The whole channel with its co-simulated sequencer then runs blanking and three pixel rows,
the second 10 mK warmer than the other two. The pixel's step is the second row against the mean
of the first and the third, which removes a drift of the channel that is straight over the three
rows; the first minus the third (a row after blanking against one after a row) is printed as the
row offset, in int and in the detector's charge.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

from lethe import bench, model, noise, trim  # noqa: E402
import channel  # noqa: E402
import noise as noise_bench  # noqa: E402
import noise_post  # noqa: E402

STEP_K = 0.01
STEPS = (0.0, STEP_K, 0.0)
OPTICS = {"pitch": 17e-6, "f_number": 1.8, "absorption": 0.8,
          # optics transmission 90 %, as taken for the published column ("Low Cost 160 x 128
          # uncooled infrared sensor array", section 2); the absorption is over the whole pitch
          "transmission": 0.9}
BAND = (8e-6, 14e-6)
SCENE_K = 300.0
PUBLISHED_NEDT_MK = 72.0


def block_runs(header, netlist, folder):
    """Figures of the noise decks and the front deck, and the noise charges (C) from the noise
    bench's accounting."""
    front = noise_bench.run_decks(header, netlist, folder)
    shares, johnson, _, _, _ = noise_post.budget(folder)
    pins = model.parameters(front, ("pin_p", "pin_n"))
    series = bench.run(noise_bench.deck("model_front", header, netlist, pins), folder, "model_front")
    figures = model.parameters(front, ("c_int", "c_sum", "gm_offset", "r_bolo", "t_bolo", "i_det"))
    figures |= {"r_in": series.get("r_in"), "r_bolo_front": series.get("r_bolo")}
    figures |= {"q_electronics": math.sqrt(sum(shares.values())), "q_johnson": math.sqrt(johnson)}
    return figures


def dac_steps(header, netlist, folder, bias, offset):
    """Both LSBs at their gates, each DAC at the row's MSB code."""
    codes = {"bias_msb": trim.split(bias)[0], "offset_msb": trim.split(offset)[0]}
    got = bench.run(noise_bench.deck("model_dac", header, netlist, codes), folder, "model_dac")
    return model.parameters(got, ("bias_lsb_uv", "offset_lsb_uv"))


def searched_codes(header, netlist, folder, celsius):
    """Bias and offset codes of the nominal pixel, searched as the channel bench does."""
    count = [0]

    def one(rows, pixels, measures):
        count[0] += 1
        return bench.run(bench.core_deck(header, netlist, rows, pixels, measures, title="code search",
                                         stop=channel.search_stop(measures)), folder, f"search{count[0]:02d}")

    bias, _, _ = bench.find_bias(one, celsius, offset=channel.offset_start(celsius)[0], tolerance=0.003,
                                 settle_first=True)
    offset, _, _ = bench.find_offset(one, celsius, bias, channel.NOMINAL, first=channel.offset_start(celsius),
                                     tolerance=0.05, settle_first=True)
    return bias, offset


def row_steps(got):
    """int's step over the window in each row, (end - reset), by pixel name."""
    names = channel.PIXELS[:len(STEPS)]
    return {name: got[f"int_{name}_end"] - got[f"int_{name}_reset"] for name in names}


def pixel_step(rows):
    """The warm pixel's row against the mean of the nominal rows before and after it: the detector's
    charge drifts from row to row (3.2 fC from A to C at tt, 2026-12-20), and a drift that is
    straight over the three rows cancels."""
    return rows["b"] - (rows["a"] + rows["c"]) / 2


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, celsius = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_TEMP"])
    substrate = celsius + 273.15

    # the block runs, the DAC deck and the whole channel share nothing but the codes, so each runs on
    # its own ngspice at once: the whole channel, the longest, starts as soon as the codes are found
    with ThreadPoolExecutor(max_workers=2) as pool:
        blocks_run = pool.submit(block_runs, header, netlist, folder)
        bias, offset = searched_codes(header, netlist, folder, celsius)
        dac_run = pool.submit(dac_steps, header, netlist, folder, bias, offset)
        # transistors: blanking, A, B 10 mK warmer, C
        got = bench.run(channel.channel_deck(header, netlist, bias, offset, celsius, folder, rows=len(STEPS),
                                             steps=STEPS, read_int=True), folder, "model_channel")
        blocks, lsb = blocks_run.result(), dac_run.result()
    values = model.parameters(blocks, list(blocks))
    steps = row_steps(got)
    transistor_step = pixel_step(steps)
    transistor_charge = pixel_step({name: got[f"q{name}"] for name in steps})

    # model: the pixel's charge step through the common gate, on C_int
    charge = model.pixel_step_charge(channel.NOMINAL, substrate, STEP_K, 1.0, values["r_in"], bench.BIAS_TIME)
    predicted = model.integrator_step(charge, values["c_int"])
    linear = model.current_per_kelvin(channel.NOMINAL, substrate, 1.0, values["r_in"]) * STEP_K * model.WINDOW

    # NEdT by the NEP relation, at the corner's bolometer
    # the noise bench leaves every bolometer out (the specification's noise row); the load's three,
    # R_b/3 at the substrate's temperature, are counted here, as they reach C_int through MN1
    kelvin = values["t_bolo"]
    load_ohm = model.resistance(channel.NOMINAL, substrate) / 3
    q_load = math.sqrt(model.load_johnson_charge_sq(load_ohm, substrate, values["gm_offset"]))
    charge_rms = model.noise_charge(values["q_electronics"], values["q_johnson"], q_load)
    volts = model.referred_volts(charge_rms, model.WINDOW, values["r_bolo"], values["r_in"])
    power = model.nep(volts, 1.0, model.tcr(kelvin))
    exitance = model.band_exitance_per_kelvin(*BAND, SCENE_K)
    optics = model.optics_factor(**OPTICS)
    nedt_k = model.nedt(power, exitance, optics)

    printed = {
        "bias_code": bias, "offset_code": offset,
        "c_int_pf": values["c_int"] * 1e12, "c_sum_pf": values["c_sum"] * 1e12,
        "r_bolo_kohm": values["r_bolo"] * 1e-3, "r_in_kohm": values["r_in"] * 1e-3,
        "tcr_pct_per_k": model.tcr(kelvin) * 100, "i_det_ua": values["i_det"] * 1e6,
        "gm_offset_ua_per_v": values["gm_offset"] * 1e6,
        "bias_lsb_uv": lsb["bias_lsb_uv"], "offset_lsb_uv": lsb["offset_lsb_uv"],
        "offset_lsb_int_mv": model.offset_lsb_step(lsb["offset_lsb_uv"] * 1e-6, values["gm_offset"],
                                                   values["c_int"]) * 1e3,
        "model_charge_fc": charge * 1e15, "model_charge_linear_fc": linear * 1e15,
        "transistor_charge_fc": transistor_charge * 1e15,
        "model_step_mv": predicted * 1e3, "transistor_step_mv": transistor_step * 1e3,
        "row_a_step_mv": steps["a"] * 1e3, "row_b_step_mv": steps["b"] * 1e3, "row_c_step_mv": steps["c"] * 1e3,
        "row_offset_mv": (steps["a"] - steps["c"]) * 1e3,
        "pixel_charge_drift_fc": (got["qa"] - got["qc"]) * 1e15,
        "transistor_step_after_row_mv": (steps["b"] - steps["c"]) * 1e3,
        "charge_agree_pct": model.agreement_pct(charge, transistor_charge),
        "agree_pct": model.agreement_pct(predicted, transistor_step),
        "q_electronics_fc": values["q_electronics"] * 1e15, "q_johnson_fc": values["q_johnson"] * 1e15,
        "q_load_johnson_fc": q_load * 1e15, "q_total_fc": charge_rms * 1e15,
        "v_rms_uv": volts * 1e6, "nep_pw": power * 1e12,
        "dm_dt_w_per_m2k": exitance, "f_op_um2": optics * 1e12,
        "nedt_mk": nedt_k * 1e3, "published_nedt_mk": PUBLISHED_NEDT_MK,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.RunError, trim.SearchError, model.ModelInputError, noise.NoiseInputError, KeyError, ValueError,
            OSError) as error:
        print(f"model: {error!r}", file=sys.stderr)
        sys.exit(1)
