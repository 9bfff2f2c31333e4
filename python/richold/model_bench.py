"""The model bench: block runs at the corner give the model's parameters, then the model and the
transistors settle the same step and take the same record."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from richold import MeasurementError, post
from richold.model_params import gain_table, loop_fit, ron_table, steepest_slope
from richold.spectrum import sfdr_dbc, sndr_parts
from richold.waveform import crossings, read_wrdata, value_at

ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCES = ["model/sampler_model.sv", "rtl/phase_gen.sv"]

# block runs and the transistor runs, each a bench deck on the signoff netlist
DECKS = {
    "loops": "benches/loops.sp",
    "noise": "benches/noise.sp",
    "ron": "benches/ron.sp",
    "swing": "benches/swing.sp",
    "settle": "benches/settle.sp",
    "sfdr": "benches/sfdr.sp",
}

STEP_NS = 0.1
SWING_LEVELS = 7
SLEW_WINDOW = 1e-9
SHORT_RECORD = 64
SHORT_BIN = 11
LONG_RECORD = 4096
LONG_BIN = 703
MODEL_SEED = 1

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SLOW_PARAMETER = re.compile(r"^\s*\.param\s+slow\s*=", re.IGNORECASE | re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
NGSPICE_FAILURE = re.compile(r"error|timestep too small|no such", re.IGNORECASE)


def inline(path, given):
    """The deck's lines with its includes read in, less the files of the cells that the netlist gives."""
    lines = []
    for line in post.read_text(path).splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = (path.parent / match.group(1).strip("\"'")).resolve()
        if target.parent != ROOT / "circuit":
            lines += inline(target, given)
        elif target.stem not in given:
            lines.append(f".include {target}")
    return lines


def standard_cells():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasurementError("$PDK_ROOT is not set, so the kit's standard cells are not found")
    path = Path(kit) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path


def assemble(deck, header, netlist, slow):
    """The netlist gives the drawn core as extracted, and the other blocks are the deck's own, as in
    the core's configuration."""
    given = set(SUBCIRCUIT.findall(post.read_text(Path(netlist))))
    if not given:
        raise MeasurementError(f"{netlist} defines no subcircuit")
    lines = inline(ROOT / deck, given)
    head = [lines[0], f".include {header}"]
    if not SLOW_PARAMETER.search(post.read_text(Path(header))):
        head.append(f".param slow={slow}")
    head += [".include cells.spice", f".include {standard_cells()}"]
    return "\n".join(head + lines[1:]) + "\n"


def simulate(name, directory, header, netlist, slow):
    folder = directory / name
    folder.mkdir()
    shutil.copyfile(netlist, folder / "cells.spice")
    (folder / "run.sp").write_text(assemble(DECKS[name], header, netlist, slow))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = post.read_log(folder)
    failure = NGSPICE_FAILURE.search(text)
    if result.returncode != 0 or failure:
        detail = text[failure.start():].splitlines()[0] if failure else f"exit {result.returncode}"
        raise MeasurementError(f"{name} run failed: {detail} (see {folder / 'run.log'})")
    return folder


