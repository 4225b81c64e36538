import math
from pathlib import Path

import numpy as np


# NGSPICE ASCII RAW FILES

def read_raw(path):
    """Vectors of the first plot of an ngspice ASCII raw file (set filetype=ascii, write).

    Returns (plot name, {vector name: float array}). Complex vectors keep their real part.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    if count < 1 or points < 1:
        raise ValueError(f"{path}: {count} variables, {points} points")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    start = index + 1 + count
    if len(names) != count or start >= len(lines) or lines[start].strip() != "Values:":
        raise ValueError(f"{path}: variable list or Values line missing")
    fields = " ".join(lines[start + 1:]).split()
    values = []
    position = 0
    try:
        for point in range(points):
            if int(fields[position]) != point:
                raise ValueError(f"{path}: point {point} is numbered {fields[position]}")
            position += 1
            row = []
            for _ in range(count):
                real = fields[position].split(",")[0]
                row.append(float(real))
                position += 1
            values.append(row)
    except IndexError:
        raise ValueError(f"{path}: {points} points announced, fewer found") from None
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return header.get("Plotname", ""), {name: data[:, column] for column, name in enumerate(names)}


def device_spectra(vectors, prefixes=("onoise_", "onoise.")):
    """Each device's total output noise density from a noise plot written with ptspersum, by device.

    ngspice writes one vector per device (onoise_DEV, or onoise.DEV for the BSIM4 MOSFETs) and one
    per noise source of that device (onoise_DEV_SOURCE, onoise.DEV.SOURCE). A name is a source of a
    device when cutting its last part leaves another name.
    """
    names = {}
    for name in vectors:
        for prefix in prefixes:
            if name.startswith(prefix) and name != "onoise_spectrum":
                names[name[len(prefix):]] = name
    if not names:
        raise ValueError("no device noise vectors; the noise analysis needs ptspersum")
    totals = {}
    for device, name in names.items():
        if any(sep in device and device.rsplit(sep, 1)[0] in names for sep in "._"):
            continue
        totals[device] = np.asarray(vectors[name], dtype=float)
    return totals


def group_spectra(totals, groups, default="other"):
    """Sums of squared densities (power spectral densities) by group.

    groups is a list of (group, prefixes); a device goes to the first group one of whose prefixes
    its name contains, and to default if none does.
    """
    result = {}
    for device, density in totals.items():
        name = next((group for group, prefixes in groups if any(p in device for p in prefixes)), default)
        result[name] = result.get(name, 0.0) + density ** 2
    return result


# IMPULSE SENSITIVITY

def kick_shifts(plain, kicked, kick_times, charge):
    """Timing advance per coulomb for each kick, from crossings of the same node in two runs.

    plain and kicked hold the rising crossings of a run without and with the kicks, which must
    pair one to one. The shift of each kick is the change of (kicked - plain) across it, read
    at the last crossing before the next kick, so the ring's amplitude has settled between kicks.
    Returns one value for each kick in seconds per coulomb, advance positive.
    """
    plain = np.asarray(plain, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if not charge:
        raise ValueError("kick charge must be non-zero")
    if len(plain) != len(kicked) or len(plain) < 3:
        raise ValueError(f"{len(plain)} and {len(kicked)} crossings: the runs must pair one to one")
    if np.any(np.abs(kicked - plain) > 0.25 * np.median(np.diff(plain))):
        raise ValueError("a kicked crossing moved by over a quarter period; the kicks are not small")
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= 0):
        raise ValueError("kick times must be given in increasing order")
    delta = kicked - plain
    bounds = list(kick_times[1:]) + [plain[-1] + 1e-15]
    shifts = []
    previous = None
    for kick, bound in zip(kick_times, bounds):
        before = np.flatnonzero(plain < kick)
        after = np.flatnonzero(plain < bound)
        if len(before) == 0 or len(after) == 0 or after[-1] <= before[-1]:
            raise ValueError(f"no crossing between the kick at {kick:.4e} s and the next")
        start = delta[before[-1]] if previous is None else previous
        previous = delta[after[-1]]
        shifts.append(-(previous - start) / charge)
    return np.array(shifts)


def periodic_interpolate(phases, values, period, at):
    """Linear interpolation of samples of a periodic function, at any times."""
    phases = np.mod(np.asarray(phases, dtype=float), period)
    values = np.asarray(values, dtype=float)
    if len(phases) < 3 or len(values) != len(phases):
        raise ValueError("at least 3 samples of equal count are needed")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("two samples share a phase")
    return np.interp(np.mod(at, period), phases, values, period=period)


# SPECTRA

def integrate(frequency, density, low, high):
    """Integral of a power spectral density over [low, high], log-log interpolated between points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or density.shape != frequency.shape or len(frequency) < 2:
        raise ValueError("frequency and density must be 1-D arrays of one length, 2 points at least")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(density < 0):
        raise ValueError("frequency must be positive and increasing, density not negative")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz outside the points {frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.geomspace(low, high, 400)
    floor = np.maximum(density, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def welch(samples, rate, segment):
    """One-sided power spectral density of a sequence (Hann window, half overlap)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < segment or segment < 16:
        raise ValueError(f"{len(samples)} samples, a segment of {segment}: too short")
    if not np.all(np.isfinite(samples)):
        raise ValueError("non-finite sample")
    window = np.hanning(segment)
    scale = 1.0 / (rate * np.sum(window ** 2))
    step = segment // 2
    spectra = []
    for start in range(0, len(samples) - segment + 1, step):
        piece = samples[start:start + segment]
        piece = piece - np.mean(piece)
        spectra.append(np.abs(np.fft.rfft(piece * window)) ** 2 * scale)
    density = np.mean(spectra, axis=0)
    density[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1.0 / rate), density


def band_rms(samples, rate, low, high, segment):
    """rms of a sequence within [low, high] from its Welch spectrum."""
    frequency, density = welch(samples, rate, segment)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"segment of {segment} at {rate:g} Hz resolves no band {low:g} to {high:g} Hz")
    return math.sqrt(np.sum(density[inside]) * (frequency[1] - frequency[0]))


def colored(density, count, rate, rng):
    """A sequence of count samples at rate whose one-sided spectral density is density(f)."""
    frequency = np.fft.rfftfreq(count, 1.0 / rate)
    level = np.zeros_like(frequency)
    level[1:] = density(frequency[1:])
    if np.any(level < 0) or not np.all(np.isfinite(level)):
        raise ValueError("the density must be finite and not negative")
    spectrum = (rng.standard_normal(len(frequency)) + 1j * rng.standard_normal(len(frequency)))
    spectrum *= np.sqrt(level * count * rate / 4)
    spectrum[0] = 0.0
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, count)
