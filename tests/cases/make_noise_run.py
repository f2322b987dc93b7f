"""Writes the hand-made noise bench run in noise_run/ (spectra with closed-form answers)."""

import math
import os

import numpy as np

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "noise_run")
K = 1.380649e-23
KELVIN = 298.15
T = 8.3e-6
C_INT = 2e-12
C_LOOP = 2e-12
QJ2 = 4 * K * KELVIN / 100e3 * T / 2
F = np.logspace(0, 9, 91)
F_CORNER = 1e6

# front end, as currents on C_int
S_MN1 = 0.5 * QJ2 / T              # flat, share 0.25
S_MN1_ABOVE = 100 * S_MN1          # rises as f^2 up to F_CORNER, flat above
K_MN1 = 1e-22                      # flicker, A^2
S_MP1 = 0.2 * QJ2 / T              # share 0.10
S_COLUMN = 0.02 * QJ2 / T          # share 0.01
S_PIXEL = 2.0 * QJ2 / T            # share 1.0, apart
# the integrator at the sample, on hold
E_OTA = 5e-9
F_RISE = 10e3                      # below it, the current through the front end's conductance
K_OTA_HOLD = 1e-10                 # flicker on hold, V^2: copy F's, not counted here
# copy F
K_OTA_FRONT = 1e-23                # flicker current, A^2
W_OTA_FRONT = 1e-15                # white current through the front end's conductance
K_OTA_FOLLOWER = 1e-12             # flicker on the follower, V^2
E_OTA_FOLLOWER = 15e-9             # white on the follower: counted on copy I, not here
# reset instant, volts on 1 pF
E_RESET_SWITCH = 10e-9
E_RESET_MN1 = 1e-9
K_RESET_MN1 = 1e-12
# bus
E_BUFFER = 5e-9
E_SELECT = 1e-9                    # the select switch through which the buffer reads a held side
E_PROBE = math.sqrt(K * KELVIN / 10e-12 / (F[-1] - F[0]))


def mn1_above(f):
    return S_MN1_ABOVE * np.minimum(f / F_CORNER, 1.0) ** 2


def on_hold(current_sq, f=F):
    return np.sqrt(current_sq) / (2 * np.pi * f * C_LOOP)


def write(name, devices):
    """devices: {name: (total, flicker or None)} as amplitude densities."""
    names = ["frequency", "frequency", "onoise_spectrum"]
    columns = [F, F, np.sqrt(sum(total ** 2 for total, _ in devices.values()))]
    for device, (total, flicker) in devices.items():
        names.append("onoise_" + device)
        columns.append(total)
        if flicker is not None:
            names.append("onoise_" + device + "_flicker")
            columns.append(flicker)
    with open(os.path.join(HERE, name), "w") as out:
        out.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            out.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


# the input stage as the run's netlist gives it, renumbered as an extraction is, with a dummy
NETLIST = """* written by tests/cases/make_noise_run.py: input_stage, hand-made in the form of an extraction
.subckt input_stage column det gate_p sum row_en row_enb gate_n src vdda vss
X0 vss vss vss vss sg13_hv_nmos w=80u l=8u
X1 sum gate_p det vdda sg13_hv_pmos w=80u l=4u
X2 drain gate_n src vss sg13_hv_nmos w=80u l=8u
X3 column row_enb det vdda sg13_hv_pmos w=10u l=0.45u
X4 sum row_en drain vss sg13_hv_nmos w=10u l=0.45u
X5 vdda row_enb drain vss sg13_hv_nmos w=10u l=0.45u
C0 sum vss 1f
.ends
"""