def icarus(directory, top, arguments):
    binary = directory / f"{top}.vvp"
    if not binary.exists():
        sources = [str(ROOT / f"model/{top}.sv")] + [str(ROOT / source) for source in MODEL_SOURCES]
        compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + sources,
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasurementError(f"iverilog {top}: {compiled.stderr.strip() or compiled.stdout.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, cwd=directory, capture_output=True, text=True)
    (directory / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"vvp {top} {' '.join(arguments)}: {(result.stdout + result.stderr).strip()}")


def switch_table(folder):
    t, clock, vin, vout = read_wrdata(folder / "ron.dat", ["clock", "vin", "vout"])
    current = post.log_number(post.read_log(folder), "itest")
    return ron_table(t, clock, vin, vout, current, post.digital_threshold())


def swing_table(folder):
    t, hold, vod, vid = read_wrdata(folder / "swing.dat", ["hold", "vod", "vid"])
    edges = crossings(t, hold, post.digital_threshold(), rising=False)
    if edges.size < SWING_LEVELS:
        raise MeasurementError(f"swing.dat holds {edges.size} held samples, {SWING_LEVELS} needed")
    edges = edges[-SWING_LEVELS:]
    return gain_table(value_at(t, vod, edges), value_at(t, vid, edges))


def step_slew(folder):
    """Steepest output slope of the transistors' step in its last hold."""
    t, phi2, vod = read_wrdata(folder / "settle.dat", ["phi2", "vod"])
    rises = crossings(t, phi2, post.digital_threshold(), rising=True)
    if rises.size == 0:
        raise MeasurementError("settle.dat has no phi2 rising edge")
    return steepest_slope(t, vod, rises[-1], SLEW_WINDOW)


def parameters(runs, temperature):
    """Every model parameter from the block runs, and the figures that the bench prints for them."""
    frequency, gains, open_loop = post.loop_gains(runs["loops"])
    loops = dict(post.loop_figures(frequency, gains, open_loop))
    loops_log = post.read_log(runs["loops"])
    noise = dict(post.noise_figures(runs["noise"]))
    noise_log = post.read_log(runs["noise"])

    ch = 1e-15 * post.log_number(noise_log, "ch_ff")
    cp = 1e-15 * post.log_number(noise_log, "cp_ff")
    cp_hold = 1e-15 * post.log_number(noise_log, "cp_hold_ff")
    beta = ch / (ch + cp_hold)

    a0 = 10 ** (loops["ol_gain_db"] / 20)
    pole1, pole2 = loop_fit(frequency, gains["dm"], a0 * beta, 1e6 * loops["dm_ugf_mhz"], loops["dm_pm_deg"])

    cm = {}
    for loop, node, level in (("cm1", "held_vxc_v", "vcm1_v"), ("cm2", "held_voc_v", "vcm_v")):
        gain = 10 ** (loops[f"{loop}_gain_db"] / 20)
        error = post.log_number(loops_log, node) - post.log_number(loops_log, level)
        cm[loop] = (gain, 1e6 * loops[f"{loop}_ugf_mhz"], error * (1 + gain))

    levels, ohms = switch_table(runs["ron"])
    swings, gains, offset = swing_table(runs["swing"])
    slew = step_slew(runs["settle"])

    values = {
        "step_ns": STEP_NS,
        "temp_c": temperature,
        "seed": MODEL_SEED,
        "ch": ch,
        "cp": cp,
        "cp_hold": cp_hold,
        "a0": a0,
        "gbw_hz": a0 * pole1,
        "p2_hz": pole2,
        "slew": slew,
        "ota_noise": 1e-6 * noise["noise_ota_uv"],
        "vcm": post.log_number(loops_log, "vcm_v"),
        "vcm1": post.log_number(loops_log, "vcm1_v"),
        "cm1_gain": cm["cm1"][0],
        "cm1_ugf_hz": cm["cm1"][1],
        "cm1_gap": cm["cm1"][2],
        "cm2_gain": cm["cm2"][0],
        "cm2_ugf_hz": cm["cm2"][1],
        "cm2_gap": cm["cm2"][2],
    }
    tables = {"ron": list(zip(levels, ohms)), "gain": list(zip(swings, gains))}
    printed = [
        ("a0_db", loops["ol_gain_db"]),
        ("loop_gain_db", loops["dm_gain_db"]),
        ("loop_ugf_mhz", loops["dm_ugf_mhz"]),
        ("loop_pm_deg", loops["dm_pm_deg"]),
        ("gbw_mhz", 1e-6 * a0 * pole1),
        ("p2_mhz", 1e-6 * pole2),
        ("slew_v_per_us", 1e-6 * slew),
        ("ch_ff", 1e15 * ch),
        ("cp_ff", 1e15 * cp),
        ("cp_hold_ff", 1e15 * cp_hold),
        ("beta", beta),
        ("cm1_gain_db", loops["cm1_gain_db"]),
        ("cm1_ugf_mhz", loops["cm1_ugf_mhz"]),
        ("cm1_gap_mv", 1e3 * cm["cm1"][2]),
        ("cm2_gain_db", loops["cm2_gain_db"]),
        ("cm2_ugf_mhz", loops["cm2_ugf_mhz"]),
        ("cm2_gap_mv", 1e3 * cm["cm2"][2]),
        ("ron_min_ohm", float(np.min(ohms))),
        ("ron_max_ohm", float(np.max(ohms))),
        ("gain_mid_db", 20 * math.log10(float(np.interp(0.0, swings, gains)))),
        ("gain_edge_db", 20 * math.log10(float(min(gains[0], gains[-1])))),
        ("ota_offset_mv", 1e3 * offset),
        ("ota_noise_uv", noise["noise_ota_uv"]),
        ("ktc_uv", noise["ktc_uv"]),
    ]
    return values, tables, printed


def write_parameters(path, values, tables, corner):
    lines = [f"# model parameters from the block runs at {corner}, written by richold.model_bench"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    for name, rows in tables.items():
        lines += [f"{name} {x:.9g} {y:.9g}" for x, y in rows]
    path.write_text("\n".join(lines) + "\n")


def model_step(directory, params, slow, vdd):
    folder = directory / "model_step"
    folder.mkdir()
    arguments = [f"+params={params}", f"+out={folder / 'settle.dat'}", f"+vdd={vdd}"] + (["+slow"] if slow else [])
    icarus(directory, "step_tb", arguments)
    return folder


def model_record(directory, params, slow, samples, signal_bin, noiseless):
    path = directory / f"model_record_{samples}.txt"
    arguments = [f"+params={params}", f"+out={path}", f"+samples={samples}", f"+bin={signal_bin}"]
    arguments += (["+slow"] if slow else []) + (["+noiseless"] if noiseless else [])
    icarus(directory, "record_tb", arguments)
    try:
        record = np.loadtxt(path, dtype=float, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if record.size != samples:
        raise MeasurementError(f"{path} holds {record.size} samples, {samples} expected")
    return record


def settle_ns(folder):
    return dict(post.settle_figures(folder))["settle_ns"]


def main():
    """With a range named (the rows that compare), the transistors' settling time is taken beside
    the model's, and at 5 MS/s their record too. With none (the model's own rows), the model runs
    its long record at 5 MS/s instead, so neither kind of run repeats the other's longest part. Both
    take the slew rate from the transistors' step."""
    directory = post.run_directory()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("$SIGNOFF_HEADER and $SIGNOFF_NETLIST must name the header and the netlist")
    compare = bool(os.environ.get("SIGNOFF_SLOW", "").strip())
    slow = int(post.environment_number("SIGNOFF_SLOW")) if compare else 0
    vdd = post.environment_number("SIGNOFF_VDD")
    temperature = post.environment_number("SIGNOFF_TEMP")
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # Only the 5 MS/s comparison has a row on the spectrum, so only it takes the transistors' record.
    spectrum = compare and slow == 0
    decks = [name for name in DECKS if spectrum or name != "sfdr"]
    runs = {name: simulate(name, directory, header, netlist, slow) for name in decks}
    values, tables, printed = parameters(runs, temperature)
    params = directory / "model.params"
    write_parameters(params, values, tables, corner)

    model = settle_ns(model_step(directory, params, slow, vdd))
    figures = printed + [("model_settle_ns", model)]
    if compare:
        transistors = settle_ns(runs["settle"])
        figures += [
            ("transistor_settle_ns", transistors),
            ("settle_error_pct", 100 * abs(model - transistors) / transistors),
        ]
    if spectrum:
        model_sfdr = sfdr_dbc(model_record(directory, params, slow, SHORT_RECORD, SHORT_BIN, noiseless=True), SHORT_BIN)
        transistor_sfdr = dict(post.sfdr_figures(runs["sfdr"]))["sfdr_dbc"]
        figures += [
            ("model_sfdr_dbc", model_sfdr),
            ("transistor_sfdr_dbc", transistor_sfdr),
            ("sfdr_excess_db", model_sfdr - transistor_sfdr),
        ]
    if not compare:
        record = model_record(directory, params, slow, LONG_RECORD, LONG_BIN, noiseless=False)
        sndr, snr, sdr = sndr_parts(record, LONG_BIN)
        figures += [("sndr_db", sndr), ("sndr_noise_db", snr), ("sndr_distortion_db", sdr)]
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except MeasurementError as error:
        print(f"richold.model_bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
