"""Datasheet plots from the run folders of single bench runs or of a whole sign-off run."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from richold import MeasurementError
from richold.loopgain import db, margin, read_ac, return_ratio
from richold import post
from richold.post import RECORD_LENGTH, signal_bin
from richold.settling import SETTLING_TOLERANCE, settling_time
from richold.spectrum import bin_powers, sfdr_dbc
from richold.waveform import crossings, read_wrdata, value_at

MASTER_PERIOD = 12.5e-9
PERIODS = {0: 16, 1: 64}
FULL_SCALE = 0.6
SETTLE_LIMIT_NS = {0: 70, 1: 300}
SFDR_LIMIT_DBC = 62

# The plots may differ from the bench's printed figures only by the rounding
# of post.log, which prints six significant digits.
AGREEMENT = 1e-4

SIZE = (6.4, 4.0)
DPI = 100

HEADER = re.compile(r"^\* run at (\S+), ([0-9.]+) V, (-?[0-9.]+) C\s*$", re.MULTILINE)
RANGE = re.compile(r"^\.param slow\s*=\s*(\S+)\s*$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file") from error


# run folders

class Run:
    """Corner, range and netlist of one bench run, read from its own folder."""

    def __init__(self, directory, bench, name):
        self.directory = Path(directory)
        if not self.directory.is_dir():
            raise MeasurementError(f"{directory}: no such run folder")
        self.bench = bench
        self.name = name

        deck = read_text(self.directory / "run.sp")
        header = HEADER.findall(deck)
        if len(header) != 1:
            raise MeasurementError(f"{self.directory}/run.sp: no single '* run at CORNER, V, C' line")
        self.corner, vdd, _ = header[0]
        self.vdd = float(vdd)

        # signoff writes the swept value ahead of the deck and again after it
        found = set(RANGE.findall(deck))
        if len(found) != 1:
            raise MeasurementError(f"{self.directory}/run.sp: no '.param slow' line, or lines that disagree")
        text = found.pop()
        try:
            slow = float(text)
        except ValueError as error:
            raise MeasurementError(f"{self.directory}/run.sp: slow = {text!r} is not a number") from error
        if slow not in (0.0, 1.0):
            raise MeasurementError(f"{self.directory}/run.sp: slow = {slow:g} is no range")
        self.slow = int(slow)

        cells = read_text(self.directory / "cells.spice")
        self.netlist = "core extracted" if re.search(r"^\* ota, extracted", cells, re.MULTILINE) else "schematic"

    @property
    def sample_rate(self):
        return 1 / (PERIODS[self.slow] * MASTER_PERIOD)

    @property
    def label(self):
        return f"{self.bench}, {self.corner}, {self.sample_rate / 1e6:g} MS/s, {self.netlist}, {self.name}"

    def printed(self):
        """The figures that the bench's post printed for this run."""
        figures = {}
        for line in read_text(self.directory / "post.log").splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                raise MeasurementError(f"{self.directory}/post.log: unparsed line {line!r}")
            figures[match[1]] = float(match[2])
        return figures

    def check(self, name, value):
        printed = self.printed()
        if name not in printed:
            raise MeasurementError(f"{self.directory}/post.log has no {name}")
        if not math.isclose(value, printed[name], rel_tol=AGREEMENT, abs_tol=AGREEMENT):
            raise MeasurementError(f"{name} comes out {value:.6g} here against {printed[name]:.6g} in post.log")


def save(figure, path, run_label):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"made by scripts/plots.py from {run_label}"})
    plt.close(figure)
    print(f"wrote {path}")


# settling

def model_step(directory, vdd):
    """The model's output on the same step, from a run folder of the model bench, timed from its hold."""
    t, phi2, vod = read_wrdata(Path(directory) / "model_step" / "settle.dat", ["phi2", "vod"])
    rises = crossings(t, phi2, vdd / 2, rising=True)
    if rises.size == 0:
        raise MeasurementError(f"{directory}/model_step/settle.dat has no phi2 rising edge")
    return t - rises[-1], vod


def settle_step(run):
    """Time from the last phi2 rise, the output, its final value and the settling time."""
    t, phi2, vod = read_wrdata(run.directory / "settle.dat", ["phi2", "vod"])
    rises = crossings(t, phi2, run.vdd / 2, rising=True)
    if rises.size == 0:
        raise MeasurementError("settle.dat has no phi2 rising edge")
    start = rises[-1]
    settle = settling_time(t, vod, start=start, final=vod[-1])
    run.check("settle_ns", 1e9 * settle)
    return t - start, vod, vod[-1], settle


