import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from richold import MeasurementError
from richold.noise import HOLD_CAPACITANCE, kelvin, ktc_noise, total_noise


def test_ktc_known_answer():
    # 2kT/CH alone gives 128.7 uV, a factor of 2 gives 197.4 or 98.7 uV and
    # CH - Cp gives 116.8 uV, so this band catches each of them.
    assert HOLD_CAPACITANCE == 0.5e-12
    assert 1e6 * ktc_noise(300.0, 88e-15) == pytest.approx(139.6, abs=0.05)


def test_ktc_without_parasitic_is_plain_sampler():
    assert 1e6 * ktc_noise(300.0, 0.0) == pytest.approx(128.7, abs=0.05)


def test_ktc_scales_with_root_of_temperature():
    assert ktc_noise(kelvin(85.0), 88e-15) == pytest.approx(ktc_noise(300.0, 88e-15) * np.sqrt(358.15 / 300.0))


def test_kelvin():
    assert kelvin(26.85) == pytest.approx(300.0, abs=1e-9)
    assert kelvin(-40.0) == pytest.approx(233.15, abs=1e-9)


@pytest.mark.parametrize("circuit, sampled", [(300e-6, 400e-6), (400e-6, 300e-6)])
def test_total_is_root_sum_of_squares(circuit, sampled):
    assert total_noise(circuit, sampled) == pytest.approx(500e-6, rel=1e-12)


@pytest.mark.parametrize(
    "temperature, parasitic, hold",
    [(0.0, 88e-15, 0.5e-12), (-10.0, 88e-15, 0.5e-12), (300.0, -88e-15, 0.5e-12), (300.0, 88e-15, 0.0), (np.nan, 88e-15, 0.5e-12)],
)
def test_unusable_inputs_fail(temperature, parasitic, hold):
    with pytest.raises(MeasurementError):
        ktc_noise(temperature, parasitic, hold)


def test_unusable_noise_fails():
    with pytest.raises(MeasurementError):
        total_noise(np.nan, 100e-6)
    with pytest.raises(MeasurementError):
        total_noise(200e-6, -100e-6)


# leakage on a floating node

from noise_case import CELLS, CH, FLOAT_TIME, LEAK_CURRENT, Q, SOURCES, expected_leak, leakage_density, write_noise_run

from richold.netlist import transistors
from richold.noise import (
    core_block,
    floating_charge_noise,
    leakage_current,
    noise_blocks,
    read_noise_spectra,
    read_noise_summary,
)


def test_floating_charge_known_answer():
    # sqrt(q I T)/C is 2.531 uV for 100 pA over 100 ns on 0.5 pF; 2 q I T would give 3.580 uV
    frequency = np.array([1e4, 1e5])
    leak = floating_charge_noise(frequency, leakage_density(frequency), FLOAT_TIME)
    assert 1e6 * leak == pytest.approx(2.5313, abs=1e-3)
    assert leak == pytest.approx(expected_leak(), rel=1e-9)


def test_floating_charge_grows_with_root_of_time():
    frequency = np.array([1e4, 1e5])
    density = leakage_density(frequency)
    assert floating_charge_noise(frequency, density, 4 * FLOAT_TIME) == pytest.approx(2 * floating_charge_noise(frequency, density, FLOAT_TIME))


def test_leakage_current_known_answer():
    assert leakage_current(1e4, leakage_density(1e4), CH) == pytest.approx(LEAK_CURRENT, rel=1e-9)
    assert leakage_current(1e4, leakage_density(1e4), 2 * CH) == pytest.approx(4 * LEAK_CURRENT, rel=1e-9)


@pytest.mark.parametrize("density", [np.array([1e-8, 1e-8]), np.array([1e-8, 1e-10]), np.array([1e-9, 1e-8])])
def test_density_that_is_not_one_over_f_fails(density):
    with pytest.raises(MeasurementError):
        floating_charge_noise(np.array([1e4, 1e5]), density, FLOAT_TIME)


