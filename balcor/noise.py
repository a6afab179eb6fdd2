"""Noise analysis results: ngspice raw files, sampled noise and its terms."""

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from balcor.measure import MeasurementError, integrate_psd, real_number


@dataclass
class RawPlot:
    """One real plot of an ngspice raw file, one column of `values` for each name."""

    plotname: str
    names: list
    values: np.ndarray

    def vector(self, name):
        """The one vector called `name`; a missing or repeated name raises."""
        found = [k for k, other in enumerate(self.names) if other == name]
        if not found:
            raise MeasurementError(f"plot {self.plotname!r} has no vector {name!r}")
        if len(found) > 1:
            raise MeasurementError(f"plot {self.plotname!r} holds {len(found)} vectors called {name!r}")
        return self.values[:, found[0]]


# ngspice raw files

def _header_number(path, fields, key):
    if key not in fields:
        raise MeasurementError(f"{path}: no {key!r} line in the header")
    try:
        number = int(fields[key])
    except ValueError:
        raise MeasurementError(f"{path}: {key} is not a count: {fields[key]!r}") from None
    if number < 1:
        raise MeasurementError(f"{path}: {key} is {number}")
    return number


def read_raw(path):
    """Read an ASCII ngspice raw file of one plot (`set filetype=ascii`, then `write`).

    Only real plots are read. A vector name may hold spaces, as the kit's
    resistor models name their noise generators, so each variable line is
    split on tabs. Every value must be a finite number, because a nan in a
    noise plot is the broken-model case that we must not read as quiet.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    # Header
    fields = {}
    start = None
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            start = number + 1
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    if start is None:
        raise MeasurementError(f"{path}: no 'Variables:' line, so this is not an ASCII raw file")
    flags = fields.get("Flags", "").split()
    if "real" not in flags:
        raise MeasurementError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    count = _header_number(path, fields, "No. Variables")
    points = _header_number(path, fields, "No. Points")

    # Variables
    names = []
    for offset in range(count):
        number = start + offset
        if number >= len(lines):
            raise MeasurementError(f"{path}: the file ends inside the variable list")
        parts = [part for part in lines[number].split("\t") if part != ""]
        if len(parts) < 3 or parts[0].strip() != str(offset):
            raise MeasurementError(f"{path}:{number + 1}: variable {offset} expected, found {lines[number]!r}")
        names.append(parts[1])
    values_line = start + count
    if values_line >= len(lines) or lines[values_line].strip() != "Values:":
        raise MeasurementError(f"{path}:{values_line + 1}: 'Values:' expected after {count} variables")

    # Values: each point is its index, then one value a line
    tokens = " ".join(lines[values_line + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(
            f"{path}: {len(tokens)} numbers where {points} points of {count} vectors need {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: point indices are not 0 to {points - 1} in order")
    values = table[:, 1:]
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        point, column = bad[0]
        raise MeasurementError(f"{path}: {names[column]!r} is {values[point, column]} at point {point}")
    return RawPlot(fields.get("Plotname", ""), names, values)


# Noise densities

def sweep_band(plot, f_lo, f_hi, tolerance=1e-9):
    """The plot's first and last frequency, checked against the band f_lo to f_hi it was run over.

    ngspice ends a decade sweep a rounding error short of its stop, so we
    integrate between the sweep's own ends once they match the band.
    """
    freq = plot.vector("frequency")
    first, last = float(freq[0]), float(freq[-1])
    for edge, found, label in ((f_lo, first, "start"), (f_hi, last, "stop")):
        edge = real_number(edge, label)
        if edge <= 0 or abs(found / edge - 1) > tolerance:
            raise MeasurementError(f"the sweep's {label} is {found!r} Hz where the band's is {edge!r} Hz")
    return first, last


def lowest_density(plot, prefix="onoise_"):
    """Return (density, name, frequency) at the lowest value of the vectors whose names start with `prefix`.

    The plot must come from `noise` with `set sqrnoise`, so that the vectors
    are densities in V^2/Hz or A^2/Hz and a negative one stays visible.
    """
    freq = plot.vector("frequency")
    columns = [k for k, name in enumerate(plot.names) if name.startswith(prefix)]
    if not columns:
        raise MeasurementError(f"plot {plot.plotname!r} has no vector named {prefix}...")
    block = plot.values[:, columns]
    point, column = np.unravel_index(int(np.argmin(block)), block.shape)
    return float(block[point, column]), plot.names[columns[column]], float(freq[point])


def sample_rms(plot, f_lo, f_hi, excluded=(), output="onoise_spectrum"):
    """Rms of the output density over f_lo to f_hi, less the generators in `excluded`.

    The generators are uncorrelated, so taking one out subtracts its density.
    Each excluded name must be a vector of the plot, so that a renamed device
    cannot leave its noise in the sample unnoticed.
    """
    freq = plot.vector("frequency")
    density = plot.vector(output).copy()
    for name in excluded:
        density = density - plot.vector(name)
    return integrate_psd(freq, density, f_lo, f_hi)


def effective_bandwidth(plot, f_lo, f_hi, output="onoise_spectrum"):
    """Noise bandwidth in Hz: the output power over f_lo to f_hi divided by its density at f_lo."""
    freq = plot.vector("frequency")
    density = plot.vector(output)
    if not freq[0] <= f_lo <= freq[-1]:
        raise MeasurementError(f"f_lo = {f_lo!r} is outside the sweep, {freq[0]!r} to {freq[-1]!r} Hz")
    floor = float(np.interp(f_lo, freq, density))
    if not floor > 0:
        raise MeasurementError(f"the density at {f_lo:g} Hz is {floor!r}, so no bandwidth can be referred to it")
    return integrate_psd(freq, density, f_lo, f_hi) ** 2 / floor


def leaf_contributions(plot, f_lo, f_hi, prefix="onoise_", output="onoise_spectrum"):
    """Rms of each elementary noise generator over f_lo to f_hi, largest first.

    ngspice lists a device's total and then each of its generators under the
    total's name with a suffix after an underscore. We keep the names that no
    other name extends in that way, which leaves every generator once.
    """
    freq = plot.vector("frequency")
    columns = {}
    for k, name in enumerate(plot.names):
        if name.startswith(prefix) and name != output:
            columns.setdefault(name, []).append(k)
    names = sorted(columns)
    leaves = []
    for name in names:
        following = bisect.bisect_left(names, name + "_")
        if following < len(names) and names[following].startswith(name + "_"):
            continue
        for column in columns[name]:
            leaves.append((name, integrate_psd(freq, plot.values[:, column], f_lo, f_hi)))
    if not leaves:
        raise MeasurementError(f"plot {plot.plotname!r} has no generator named {prefix}...")
    return sorted(leaves, key=lambda leaf: -leaf[1])


# Terms



def transconductance(current_low, current_high, voltage_low, voltage_high, sign):
    """Magnitude of the slope from two operating points, whose sign must be `sign` (+1 or -1)."""
    if sign not in (1, -1):
        raise MeasurementError(f"sign must be +1 or -1, not {sign!r}")
    di = real_number(current_high, "current_high") - real_number(current_low, "current_low")
    dv = real_number(voltage_high, "voltage_high") - real_number(voltage_low, "voltage_low")
    if dv == 0:
        raise MeasurementError("the two operating points have the same voltage")
    slope = di / dv
    if slope * sign <= 0:
        raise MeasurementError(f"slope {slope!r} where its sign should be {sign:+d}")
    return abs(slope)


def root_sum_square(values):
    """Root sum of squares of rms terms, each finite and not negative."""
    terms = [real_number(value, "term") for value in values]
    if not terms:
        raise MeasurementError("no terms to add")
    negative = [term for term in terms if term < 0]
    if negative:
        raise MeasurementError(f"an rms term is negative: {negative[0]!r}")
    return math.sqrt(sum(term * term for term in terms))


def share(total, without):
    """The rms part of `total` that is absent from `without`, both rms of the same quantity.

    A `without` above `total` by more than rounding means the two runs
    differ in more than the part taken out, and raises.
    """
    total = real_number(total, "total")
    without = real_number(without, "without")
    if total < 0 or without < 0:
        raise MeasurementError(f"rms values cannot be negative ({total!r}, {without!r})")
    difference = total * total - without * without
    if difference < -1e-9 * total * total:
        raise MeasurementError(f"the run without the part is noisier ({without!r}) than with it ({total!r})")
    return math.sqrt(max(difference, 0.0))