def plot_settle(run, path, model=None):
    time, vod, final, settle = settle_step(run)
    band = SETTLING_TOLERANCE * abs(final)
    shown = (time >= -5e-9) & (time <= max(2.5 * settle, 1.2e-9 * SETTLE_LIMIT_NS[run.slow]))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[1, 1.4])
    upper.plot(1e9 * time[shown], vod[shown], label="transistors")
    lower.plot(1e9 * time[shown], 1e3 * (vod[shown] - final), label="transistors")

    if model is not None:
        model_time, model_vod = model_step(model, run.vdd)
        model_final = model_vod[-1]
        window = (model_time >= -5e-9) & (model_time <= time[shown][-1])
        model_time, model_vod = model_time[window], model_vod[window]
        upper.plot(1e9 * model_time, model_vod, "--", label="model")
        lower.plot(1e9 * model_time, 1e3 * (model_vod - model_final), "--", label="model, to its own final value")

    for axis in (upper, lower):
        axis.axvline(1e9 * settle, color="gray", linestyle="--", linewidth=1, label="settled")
        axis.axvline(SETTLE_LIMIT_NS[run.slow], color="red", linestyle=":", linewidth=1, label="limit")
        axis.grid(True, alpha=0.3)
    lower.axhspan(-1e3 * band, 1e3 * band, color="green", alpha=0.2, label="0.05% band")
    lower.set_ylim(-8e3 * band, 8e3 * band)
    lower.legend(loc="upper right", fontsize=7)

    upper.set_ylabel("VOUTP - VOUTN (V)")
    lower.set_ylabel("error to final (mV)")
    lower.set_xlabel("time from the start of hold (ns)")
    upper.set_title(f"Settling {1e9 * settle:.1f} ns to 0.05% (limit {SETTLE_LIMIT_NS[run.slow]} ns)\n{run.label}", fontsize=9)
    save(figure, path, run.label)


# spectrum

def held_record(run):
    """The 64 held samples at the falling edges of HOLD, as the sfdr post takes them."""
    t, hold, vod = read_wrdata(run.directory / "sfdr.dat", ["hold", "vod"])
    edges = crossings(t, hold, run.vdd / 2, rising=False)
    if edges.size < RECORD_LENGTH:
        raise MeasurementError(f"sfdr.dat holds {edges.size} hold falling edges, {RECORD_LENGTH} needed")
    return value_at(t, vod, edges[-RECORD_LENGTH:])


def dbfs(record):
    """Power of every bin against a full-scale sine (1.2 Vpp differential)."""
    power = bin_powers(record)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / (FULL_SCALE**2 / 2))


def plot_spectrum(run, path):
    record = held_record(run)
    fbin = signal_bin(run.directory)
    sfdr = sfdr_dbc(record, fbin)
    run.check("sfdr_dbc", sfdr)

    level = dbfs(record)
    floor = np.min(level[np.isfinite(level)]) - 10
    level = np.where(np.isfinite(level), level, floor)
    bins = np.arange(level.size)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.vlines(bins, floor, level, color="tab:blue")
    axis.plot(bins, level, "o", color="tab:blue", markersize=3)
    spur = max((index for index in range(1, level.size) if index != fbin), key=lambda index: level[index])
    axis.annotate(f"carrier, bin {fbin}", (fbin, level[fbin]), textcoords="offset points", xytext=(6, -4), fontsize=8)
    axis.annotate(f"largest spur, bin {spur}", (spur, level[spur]), textcoords="offset points", xytext=(6, 4), fontsize=8)
    axis.set_xlim(-0.5, level.size - 0.5)
    axis.set_ylim(floor, 10)
    axis.set_xlabel(f"bin of the {RECORD_LENGTH}-point record (fs = {run.sample_rate / 1e6:g} MS/s)")
    axis.set_ylabel("power (dBFS)")
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Held output at fin = {fbin}/{RECORD_LENGTH} fs, SFDR {sfdr:.1f} dBc\n{run.label}", fontsize=9)
    save(figure, path, run.label)


# SFDR against input frequency

SWEEP_HEADER = re.compile(r"^sfdr at bins (\S+) of (\d+), (.+), ([^,]+), tree (\S+)$")
SWEEP_RATE = re.compile(r"([0-9.]+) MS/s \(fast = ([01])\)")
SWEEP_RUN = re.compile(r"^sfdr (\w+) fast=([01])(?:\.0)? fbin=([0-9.]+) slow=0(?:\.0)?: (.*)$")
SWEEP_OTHER = re.compile(r"^(row \w+, .*|Not a sign-off\..*)$")


