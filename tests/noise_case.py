"""A small noise run with known figures, as the noise bench leaves it."""

import numpy as np

Q = 1.602176634e-19
CH = 0.5e-12
FLOAT_TIME = 100e-9
LEAK_CURRENT = 100e-12

# sources in V rms; every name but the leakage ones counts over the band
SOURCES = {
    "n.xdut.xota.xm1a.nsg13_lv_pmos_idid": 100e-6,
    "n.xdut.xota.xm1a.nsg13_lv_pmos_igs": 30e-6,
    "n.xdut.xota.xm1a.nsg13_lv_pmos_igd": 40e-6,
    "n.xdut.xota.xm7.nsg13_lv_pmos_idid": 120e-6,
    "n.xdut.xota.xmz1.nsg13_lv_nmos_idid": 50e-6,
    "n.xdut.xota.xs1.xmn.nsg13_lv_nmos_idid": 8e-6,
    "n.xdut.xmtp.nsg13_lv_nmos_ibd": 1e-6,
    "n.xdut.xsfp.xmn.nsg13_lv_nmos_idid": 20e-6,
    "n.xdut.xbias.xmb0.nsg13_lv_nmos_idid": 10e-6,
    "r.xload.xc1.r1_thermal": 5e-6,
    "rfdm_thermal": 1e-6,
}
FLICKER = ("n.xdut.xota.xm1a.nsg13_lv_pmos_flicker", 3e-6, 4e-6)
LEAKAGE = ["n.xdut.xota.xm1a.nsg13_lv_pmos_igs", "n.xdut.xota.xm1a.nsg13_lv_pmos_igd", "n.xdut.xmtp.nsg13_lv_nmos_ibd"]

CELLS = """* The cells of bench noise
.subckt tgate A B G GB VDD VSS wn=1u wp=2u
XMN B G A VSS sg13_lv_nmos w={wn} l=0.13u
XMP B GB A VDD sg13_lv_pmos w={wp}
+ l=0.13u
.ends tgate
.subckt tgate A B G GB VDD VSS
XMN B A A VSS sg13_lv_nmos w=1u l=0.13u
.ends tgate
.subckt ota VDD VSS INP INN OUTP OUTN BP VB1 VCM1 VB2 VRZ VCM PHI1 PHI1B PHI2 PHI2B
XM1A x1 INP tail tail sg13_lv_pmos w=12u l=0.3u ng=2
XM7 OUTP ctrl2 VDD VDD sg13_lv_pmos w=45u l=0.35u ng=10
XMZ1 x1 VRZ zp VSS sg13_lv_nmos w=10u l=0.5u ng=2
XCCP zp OUTP cap_cmim w=32.66u l=32.66u
XS1 x1 x2 PHI2B PHI2 VDD VSS tgate wn=4u wp=4u
.ends ota
"""


def expected_leak():
    return np.sqrt(Q * LEAK_CURRENT * FLOAT_TIME) / CH


def leakage_density(frequency):
    return np.sqrt(2 * Q * LEAK_CURRENT) / (2 * np.pi * frequency * CH)


def write_noise_run(directory, sources=SOURCES, cells=CELLS, leakage_scale=1.0, log_extra=""):
    """Write run.log, noise_split.txt, noise_leakage.dat and cells.spice."""
    squares = dict((name, value**2) for name, value in sources.items())
    flicker_name, *flicker = FLICKER
    squares[flicker_name] = sum(value**2 for value in flicker)
    total = np.sqrt(sum(squares.values()))

    # device totals, which are not in volts and must be left out
    lines = [f"onoise_total = {total:.10e}", "inoise_total = 8.5e+05"]
    for name in sorted(squares):
        device = name.rsplit("_", 1)[0]
        lines.append(f"onoise_total_{device} = 1.0e-01")
    for name, value in sources.items():
        lines.append(f"onoise_total_{name} = {value:.10e}")
    for value in flicker:
        lines.append(f"onoise_total_{flicker_name} = {value:.10e}")
    (directory / "noise_split.txt").write_text("\n".join(lines) + "\n")

    # The leakage density is shared out over the leakage sources by their band
    # shares, and every other source gets a white density.
    frequency = np.array([1e4, 1e5])
    share = np.array([sources[name] ** 2 for name in LEAKAGE])
    share = share / share.sum()
    columns = {"frequency": frequency, "inoise_spectrum": np.ones(2), "onoise_spectrum": np.ones(2)}
    for name in sources:
        if name in LEAKAGE:
            columns[f"onoise_{name}"] = leakage_scale * leakage_density(frequency) * np.sqrt(share[LEAKAGE.index(name)])
        else:
            columns[f"onoise_{name}"] = np.full(2, 1e-9)
    columns[f"onoise_{flicker_name}"] = np.full(2, 1e-9)
    with open(directory / "noise_leakage.dat", "w") as stream:
        # the frequency vector follows the scale, as in `wrdata FILE all`
        stream.write(" frequency " + " ".join(columns) + "\n")
        for row in range(2):
            stream.write(f" {frequency[row]:.10e} " + " ".join(f"{column[row]:.10e}" for column in columns.values()) + "\n")

    (directory / "cells.spice").write_text(cells)
    (directory / "run.log").write_text(
        "Circuit: noise bench\n"
        "frozen_vod_mv = 4.5e-04\n"
        "frozen_voc_mv = -3.2e-03\n"
        f"float_ns = {1e9 * FLOAT_TIME:.10e}\n"
        f"onoise_uv = {1e6 * total:.10e}\n"
        f"ch_ff = {1e15 * CH:.10e}\n"
        "cp_ff = 1.0000000000e+02\n" + log_extra
    )
    return total