@pytest.mark.parametrize("time", [0.0, -1e-7, np.nan])
def test_unusable_floating_time_fails(time):
    frequency = np.array([1e4, 1e5])
    with pytest.raises(MeasurementError):
        floating_charge_noise(frequency, leakage_density(frequency), time)


# ngspice noise files

def test_summary_keeps_sources_and_drops_device_totals(tmp_path):
    total = write_noise_run(tmp_path)
    found_total, sources = read_noise_summary(tmp_path / "noise_split.txt")
    assert found_total == pytest.approx(total, rel=1e-9)
    assert set(sources) == set(SOURCES) | {"n.xdut.xota.xm1a.nsg13_lv_pmos_flicker"}
    assert sources["n.xdut.xota.xm1a.nsg13_lv_pmos_flicker"] == pytest.approx(5e-6, rel=1e-9)
    assert sources["n.xdut.xota.xm7.nsg13_lv_pmos_idid"] == pytest.approx(120e-6, rel=1e-9)


def test_summary_that_does_not_add_up_fails(tmp_path):
    write_noise_run(tmp_path)
    path = tmp_path / "noise_split.txt"
    path.write_text(path.read_text().replace("onoise_total_rfdm_thermal = 1.0000000000e-06", "onoise_total_rfdm_thermal = 5.0000000000e-05"))
    with pytest.raises(MeasurementError, match="add up"):
        read_noise_summary(path)


@pytest.mark.parametrize("change", [("onoise_total = ", "onoise_totl = "), (" = 1.2", " = x1.2"), ("\n", "\ngarbled\n")])
def test_garbled_summary_fails(tmp_path, change):
    write_noise_run(tmp_path)
    path = tmp_path / "noise_split.txt"
    path.write_text(path.read_text().replace(*change, 1))
    with pytest.raises(MeasurementError):
        read_noise_summary(path)


def test_spectra_are_read_by_name(tmp_path):
    write_noise_run(tmp_path)
    frequency, spectra = read_noise_spectra(tmp_path / "noise_leakage.dat")
    assert list(frequency) == [1e4, 1e5]
    assert spectra["rfdm_thermal"] == pytest.approx([1e-9, 1e-9])
    assert "spectrum" not in spectra


@pytest.mark.parametrize("change", [("frequency", "time"), ("e+05", "e+03")])
def test_garbled_spectra_fail(tmp_path, change):
    write_noise_run(tmp_path)
    path = tmp_path / "noise_leakage.dat"
    path.write_text(path.read_text().replace(*change))
    with pytest.raises(MeasurementError):
        read_noise_spectra(path)


# blocks

def test_transistors_flatten_with_nets():
    found = {device.path: device for device in transistors(CELLS, "ota")}
    assert set(found) == {"xm1a", "xm7", "xmz1", "xs1.xmn", "xs1.xmp"}
    assert (found["xm1a"].drain, found["xm1a"].gate, found["xm1a"].source) == ("x1", "inp", "tail")
    # the first tgate counts, as in ngspice, and its gates reach the ota's phases
    assert found["xs1.xmn"].gate == "phi2b"
    assert found["xs1.xmp"].gate == "phi2"
    assert [core_block(found[name]) for name in ("xm1a", "xm7", "xmz1", "xs1.xmn")] == ["input_pair", "load2", "rz", "core_switches"]


@pytest.mark.parametrize(
    "cells",
    [
        CELLS.replace(".subckt ota", ".subckt other"),
        CELLS.replace("XS1 x1 x2 PHI2B", "XS1 x1 PHI2B"),
        CELLS.replace(".ends ota\n", ""),
        "+ l=1u\n" + CELLS,
    ],
)
def test_broken_netlist_fails(cells):
    with pytest.raises(MeasurementError):
        transistors(cells, "ota")


