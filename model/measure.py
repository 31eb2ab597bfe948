import numpy as np


# WAVEFORM FILES

def read_wrdata(path):
    """Read an ngspice wrdata file of x y x y ... columns.

    Returns (t, columns), where t is the first x column and columns is a
    list with one array for each saved vector, in the order written. A
    header line from `set wr_vecnames` is skipped.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    if lines and not any(_is_number(token) for token in lines[0]):
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path} holds no data")

    width = len(lines[0])
    if width < 2 or width % 2:
        raise ValueError(f"{path}: {width} columns, expected x y pairs")
    for number, row in enumerate(lines, 1):
        if len(row) != width:
            raise ValueError(f"{path}: data row {number} has {len(row)} columns, expected {width}")
        if not all(_is_number(token) for token in row):
            raise ValueError(f"{path}: non-numeric value in data row {number}")

    data = np.array(lines, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return data[:, 0], [data[:, k] for k in range(1, width, 2)]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# EDGES AND FREQUENCY

def edge_times(t, v, level, rising=True):
    """Times where v crosses level, interpolated linearly between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")

    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=None):
    """Mean frequency from the rising crossings at or after start."""
    edges = edge_times(t, v, level, rising=True)
    if start is not None:
        edges = edges[edges >= start]
    if len(edges) < 3:
        raise ValueError(f"only {len(edges)} rising crossings of {level}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# PHASE

def phase_errors(ref_edges, fb_edges):
    """fb edge minus ref edge, pairing each ref edge with the nearest fb edge.

    Positive means fb lags ref, so the pump must speed the VCO up.
    """
    ref = np.sort(np.asarray(ref_edges, dtype=float))
    fb = np.sort(np.asarray(fb_edges, dtype=float))
    if len(ref) == 0 or len(fb) == 0:
        raise ValueError("phase_errors needs edges on both inputs")

    after = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), fb[before], fb[after])
    return nearest - ref


# BANDS

def _sorted_bands(bands):
    # Each band is taken as (min, max) whatever its order, because the Kvco
    # sign decides which end of the tuning range gives the lower frequency.
    ranges = np.array([(min(band), max(band)) for band in bands], dtype=float).reshape(-1, 2)
    if len(ranges) == 0:
        raise ValueError("no bands given")
    if not np.all(np.isfinite(ranges)):
        raise ValueError("band limits must be finite")
    return ranges


def band_coverage(bands, target):
    """Ends of the contiguous union of band ranges that contains target."""
    ranges = _sorted_bands(bands)
    ranges = ranges[np.argsort(ranges[:, 0])]

    low, high = ranges[0]
    for band_low, band_high in ranges[1:]:
        if band_low <= high:
            high = max(high, band_high)
            continue
        if low <= target <= high:
            return float(low), float(high)
        low, high = band_low, band_high
    if low <= target <= high:
        return float(low), float(high)
    raise ValueError(f"no band contains {target}")


def band_overlap_pct(bands, f_low, f_high):
    """Smallest overlap of neighbouring bands, in % of their centre step.

    Only bands that reach into [f_low, f_high] take part. A gap gives a
    negative figure.
    """
    ranges = _sorted_bands(bands)
    ranges = ranges[(ranges[:, 1] >= f_low) & (ranges[:, 0] <= f_high)]
    if len(ranges) < 2:
        raise ValueError(f"fewer than two bands reach {f_low} to {f_high}")

    centres = ranges.mean(axis=1)
    ranges = ranges[np.argsort(centres)]
    centres = np.sort(centres)
    steps = np.diff(centres)
    if np.any(steps <= 0):
        raise ValueError("two bands share a centre, so the overlap has no step")

    overlaps = ranges[:-1, 1] - ranges[1:, 0]
    return float(np.min(100.0 * overlaps / steps))


def nearest_band(frequency_of, target, codes=16):
    """Code nearest target by binary steps and then both neighbours, as band search picks it.

    frequency_of(code) gives a band's frequency. A higher code switches in more
    capacitance, so the frequency falls as the code rises.
    """
    low, high = 0, codes - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency_of(middle) > target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda code: abs(frequency_of(code) - target))


# DIVIDER SLIPS

