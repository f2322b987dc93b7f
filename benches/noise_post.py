"""Noise figure of the channel from the noise bench's spectra and operating point.

Reads from $SIGNOFF_DIR the run log (name = value lines) and six spectra, and prints
the ratio of electronics to Johnson charge with the share of each source, in units
of the Johnson power. The bench's header gives the method.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lethe import noise  # noqa: E402

# copy I's front end. The input stage's devices by the net on their gate and their kind, the same
# on the schematic and on the extraction, where the devices are renumbered (dummies, with every
# terminal on one net, have none); the rest of the front end by instance path, first match wins
FRONT_STAGE = "xfi.xin"
STAGE_ROLES = {("sg13_hv_pmos", "gate_p"): "mp1", ("sg13_hv_nmos", "gate_n"): "mn1",
               ("sg13_hv_pmos", "row_enb"): "column_switch", ("sg13_hv_nmos", "row_en"): "load_switch",
               ("sg13_hv_nmos", "row_enb"): "park_switch"}
FRONT = [
    ("references", re.compile(r"(^|\.)xfi\.x(refs|bdac|odac)\.", re.I)),
    ("front_other", re.compile(r"(^|\.)xfi\.", re.I)),
]
PIXEL = re.compile(r"(^|\.)xrs[fi]\.", re.I)
# the column's unselected pixels (lumped): the select switches that they leak through, held off.
# Their noise reaches det as the column's does, every row, so it is counted
UNSELECTED = re.compile(r"(^|\.)xru[fi]\.", re.I)
# the S/H's devices (both sides' sample, clear and select switches, the buffer): the sample's own
# noise is its kT/C, counted from C_sh; on the bus, the buffer and the select switch through which it
# reads the held side
SAMPLE_HOLD = re.compile(r"(^|\.)xshi\.", re.I)
BUFFER = re.compile(r"(^|\.)xshi\.(xbuf|xr[np][ab])\.", re.I)
INTEGRATOR = re.compile(r"(^|\.)x(inti|biasi)\.|^rcmi$", re.I)
OTA_FOLLOWER = re.compile(r"(^|\.)x(ota|bias)f\.|^rcmf$", re.I)
PROBES = {"pmos": "xprp", "nmos": "xprn", "rppd": "xprr", "rhigh": "xprh"}
PROBE_C = 10e-12
PROBE_TOLERANCE = 0.2

SCALARS = ("t_window", "r_bolo", "t_bolo", "c_int", "c_int_loop", "c_sh", "c_sum", "c_top_offset",
           "gm_offset")


def read_scalars(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise noise.NoiseInputError(f"no run log: {error}") from None
    found = {}
    for name, value in re.findall(r"(?m)^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    missing = [name for name in SCALARS if name not in found]
    if missing:
        raise noise.NoiseInputError(f"the run log lacks {', '.join(missing)}")
    bad = [name for name in SCALARS if not math.isfinite(found[name]) or found[name] <= 0]
    if bad:
        raise noise.NoiseInputError(f"the run log gives {', '.join(bad)} as zero, negative or not a number")
    return found


def spectrum(folder, name):
    """(frequency, {device: (total, flicker)}) of one spectrum file, checked against ngspice's own total.

    A negative or missing density (a generator that the kit's model gets wrong) fails here."""
    columns = noise.read_wrdata(os.path.join(folder, name))
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise noise.NoiseInputError(f"{name} needs the columns frequency and onoise_spectrum")
    for column, values in columns.items():
        if column.startswith("onoise_") and not (np.all(np.isfinite(values)) and np.all(values >= 0)):
            raise noise.NoiseInputError(f"{name}: {column} holds a negative or undefined density")
    devices = noise.device_totals(columns)
    if not devices:
        raise noise.NoiseInputError(f"{name} names no generator")
    summed = sum(total ** 2 for total, _ in devices.values())
    worst = max(abs(a - b) / b for a, b in zip(summed, columns["onoise_spectrum"] ** 2) if b > 0)
    if worst > 0.01:
        raise noise.NoiseInputError(f"{name}: the generators add up to {worst:.1%} off the total spectrum")
    return columns["frequency"], devices


def white(total, flicker):
    return np.sqrt(np.clip(total ** 2 - flicker ** 2, 0, None))


def chosen(devices, pattern, name):
    found = {device: parts for device, parts in devices.items() if pattern.search(device)}
    if not found:
        raise noise.NoiseInputError(f"{name}: no generator matches {pattern.pattern}")
    return found


def stage_roles(folder):
    """{device: role} of the input stage's MOS devices, read from the netlist that the run simulated
    ($SIGNOFF_DIR/cells.spice: the schematic or the extraction of the leaf)."""
    try:
        text = open(os.path.join(folder, "cells.spice")).read()
    except OSError as error:
        raise noise.NoiseInputError(f"no netlist of the run: {error}") from None
    found = re.search(r"(?ims)^\.subckt\s+input_stage\s+[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise noise.NoiseInputError("the run's netlist has no input_stage")
    roles = {}
    for line in re.sub(r"\n\+", " ", found.group(1)).split("\n"):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX" or len(tokens) < 6 or not tokens[5].startswith("sg13_hv_"):
            continue
        name, nets, kind = tokens[0].lower(), [net.lower() for net in tokens[1:5]], tokens[5].lower()
        if len(set(nets)) == 1:
            continue
        role = STAGE_ROLES.get((kind, nets[1]))
        if role is None:
            raise noise.NoiseInputError(f"input_stage device {tokens[0]} ({kind}, gate on {nets[1]}) has no role")
        roles[name] = role
    missing = set(STAGE_ROLES.values()) - set(roles.values())
    if missing:
        raise noise.NoiseInputError(f"the run's input_stage lacks {', '.join(sorted(missing))}")
    return roles


def front_group(device, roles):
    if PIXEL.search(device):
        return "pixel_switch"
    if UNSELECTED.search(device):
        return "unselected_pixels"
    found = re.search(rf"(^|\.){re.escape(FRONT_STAGE)}\.([^.]+)\.", device, re.I)
    if found:
        return roles.get(found.group(2).lower(), "front_other")
    for name, pattern in FRONT:
        if pattern.search(device):
            return name
    return None


def probe_ratios(folder, kelvin):
    """Each probe's noise on its 10 pF over kT/C."""
    f, devices = spectrum(folder, "noise_probe.txt")
    ratios = {}
    for name, instance in PROBES.items():
        pattern = re.compile(rf"(^|\.){instance}\.", re.I)
        parts = chosen(devices, pattern, "noise_probe.txt")
        power = sum(noise.band_power(f, total) for total, _ in parts.values())
        ratios[name] = power * PROBE_C / (noise.BOLTZMANN * kelvin)
    return ratios


def budget(folder):
    """({share: charge variance in C^2}, Johnson charge variance, frame-correlated DAC charge,
    {printed apart: C^2}, {probe: ratio to kT/C})."""
    values = read_scalars(os.path.join(folder, "run.log"))
    window = values["t_window"]
    c_int = values["c_int"]
    kelvin = values["t_bolo"]
    kt = noise.BOLTZMANN * kelvin

    ratios = probe_ratios(folder, kelvin)
    roles = stage_roles(folder)
    off = [name for name, ratio in ratios.items() if abs(ratio - 1) > PROBE_TOLERANCE]
    if off:
        listed = ", ".join(f"{name} {ratios[name]:.3g}" for name in off)
        raise noise.NoiseInputError(f"noise probes off kT/C: {listed}")

    shares = dict.fromkeys(("mn1_degenerated", "mn1_above_corner", "mn1_flicker", "mp1", "column_switch",
                            "load_switch", "park_switch", "unselected_pixels", "references", "front_other"), 0.0)
    apart = {"pixel_switch": 0.0}

    # window: front-end generators on hold of the closed integrator, back to the current on C_int
    f, devices = spectrum(folder, "noise_int.txt")
    sample = 0.0
    for device, (total, flicker) in devices.items():
        group = front_group(device, roles)
        if group is None:
            if SAMPLE_HOLD.search(device):
                continue
            # the integrator at the sample: white part, flat below 1/T, where its rise is the
            # current driven through the front end's conductance (copy F's window); flicker is copy F's
            sample += noise.band_power(f, noise.held_below(f, white(total, flicker), 1 / window))
            continue
        # the rise above the flat low-frequency level is blue noise, which the window counts at
        # both ends; its end at rst's fall is in reset_frozen, so the window keeps half of it
        current = noise.current_on_capacitor(f, white(total, flicker), values["c_int_loop"])
        current_flicker = noise.current_on_capacitor(f, flicker, values["c_int_loop"])
        flat, excess = noise.flat_and_excess(f, current, 0.01 / window, 1 / window)
        charge_flat = noise.window_charge_sq(f, flat, window)
        charge_excess = noise.window_charge_sq(f, excess, window) / 2
        charge_flicker = noise.window_charge_sq(f, current_flicker, window)
        if group == "mn1":
            shares["mn1_degenerated"] += charge_flat
            shares["mn1_above_corner"] += charge_excess
            shares["mn1_flicker"] += charge_flicker
        else:
            (apart if group in apart else shares)[group] += charge_flat + charge_excess + charge_flicker
    shares["ota_sample"] = c_int ** 2 * sample

    # OTA flicker from copy F: once at the sample, and through C_front over the window with the
    # white part that passes the front end's conductance (its flat level)
    f, devices = spectrum(folder, "noise_hold.txt")
    parts = chosen(devices, OTA_FOLLOWER, "noise_hold.txt")
    flicker_sample = sum(noise.band_power(f, flicker) for _, flicker in parts.values() if flicker.any())
    f, devices = spectrum(folder, "noise_front.txt")
    parts = chosen(devices, OTA_FOLLOWER, "noise_front.txt")
    through = 0.0
    for total, flicker in parts.values():
        flat, _ = noise.flat_and_excess(f, white(total, flicker), 0.01 / window, 1 / window)
        through += noise.window_charge_sq(f, flicker, window) + noise.window_charge_sq(f, flat, window)
    shares["ota_flicker"] = c_int ** 2 * flicker_sample + through

    # reset instant: white part of the charge frozen on sum, in volts on 1 pF
    f, devices = spectrum(folder, "noise_rst.txt")
    frozen = sum(noise.band_power(f, white(total, flicker)) for device, (total, flicker) in devices.items()
                 if not PIXEL.search(device))
    shares["reset_frozen"] = frozen * 1e-24
    # its part from the PSP model's induced gate noise, printed beside it (still counted): on MN1 and
    # MP1 it rises as f^2 far past their f_T of about 1 MHz
    columns = noise.read_wrdata(os.path.join(folder, "noise_rst.txt"))
    induced = sum(noise.band_power(f, column_values) for name, column_values in columns.items()
                  if name.lower().endswith("_igig") and not PIXEL.search(name))
    apart["reset_frozen_induced_gate_part"] = induced * 1e-24

    shares["ktc_sample"] = kt / values["c_sh"] * c_int ** 2

    f, devices = spectrum(folder, "noise_bus.txt")
    parts = chosen(devices, BUFFER, "noise_bus.txt")
    shares["buffer"] = c_int ** 2 * noise.band_power(f, sum(total ** 2 for total, _ in parts.values()) ** 0.5)

    johnson = noise.johnson_charge_sq(values["r_bolo"], kelvin, window)
    # printed beside the row: the offset DAC's top-plate kT/C, one draw a frame
    frame = math.sqrt(kt / values["c_top_offset"]) * values["gm_offset"] * window
    return shares, johnson, frame, apart, ratios


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        shares, johnson, frame, apart, ratios = budget(folder)
    except noise.NoiseInputError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    total = sum(shares.values())
    print(f"ratio = {math.sqrt(total / johnson):.5g}")
    for name, value in shares.items():
        print(f"share_{name} = {value / johnson:.4g}")
    # the pixel's own select switch is not the channel's electronics
    print(f"share_pixel_switch_not_counted = {apart['pixel_switch'] / johnson:.4g}")
    print(f"share_reset_frozen_induced_gate_part = {apart['reset_frozen_induced_gate_part'] / johnson:.4g}")
    for name, ratio in ratios.items():
        print(f"probe_{name}_ktc = {ratio:.4g}")
    print(f"q_johnson_fc = {math.sqrt(johnson) * 1e15:.4g}")
    print(f"q_electronics_fc = {math.sqrt(total) * 1e15:.4g}")
    print(f"dac_frame_fc = {frame * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
