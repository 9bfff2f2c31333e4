"""Sampled kT/C noise of the flip-around stage, and the total noise."""

import re
from pathlib import Path

import numpy as np
from scipy import constants

from richold import MeasurementError

HOLD_CAPACITANCE = 0.5e-12


def kelvin(celsius):
    return celsius + constants.zero_Celsius


def ktc_noise(temperature, parasitic_capacitance, hold_capacitance=HOLD_CAPACITANCE):
    """Differential sampled noise in V rms, sqrt(2 k T (CH + Cp) / CH^2).

    Cp is the OTA input node capacitance. It shares the charge on CH in hold,
    so it raises the noise above the 2 k T / CH of a plain sampler.
    """
    if not np.isfinite(temperature) or temperature <= 0:
        raise MeasurementError(f"temperature of {temperature} K is not usable")
    if not np.isfinite(hold_capacitance) or hold_capacitance <= 0:
        raise MeasurementError(f"hold capacitance of {hold_capacitance} F is not usable")
    if not np.isfinite(parasitic_capacitance) or parasitic_capacitance < 0:
        raise MeasurementError(f"parasitic capacitance of {parasitic_capacitance} F is not usable")

    k = constants.Boltzmann
    return float(np.sqrt(2 * k * temperature * (hold_capacitance + parasitic_capacitance) / hold_capacitance**2))


def total_noise(circuit_noise, sampled_noise):
    """Root sum of squares of the .noise figure and the kT/C term."""
    for value in (circuit_noise, sampled_noise):
        if not np.isfinite(value) or value < 0:
            raise MeasurementError(f"noise of {value} is not usable")
    return float(np.hypot(circuit_noise, sampled_noise))


# .noise contributions

ELEMENTARY_CHARGE = constants.elementary_charge
LEAKAGE_KINDS = ("igs", "igd", "ibs", "ibd")
MOS_SOURCE = re.compile(r"n\.(?P<device>.+)\.n(?P<cell>sg13_(?:lv|hv)_[np]mos)_(?P<kind>[a-z]+)")
RESISTOR_SOURCE = re.compile(r"r\.?(?P<device>.+)_(?P<kind>thermal|1overf)")


def leaves(values):
    """Keep the sources of each element, not the element's own total line.

    ngspice lists an element's total next to its sources (name_idid and so
    on), and the total of a PSP transistor is not even in volts.
    """
    names = sorted(values)
    return {name: value for name, value in values.items() if not any(other.startswith(name + "_") for other in names)}