def slip_count(in_edges, out_edges, ratio):
    """Whole input periods that the divider output slips over the record.

    Each output edge is placed on the input edge train as a fractional edge
    index, and its drift from the first output edge plus k * ratio is
    followed. A slip is counted every time the drift moves a whole input
    period away from the last counted level, so a missing or extra output
    edge counts as ratio slips.
    """
    if int(ratio) != ratio or ratio < 1:
        raise ValueError("ratio must be a positive integer")
    inputs = np.sort(np.asarray(in_edges, dtype=float))
    outputs = np.sort(np.asarray(out_edges, dtype=float))
    if len(inputs) < 2 or len(outputs) < 1:
        raise ValueError("slip_count needs at least two input edges and one output edge")

    low = max(inputs[0], outputs[0])
    high = min(inputs[-1], outputs[-1])
    window = outputs[(outputs >= low) & (outputs <= high)]
    if len(window) < 1 or np.count_nonzero((inputs >= low) & (inputs <= high)) < ratio:
        raise ValueError("input and output edges share no window of one output period")

    position = np.interp(window, inputs, np.arange(len(inputs)))
    drift = position - position[0] - ratio * np.arange(len(window))

    slips = 0
    level = 0
    for value in drift:
        while value - level >= 1:
            level += 1
            slips += 1
        while level - value >= 1:
            level -= 1
            slips += 1

    # A stopped output ends the common window early and would hide the
    # missing edges, so an input run of over two output periods with no
    # output edge at either end counts as missing edges too.
    period = np.median(np.diff(inputs))
    for gap in (outputs[0] - inputs[0], inputs[-1] - outputs[-1]):
        missing = int(np.floor(gap / (ratio * period))) - 1
        if missing > 0:
            slips += missing * ratio
    return int(slips)


def phase_drift(in_edges, out_edges, ratio):
    """Spread of the output edges' places on the input edge train, in input periods.

    Each output edge inside the input record is placed as a fractional input
    edge index, less ratio times its own count. A locked divider gives a
    constant, so the spread is near zero; a pulled one drifts.
    """
    inputs = np.sort(np.asarray(in_edges, dtype=float))
    outputs = np.sort(np.asarray(out_edges, dtype=float))
    inner = outputs[(outputs > inputs[0]) & (outputs < inputs[-1])] if len(inputs) else outputs[:0]
    if len(inner) < 2:
        raise ValueError("phase_drift needs two output edges inside the input record")
    position = np.interp(inner, inputs, np.arange(len(inputs)))
    return float(np.ptp(position - ratio * np.arange(len(inner))))


def edge_offset(ref_edges, edges):
    """Delay of edges after the reference edge before each, as a circular mean, in s.

    Each edge inside the reference record is placed on the reference train as
    a fractional edge index. The fractions are averaged on the circle, so edges
    that sit on either side of a reference edge do not average to half a
    period, and the mean fraction is scaled by the median reference period.
    The result lies in [0, period).
    """
    ref = np.sort(np.asarray(ref_edges, dtype=float))
    found = np.sort(np.asarray(edges, dtype=float))
    if len(ref) < 2:
        raise ValueError("edge_offset needs two reference edges")
    inner = found[(found >= ref[0]) & (found < ref[-1])]
    if len(inner) < 1:
        raise ValueError("no edge inside the reference record")
    fraction = np.interp(inner, ref, np.arange(len(ref))) % 1.0
    angle = np.arctan2(np.mean(np.sin(2 * np.pi * fraction)), np.mean(np.cos(2 * np.pi * fraction)))
    period = float(np.median(np.diff(ref)))
    mean = (angle / (2 * np.pi)) % 1.0
    return float(mean * period if mean < 1.0 else 0.0)


# POWER