def main():
    os.makedirs(HERE, exist_ok=True)
    with open(os.path.join(HERE, "cells.spice"), "w") as out:
        out.write(NETLIST)
    with open(os.path.join(HERE, "run.log"), "w") as out:
        out.write("Circuit: noise bench (hand-made case for the post script)\n")
        for name, value in (("t_window", T), ("r_bolo", 100000), ("t_bolo", KELVIN), ("c_int", C_INT),
                            ("c_int_loop", C_LOOP), ("c_sh", 1e-11), ("c_sum", 3e-12),
                            ("c_top_offset", 4e-11), ("gm_offset", 2.7e-05)):
            out.write(f"{name} = {value:g}\n")

    mn1_white = S_MN1 + mn1_above(F)
    mn1_flicker = K_MN1 / F
    ota_white = E_OTA ** 2 * (1 + (F_RISE / F) ** 2)
    write("noise_int.txt", {
        "n.xfi.xin.x2.nsg13_hv_nmos": (on_hold(mn1_white + mn1_flicker), on_hold(mn1_flicker)),
        "n.xfi.xin.x1.nsg13_hv_pmos": (on_hold(np.full_like(F, S_MP1)), None),
        "n.xfi.xin.x3.nsg13_hv_pmos": (on_hold(np.full_like(F, S_COLUMN)), None),
        "n.xrsi.nsg13_hv_pmos": (on_hold(np.full_like(F, S_PIXEL)), None),
        "n.xinti.xst.xm1.nsg13_hv_pmos": (np.sqrt(ota_white + K_OTA_HOLD / F), np.sqrt(K_OTA_HOLD / F)),
        "n.xshi.xsna.nsg13_hv_nmos": (np.full_like(F, 1e-6), None),
        "n.xshi.xrna.nsg13_hv_nmos": (np.full_like(F, 1e-6), None),
        "n.xshi.xca1.nsg13_hv_nmos": (np.full_like(F, 1e-6), None),
        "n.xshi.xbuf.xm1.nsg13_hv_nmos": (np.full_like(F, 1e-6), None),
    })
    write("noise_front.txt", {
        "n.xotaf.xm1.nsg13_hv_pmos": (np.sqrt(W_OTA_FRONT ** 2 + K_OTA_FRONT / F), np.sqrt(K_OTA_FRONT / F)),
        "n.xf.xin.x2.nsg13_hv_nmos": (np.full_like(F, 1e-12), None),
    })
    write("noise_hold.txt", {
        "n.xotaf.xm1.nsg13_hv_pmos": (np.sqrt(E_OTA_FOLLOWER ** 2 + K_OTA_FOLLOWER / F),
                                      np.sqrt(K_OTA_FOLLOWER / F)),
        "n.xf.xin.x2.nsg13_hv_nmos": (np.full_like(F, 1e-6), None),
    })
    write("noise_rst.txt", {
        "n.xinti.xst.xrn1.nsg13_hv_nmos": (np.full_like(F, E_RESET_SWITCH), None),
        "n.xfi.xin.x2.nsg13_hv_nmos": (np.sqrt(E_RESET_MN1 ** 2 + K_RESET_MN1 / F), np.sqrt(K_RESET_MN1 / F)),
        "n.xrsi.nsg13_hv_pmos": (np.full_like(F, 1e-6), None),
    })
    write("noise_bus.txt", {
        "n.xshi.xbuf.xm1.nsg13_hv_nmos": (np.full_like(F, E_BUFFER), None),
        "n.xshi.xrpa.nsg13_hv_pmos": (np.full_like(F, E_SELECT), None),
        "n.xshi.xcb1.nsg13_hv_nmos": (np.full_like(F, 1e-6), None),
        "n.xinti.xst.xm1.nsg13_hv_pmos": (np.full_like(F, 1e-6), None),
    })
    write("noise_probe.txt", {
        "n.xprp.nsg13_hv_pmos": (np.full_like(F, E_PROBE), None),
        "n.xprn.nsg13_hv_nmos": (np.full_like(F, E_PROBE), None),
        "n.xprr.nr1": (np.full_like(F, E_PROBE), None),
        "n.xprh.nr1": (np.full_like(F, E_PROBE), None),
    })


if __name__ == "__main__":
    main()