def read_noise_summary(path):
    """Integrated output noise of each source from `print all` after `noise ... 1`, V rms.

    Returns the total and a dict of sources. A name listed twice (PSP gives
    two flicker sources one name) holds the root sum of squares.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file") from error

    total, squares = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}: line {number} is not 'name = value'")
        name, text_value = match.groups()
        if not name.startswith("onoise_total"):
            continue
        try:
            value = float(text_value)
        except ValueError as error:
            raise MeasurementError(f"{path}: line {number} gives {text_value!r}, not a number") from error
        if not np.isfinite(value) or value < 0:
            raise MeasurementError(f"{path}: line {number} gives {value}")
        if name == "onoise_total":
            if total is not None:
                raise MeasurementError(f"{path}: onoise_total is given twice")
            total = value
        elif name.startswith("onoise_total_"):
            source = name[len("onoise_total_"):]
            squares[source] = squares.get(source, 0.0) + value**2
    if total is None:
        raise MeasurementError(f"{path}: no onoise_total")
    if not squares:
        raise MeasurementError(f"{path}: no source of onoise_total")

    sources = {name: float(np.sqrt(value)) for name, value in leaves(squares).items()}
    added = float(np.sqrt(sum(value**2 for value in sources.values())))
    if not np.isclose(added, total, rtol=1e-3, atol=0):
        raise MeasurementError(f"{path}: the sources add up to {added:.6g} V, not the onoise_total of {total:.6g} V")
    return total, sources


def read_noise_spectra(path):
    """Output noise density of each source, V/sqrt(Hz), from `wrdata FILE all` of a noise spectrum plot."""
    path = Path(path)
    try:
        with path.open() as stream:
            header = stream.readline().split()
            body = stream.read()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file") from error

    if not header or header[0].lower() != "frequency":
        raise MeasurementError(f"{path}: header does not start with frequency")
    try:
        table = np.loadtxt(body.splitlines(), dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled row ({error})") from error
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasurementError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns under a header of {len(header)}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value that is not finite")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path}: frequency does not rise from above zero")

    squares = {}
    for column, name in enumerate(header):
        name = name.lower()
        if name.startswith("onoise_") and name != "onoise_spectrum":
            source = name[len("onoise_"):]
            squares[source] = squares.get(source, 0.0) + table[:, column] ** 2
    if not squares:
        raise MeasurementError(f"{path}: no source of onoise_spectrum")
    return frequency, {name: np.sqrt(value) for name, value in leaves(squares).items()}


def source_kind(name):
    """The device and the kind of a source name, such as ('xdut.xota.xm5', 'idid')."""
    match = MOS_SOURCE.fullmatch(name) or RESISTOR_SOURCE.fullmatch(name)
    if not match:
        return name, "other"
    return match["device"], match["kind"]


def is_leakage(name):
    return source_kind(name)[1] in LEAKAGE_KINDS


def floating_charge_noise(frequency, density, float_time, tolerance=0.1):
    """Output noise in V rms of a leakage current integrated on a floating node.

    A white current of density 2 q I into the node makes an output spectrum
    S(f) = 2 q I / (2 pi f C)^2. Over one floating time T the charge spreads
    by q I T, so the sampled output has the variance q I T / C^2, which is
    (T / 2) (2 pi f)^2 S(f) at any f in the 1/f^2 range. The density must
    fall as 1/f between the two points, else the formula does not hold.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != (2,) or density.shape != (2,):
        raise MeasurementError("the leakage spectrum needs exactly two points")
    if not np.isfinite(float_time) or float_time <= 0:
        raise MeasurementError(f"floating time of {float_time} s is not usable")
    if np.any(density <= 0) or np.any(~np.isfinite(density)):
        raise MeasurementError("the leakage density is not positive")
    level = frequency * density
    if abs(level[1] / level[0] - 1) > tolerance:
        raise MeasurementError(
            f"the leakage density falls by {density[0] / density[1]:.3g} from {frequency[0]:.3g} to {frequency[1]:.3g} Hz, "
            "not as 1/f, so it is not charge on a floating node"
        )
    return float(np.sqrt(float_time / 2) * 2 * np.pi * level[0])


def leakage_current(frequency, density, capacitance):
    """Shot current in A that gives density (V/sqrt(Hz)) at the output through capacitance at frequency."""
    return float((2 * np.pi * frequency * capacitance * density) ** 2 / (2 * ELEMENTARY_CHARGE))


# blocks

CORE_BLOCKS = [
    ("input_pair", {"inp", "inn"}),
    ("tail", {"bp"}),
    ("load1", {"ctrl1"}),
    ("stage2", {"x1", "x2"}),
    ("load2", {"ctrl2"}),
    ("rz", {"vrz"}),
    ("core_switches", {"phi1", "phi1b", "phi2", "phi2b"}),
    ("dummies", {"vdd", "vss"}),
]


def core_block(transistor):
    """Block of one transistor of the OTA core, by the net on its gate."""
    for block, gates in CORE_BLOCKS:
        if transistor.gate in gates:
            return block
    return "core_other"


def noise_blocks(sources, core_devices, core_path, bias_path):
    """Root sum of squares of the sources in each block.

    Transistors of the core are placed by their gate nets (core_devices maps
    each path under core_path to its block), since an extracted core has its
    own device names. Elsewhere the instance path decides.
    """
    squares = {}
    for name, value in sources.items():
        device, kind = source_kind(name)
        if kind == "other":
            block = "other"
        elif device.startswith(core_path + "."):
            inner = device[len(core_path) + 1:]
            if kind in ("thermal", "1overf"):
                block = "core_passive"
            elif inner in core_devices:
                block = core_devices[inner]
            else:
                raise MeasurementError(f"noise source {name} is in no transistor of the core netlist")
        elif device.startswith(bias_path + "."):
            block = "bias"
        elif kind in ("thermal", "1overf"):
            block = "passive" if "." in device else "bench"
        else:
            block = "switches"
        squares[block] = squares.get(block, 0.0) + value**2
    return {block: float(np.sqrt(value)) for block, value in squares.items()}


# devices

def device_noise(sources, leave_out=LEAKAGE_KINDS):
    """Root sum of squares of each device's sources, leaving out the given kinds.

    Leakage is left out by default, since on a floating node it is charge over
    the floating time and not a band figure.
    """
    squares = {}
    for name, value in sources.items():
        device, kind = source_kind(name)
        if kind in leave_out:
            continue
        squares[device] = squares.get(device, 0.0) + value**2
    return {device: float(np.sqrt(value)) for device, value in squares.items()}