def average_power(t, i, v):
    """Average power delivered by a supply, from its ngspice branch current.

    ngspice reports a source's current as negative while it delivers, so the
    result is -mean(v * i), positive for a supply that delivers power.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    v = np.asarray(v, dtype=float)
    if v.ndim == 0:
        v = np.full(t.shape, float(v))
    if t.size == 0 or i.size == 0:
        raise ValueError("average_power needs samples")
    if t.ndim != 1 or i.shape != t.shape or v.shape != t.shape:
        raise ValueError("t, i and v must be 1-D arrays of equal length")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("t must hold two or more strictly increasing samples")

    power = v * i
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(t))
    return float(-energy / (t[-1] - t[0]))


# WHOLE-LOOP CHECKS

def count_errors(vco_edges, fb_edges, divide, least=8):
    """Feedback periods that do not hold exactly divide VCO edges.

    The VCO record must cover every counted period, and at least least
    periods are needed, so a stopped divider or a short run fails.
    """
    vco = np.sort(np.asarray(vco_edges, dtype=float))
    fb = np.sort(np.asarray(fb_edges, dtype=float))
    if len(fb) < least + 1:
        raise ValueError(f"{max(len(fb) - 1, 0)} feedback periods, {least} needed")
    if len(vco) < 2 or vco[0] > fb[0] or vco[-1] < fb[-1]:
        raise ValueError("the VCO edges do not cover the feedback periods")
    counts = np.diff(np.searchsorted(vco, fb))
    return int(np.count_nonzero(counts != divide))


def correction_sign(error, frequency_change, least=0.5e6):
    """1 when the VCO moved against the phase error, -1 when with it, 0 when under least Hz.

    error is fb minus ref, so a positive error (fb lagging) needs the VCO to speed up.
    """
    if not np.isfinite(error) or error == 0:
        raise ValueError(f"no phase error to correct: {error}")
    if abs(frequency_change) < least:
        return 0
    return 1 if np.sign(frequency_change) == np.sign(error) else -1


def duty_cycle(t, v, level):
    """High time of v above level in percent of the period, over the whole periods in the record."""
    rises = edge_times(t, v, level, rising=True)
    falls = edge_times(t, v, level, rising=False)
    if len(rises) < 3:
        raise ValueError(f"only {len(rises)} rising crossings of {level}, three needed")
    periods = np.diff(rises)
    index = np.searchsorted(falls, rises[:-1])
    if np.any(index >= len(falls)) or np.any(falls[np.minimum(index, len(falls) - 1)] > rises[1:]):
        raise ValueError("a period holds no falling crossing")
    return float(100.0 * np.sum(falls[index] - rises[:-1]) / np.sum(periods))


# REFERENCE TONE

def _drift_and_tone(x, values, phase, order):
    """Least-squares fit of a Legendre drift in x, x in [-1, 1], and a tone cos/sin(phase); the tone's phasor."""
    basis = np.column_stack([np.polynomial.legendre.legvander(x, order), np.cos(phase), np.sin(phase)])
    scale = np.linalg.norm(basis, axis=0)
    coefficients, _, rank, _ = np.linalg.lstsq(basis / scale, values, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("drift and tone cannot be told apart in this window")
    cosine, sine = coefficients[-2:] / scale[-2:]
    return complex(cosine, -sine)


def reference_tone(t, v, frequency, start, stop, order=4, samples=400):
    """Complex amplitude A of the tone at frequency in v over [start, stop], so that the tone is Re(A exp(j 2 pi f t)).

    v is resampled with samples points a period, and the tone is fitted together with a Legendre
    drift of the given order. A polynomial detrend ahead of the transform leaves a residue at the
    window's ends that leaks into the tone, and in a loop that is still settling the leak is as
    large as the tone. The window should hold a whole number of periods.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.isfinite(v).all():
        raise ValueError("t and v must be 1-D finite arrays of equal length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    if frequency <= 0 or not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s lies outside the record or is empty")
    periods = (stop - start) * frequency
    if periods < 2:
        raise ValueError(f"window holds {periods:.2f} periods, two or more are needed")

    count = int(round(periods * samples))
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    x = 2 * (grid - start) / (stop - start) - 1
    return _drift_and_tone(x, np.interp(grid, t, v), 2 * np.pi * frequency * grid, order)


def edge_modulation(edges, frequency, start, stop, order=12):
    """Complex amplitude D, in s, of the displacement of the edges in [start, stop] at frequency.

    An edge at time e is displaced by Re(D exp(j 2 pi f e)) from a smooth drift, a Legendre series
    of the given order in the edge's index. A loop that is still settling moves its edges by
    picoseconds over the window against femtoseconds of tone, so the order is higher than a
    voltage needs.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.ndim != 1 or not np.isfinite(edges).all():
        raise ValueError("edges must be finite times")
    inside = edges[(edges >= start) & (edges < stop)]
    if frequency <= 0 or (stop - start) * frequency < 2:
        raise ValueError("the window must hold two or more periods")
    if len(inside) < 4 * (order + 3):
        raise ValueError(f"{len(inside)} edges in the window, {4 * (order + 3)} needed for a drift of order {order}")
    x = np.linspace(-1, 1, len(inside))
    return _drift_and_tone(x, inside, 2 * np.pi * frequency * inside, order)


def fm_displacement(kvco, tone, frequency, carrier):
    """Edge displacement phasor, in s, that a control voltage tone gives an oscillator of gain kvco in Hz/V.

    The excess phase is the integral of kvco times the tone, and an edge that is ahead in phase
    comes early, hence the sign.
    """
    if frequency <= 0 or carrier <= 0:
        raise ValueError("tone and carrier frequencies must be positive")
    return -kvco * tone / (2j * np.pi * frequency * carrier)


def fm_spur_dbc(kvco, amplitude, frequency):
    """Narrow-band FM sideband, in dBc at the oscillator, of a tone of the given amplitude on its control voltage."""
    beta = abs(kvco) * abs(amplitude) / frequency
    if not np.isfinite(beta) or beta <= 0:
        raise ValueError("the spur needs a non-zero gain and amplitude")
    return float(20 * np.log10(beta / 2))


def pm_spur_dbc(displacement, carrier):
    """Narrow-band PM sideband, in dBc, of edges of a clock at carrier displaced by the given amplitude in s."""
    beta = 2 * np.pi * carrier * abs(displacement)
    if not np.isfinite(beta) or beta <= 0:
        raise ValueError("the spur needs a non-zero displacement")
    return float(20 * np.log10(beta / 2))
