"""Noise figure of the channel from the noise bench's spectra and operating point.

Reads from $SIGNOFF_DIR the run log (name = value lines) and four spectra: the
current that the OTA, as a follower, feeds into the summing node
(noise_front.txt), the OTA's noise on that node (noise_hold.txt) and on sum in
reset (noise_rst.txt), and the buffer's noise on the bus (noise_bus.txt).
Prints the ratio of electronics to Johnson charge with the share of each
source, in units of the Johnson power.
"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lethe import noise  # noqa: E402

# generators of copy F by instance path, first match wins
FRONT_GROUPS = [
    ("ota", re.compile(r"(^|\.)x(ota|bias)f\.", re.I)),
    ("mn1", re.compile(r"(^|\.)xf\.xload\.xm1\.", re.I)),
    ("load_switch", re.compile(r"(^|\.)xf\.xload\.", re.I)),
    ("mp1", re.compile(r"(^|\.)xf\.xinput\.", re.I)),
    ("references", re.compile(r"(^|\.)xf\.x(refs|bdac|odac)\.|^rcmf$", re.I)),
]
PIXEL = re.compile(r"(^|\.)xrs[fi]\.", re.I)
OTA_FOLLOWER = re.compile(r"(^|\.)x(ota|bias)f\.", re.I)
ANY = re.compile(r".")
BUFFER = re.compile(r"(^|\.)xshi\.xbuf\.", re.I)

SCALARS = ("t_window", "r_bolo", "t_bolo", "c_int", "c_sh", "c_sum", "c_top_offset", "gm_offset")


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
    """(frequency, {device: (total, flicker)}) of one spectrum file, checked against ngspice's own total."""
    columns = noise.read_wrdata(os.path.join(folder, name))
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise noise.NoiseInputError(f"{name} needs the columns frequency and onoise_spectrum")
    devices = noise.device_totals(columns)
    if not devices:
        raise noise.NoiseInputError(f"{name} names no generator")
    summed = sum(total ** 2 for total, _ in devices.values())
    worst = max(abs(a - b) / b for a, b in zip(summed, columns["onoise_spectrum"] ** 2) if b > 0)
    if worst > 0.01:
        raise noise.NoiseInputError(f"{name}: the generators add up to {worst:.1%} off the total spectrum")
    return columns["frequency"], devices


def voltage_sq(folder, name, pattern, exclude=None):
    """Variance on a node from the generators whose path matches (and not exclude), taken once over the sweep."""
    f, devices = spectrum(folder, name)
    chosen = [total for device, (total, _) in devices.items()
              if pattern.search(device) and not (exclude and exclude.search(device))]
    if not chosen:
        raise noise.NoiseInputError(f"{name}: no generator matches {pattern.pattern}")
    return noise.band_power(f, sum(total ** 2 for total in chosen) ** 0.5)


def group_of(device):
    if PIXEL.search(device):
        return "pixel_switch"
    for name, pattern in FRONT_GROUPS:
        if pattern.search(device):
            return name
    return "other"


def budget(folder):
    """({share: charge variance in C^2}, Johnson charge variance, frame-correlated DAC charge)."""
    values = read_scalars(os.path.join(folder, "run.log"))
    window = values["t_window"]
    f, devices = spectrum(folder, "noise_front.txt")

    shares = dict.fromkeys(("mn1_thermal", "mn1_flicker", "mp1", "load_switch", "references", "other", "ota"), 0.0)
    apart = {"pixel_switch": 0.0}
    for device, (total, flicker) in devices.items():
        group = group_of(device)
        if group == "mn1":
            thermal = (total ** 2 - flicker ** 2).clip(min=0) ** 0.5
            shares["mn1_thermal"] += noise.window_charge_sq(f, thermal, window)
            shares["mn1_flicker"] += noise.window_charge_sq(f, flicker, window)
        else:
            (apart if group in apart else shares)[group] += noise.window_charge_sq(f, total, window)

    # single samples: the OTA's noise at the sample; everything on sum frozen when rst opens (OTA,
    # reset switch, front end, VCM); the two kT/C; the buffer in its slot
    kt = noise.BOLTZMANN * values["t_bolo"]
    shares["ota"] += values["c_int"] ** 2 * voltage_sq(folder, "noise_hold.txt", OTA_FOLLOWER)
    shares["reset_frozen"] = values["c_sum"] ** 2 * voltage_sq(folder, "noise_rst.txt", ANY, PIXEL)
    shares["ktc"] = kt * values["c_int"] + kt / values["c_sh"] * values["c_int"] ** 2
    shares["buffer"] = values["c_int"] ** 2 * voltage_sq(folder, "noise_bus.txt", BUFFER)
    johnson = noise.johnson_charge_sq(values["r_bolo"], values["t_bolo"], window)

    # printed beside the row: the offset DAC's top-plate kT/C, one draw a frame
    frame = math.sqrt(kt / values["c_top_offset"]) * values["gm_offset"] * window
    return shares, johnson, frame, apart


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        shares, johnson, frame, apart = budget(folder)
    except noise.NoiseInputError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    total = sum(shares.values())
    print(f"ratio = {math.sqrt(total / johnson):.5g}")
    for name, value in shares.items():
        print(f"share_{name} = {value / johnson:.4g}")
    # the pixel's own row switch is not the channel's electronics
    for name, value in apart.items():
        print(f"share_{name}_not_counted = {value / johnson:.4g}")
    print(f"q_johnson_fc = {math.sqrt(johnson) * 1e15:.4g}")
    print(f"q_electronics_fc = {math.sqrt(total) * 1e15:.4g}")
    print(f"dac_frame_fc = {frame * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