def read_sweep(path):
    """Header fields and, for each corner and range, its bins and SFDR, from the log of make sfdr-sweep."""
    lines = read_text(path).splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = SWEEP_HEADER.match(lines[0])
    rates = {int(fast): float(rate) for rate, fast in SWEEP_RATE.findall(header[3])} if header else {}
    if not header or not rates:
        raise MeasurementError(f"{path}: unparsed header {lines[0]!r}")
    wanted = [int(item) for item in header[1].split(",")]
    info = {"length": int(header[2]), "rates_ms": rates, "netlist": header[4], "tree": header[5]}

    curves = {}
    for number, line in enumerate(lines[1:], start=2):
        match = SWEEP_RUN.match(line)
        if match:
            fields = dict(item.split("=", 1) for item in match[4].split(", ") if "=" in item)
            if "sfdr_dbc" not in fields or "fbin" not in fields:
                raise MeasurementError(f"{path}:{number}: run without fbin and sfdr_dbc")
            try:
                fbin = int(float(fields["fbin"]))
                sfdr = float(fields["sfdr_dbc"])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: garbled figure ({error})") from error
            if fbin != float(match[3]) or not math.isfinite(sfdr):
                raise MeasurementError(f"{path}:{number}: fbin or sfdr_dbc does not fit the run")
            if int(match[2]) not in rates:
                raise MeasurementError(f"{path}:{number}: fast = {match[2]} is no range of the header")
            curves.setdefault((match[1], rates[int(match[2])]), {})[fbin] = sfdr
        elif line.strip() and not SWEEP_OTHER.match(line):
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}")

    if not curves:
        raise MeasurementError(f"{path}: no sfdr runs")
    for curve, points in curves.items():
        if sorted(points) != sorted(wanted):
            raise MeasurementError(f"{path}: {curve[0]} at {curve[1]:g} MS/s has bins {sorted(points)}, the header names {wanted}")
    return info, {curve: sorted(points.items()) for curve, points in curves.items()}


def plot_sweep(log, path):
    info, curves = read_sweep(log)
    label = f"make sfdr-sweep, {info['netlist']}, tree {info['tree']}"

    # the ranges share one axis in fractions of their own sample rate
    figure, axis = plt.subplots(figsize=SIZE)
    for (corner, rate), points in curves.items():
        bins, sfdr = zip(*points)
        axis.plot(np.array(bins) / info["length"], sfdr, "o-", label=f"{corner}, {rate:g} MS/s", markersize=4)
    axis.axhline(SFDR_LIMIT_DBC, color="red", linestyle=":", label=f"limit {SFDR_LIMIT_DBC} dBc")
    axis.set_xlim(0, 0.5)
    axis.set_ylim(min(SFDR_LIMIT_DBC - 5, axis.get_ylim()[0]), None)
    axis.set_xlabel("input frequency / sample rate")
    axis.set_ylabel("SFDR (dBc)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title(f"SFDR across the first Nyquist zone, {info['length']}-point records, full scale\n{label}", fontsize=9)
    save(figure, path, label)


# loop gains

LOOP_LABELS = {"dm": "differential", "cm1": "stage-1 CM", "cm2": "stage-2 CM"}


def plot_loops(run, path):
    frequency, gains, _ = post.loop_gains(run.directory)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for loop in LOOP_LABELS:
        gain = gains[loop]
        unity, phase_margin = margin(frequency, gain)
        run.check(f"{loop}_pm_deg", phase_margin)
        label = f"{LOOP_LABELS[loop]}, {db(gain[0]):.1f} dB, PM {phase_margin:.1f} deg at {unity / 1e6:.1f} MHz"
        upper.semilogx(frequency, db(gain), label=label)
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)

    upper.axhline(0, color="gray", linewidth=0.8)
    lower.axhline(-180, color="gray", linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    upper.legend(fontsize=7, loc="lower left")
    upper.set_title(f"Loop gains in hold, switches frozen\n{run.label}", fontsize=9)
    save(figure, path, run.label)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="name of the run printed into each figure, such as its commit")
    parser.add_argument("--settle", help="run folder of the settle bench")
    parser.add_argument("--model", help="run folder of the model bench at the settle run's corner, for the model's step")
    parser.add_argument("--sfdr", help="run folder of the sfdr bench")
    parser.add_argument("--loops", help="run folder of the loops bench")
    parser.add_argument("--sweep", help="log of make sfdr-sweep")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args(argv)

    if not any((arguments.settle, arguments.sfdr, arguments.loops, arguments.sweep)):
        parser.error("name at least one run folder or the sweep log")
    if arguments.model and not arguments.settle:
        parser.error("--model needs --settle")

    out = Path(arguments.out)
    try:
        if arguments.settle:
            plot_settle(Run(arguments.settle, "settle", arguments.run), out / "plot_settle.png", arguments.model)
        if arguments.sfdr:
            plot_spectrum(Run(arguments.sfdr, "sfdr", arguments.run), out / "plot_spectrum.png")
        if arguments.sweep:
            plot_sweep(arguments.sweep, out / "plot_sfdr_sweep.png")
        if arguments.loops:
            plot_loops(Run(arguments.loops, "loops", arguments.run), out / "plot_loops.png")
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