def test_blocks_add_in_squares():
    core = {device.path: core_block(device) for device in transistors(CELLS, "ota")}
    blocks = noise_blocks(SOURCES, core, "xdut.xota", "xdut.xbias")
    assert blocks["input_pair"] == pytest.approx(np.sqrt(100e-6**2 + 30e-6**2 + 40e-6**2))
    assert blocks["load2"] == pytest.approx(120e-6)
    assert blocks["rz"] == pytest.approx(50e-6)
    assert blocks["core_switches"] == pytest.approx(8e-6)
    assert blocks["switches"] == pytest.approx(np.hypot(20e-6, 1e-6))
    assert blocks["bias"] == pytest.approx(10e-6)
    assert blocks["passive"] == pytest.approx(5e-6)
    assert blocks["bench"] == pytest.approx(1e-6)


def test_core_source_without_transistor_fails():
    core = {device.path: core_block(device) for device in transistors(CELLS, "ota")}
    sources = dict(SOURCES, **{"n.xdut.xota.xm99.nsg13_lv_nmos_idid": 1e-6})
    with pytest.raises(MeasurementError, match="xm99"):
        noise_blocks(sources, core, "xdut.xota", "xdut.xbias")


def test_device_noise_adds_kinds_and_leaves_out_leakage():
    from richold.noise import device_noise

    sources = {
        "n.xdut.xota.xm7.nsg13_lv_pmos_idid": 30e-6,
        "n.xdut.xota.xm7.nsg13_lv_pmos_igig": 40e-6,
        "n.xdut.xota.xm7.nsg13_lv_pmos_igs": 500e-6,
        "n.xdut.xota.xm5.nsg13_lv_nmos_idid": 20e-6,
        "r.xload.xc1.r1_thermal": 1e-6,
    }
    devices = device_noise(sources)
    assert devices["xdut.xota.xm7"] == pytest.approx(50e-6, rel=1e-12)
    assert devices["xdut.xota.xm5"] == pytest.approx(20e-6, rel=1e-12)
    assert devices["xload.xc1.r1"] == pytest.approx(1e-6, rel=1e-12)
    assert device_noise(sources, leave_out=())["xdut.xota.xm7"] == pytest.approx(np.sqrt(30**2 + 40**2 + 500**2) * 1e-6)


def test_blocks_follow_gate_nets_of_a_renumbered_core():
    # an extracted core is flat, its devices renumbered, its own nets kept
    extracted = """.subckt ota VDD VSS INP INN OUTP OUTN BP VB1 VCM1 VB2 VRZ VCM PHI1 PHI1B PHI2 PHI2B
X0 OUTP ctrl2 VDD VDD sg13_lv_pmos w=38.6u l=0.3u
X1 x1 INP tail tail sg13_lv_pmos w=12u l=0.3u
X2 x1 VRZ zp VSS sg13_lv_nmos w=11u l=0.5u
X3 xcm2_topp PHI2 OUTP VSS sg13_lv_nmos w=2u l=0.13u
X4 OUTP x1 VSS VSS sg13_lv_nmos w=30u l=1u
.ends ota
"""
    core = {device.path: core_block(device) for device in transistors(extracted, "ota")}
    sources = {
        "n.xdut.xota.x0.nsg13_lv_pmos_idid": 30e-6,
        "n.xdut.xota.x1.nsg13_lv_pmos_idid": 40e-6,
        "n.xdut.xota.x2.nsg13_lv_nmos_idid": 20e-6,
        "n.xdut.xota.x3.nsg13_lv_nmos_idid": 5e-6,
        "n.xdut.xota.x4.nsg13_lv_nmos_idid": 10e-6,
    }
    blocks = noise_blocks(sources, core, "xdut.xota", "xdut.xbias")
    assert blocks == pytest.approx({"load2": 30e-6, "input_pair": 40e-6, "rz": 20e-6, "core_switches": 5e-6, "stage2": 10e-6})
