# ------------------------------------------------------------------------------
# measure.py  lock, phase, decision and frequency readings
# ------------------------------------------------------------------------------

import numpy as np

from alotrack.line import UI


class MeasureError(ValueError):
    """A reading that cannot be made from the data given."""


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("waveform needs two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("waveform time is not monotonic")
    return t, v


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def crossings(t, v, level, direction):
    """Times where v crosses level, direction +1 rising or -1 falling, linearly interpolated."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    t, v = _checked(t, v)
    above = v > level
    if direction > 0:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[hits], v[hits + 1]
    return t[hits] + (level - v0) / (v1 - v0) * (t[hits + 1] - t[hits])


def frequency(edges):
    """Mean frequency from a list of edges of one direction."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise MeasureError("frequency needs at least three edges")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("edges are not increasing")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def force_for(target, forces, frequencies):
    """Control that gives `target`, interpolated (or extrapolated) linearly in ln f."""
    forces = np.asarray(forces, dtype=float)
    logs = np.log(np.asarray(frequencies, dtype=float))
    if len(forces) < 2 or len(forces) != len(logs):
        raise MeasureError("interpolation needs two forced points or more")
    order = np.argsort(logs)
    logs, forces = logs[order], forces[order]
    if np.any(np.diff(logs) <= 0):
        raise MeasureError("forced points must give distinct frequencies")
    goal = np.log(target)
    upper = int(np.clip(np.searchsorted(logs, goal), 1, len(logs) - 1))
    lower = upper - 1
    slope = (forces[upper] - forces[lower]) / (logs[upper] - logs[lower])
    return float(forces[lower] + slope * (goal - logs[lower]))


def gain_at(target, forces, frequencies):
    """VCO gain df/dV at `target`, from the slope of ln f between the forced points around it."""
    low = force_for(target, forces, frequencies)
    high = force_for(target * 1.01, forces, frequencies)
    if not high != low:
        raise MeasureError("forced points give no gain")
    return target * np.log(1.01) / (high - low)


# ------------------------------------------------------------------------------
# Sampling phase
# ------------------------------------------------------------------------------

def sampling_centres(early, late):
    """Frame centres from the E and L top-plate opening edges, each L paired with its E.

    E and L are half a symbol apart; an L edge with no E edge 0.3 to 0.7 UI before it is
    dropped, as is the E edge that has no such L edge. Returns the centres and their L edges.
    """
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if len(early) == 0 or len(late) == 0:
        raise MeasureError("no sampling edges")
    centres, used = [], []
    for edge in late:
        before = early[(early < edge - 0.3 * UI) & (early > edge - 0.7 * UI)]
        if len(before):
            centres.append(0.5 * (before[-1] + edge))
            used.append(edge)
    if not centres:
        raise MeasureError("no E edge pairs with an L edge")
    return np.array(centres), np.array(used)


def symbol_phase(centres, origin):
    """Symbol index and phase in UI (-0.5 to 0.5) of each centre against the grid origin + k UI."""
    position = (np.asarray(centres, dtype=float) - origin) / UI
    index = np.round(position).astype(int)
    return index, position - index


def per_symbol(index, values, count):
    """Value of each symbol 0 .. count-1 from the frames that map to it.

    A symbol that no frame maps to (a slip) repeats the symbol before it. A release that lands
    on a symbol boundary can map its first frame to the symbol before the stretch, so symbol 0
    may take the value of symbol 1; a stretch whose first two symbols have no frame is an error.
    """
    index = np.asarray(index, dtype=int)
    values = np.asarray(values, dtype=float)
    out = np.full(count, np.nan)
    for symbol, value in zip(index, values):
        if 0 <= symbol < count and np.isnan(out[symbol]):
            out[symbol] = value
    seen = np.nonzero(~np.isnan(out))[0]
    if len(seen) == 0 or seen[0] > 1:
        raise MeasureError("no frame maps to the first symbols of the stretch")
    out[:seen[0]] = out[seen[0]]
    for symbol in range(1, count):
        if np.isnan(out[symbol]):
            out[symbol] = out[symbol - 1]
    return out


def window_phase(centres, origin, first, last):
    """Phase of a locked loop over symbols first .. last-1, and what shows that it is locked.

    The frames in the window are counted from the first one, and each frame's phase is read
    against its own count, so the phase is unwrapped inside the window only: a slip before the
    window costs nothing, and a drifting VCO shows as a spread and a frequency error. The mean
    is then folded into -0.5 .. 0.5 UI, so a loop locked half a UI off reads 0.5.
    """
    index, phase = symbol_phase(centres, origin)
    inside = (index >= first) & (index < last)
    if np.count_nonzero(inside) < 0.9 * (last - first):
        raise MeasureError("too few frames in the phase window")
    position = (np.asarray(centres, dtype=float)[inside] - origin) / UI
    frames = np.arange(len(position))
    unwrapped = position - (index[inside][0] + frames)
    period = (position[-1] - position[0]) / frames[-1]
    return {
        "mean_ui": float(wrap_ui(np.mean(unwrapped))),
        "spread_ui": float(np.std(unwrapped)),
        "frame_faults": slips(index, first, last - first),
        "frequency_error_pct": float((1.0 / period - 1.0) * 100.0),
    }


def slips(index, first, count):
    """Symbols first .. first+count-1 that no frame or more than one frame maps to.

    The first symbol without a frame is no slip when the first frame fell on the symbol before,
    which a release near -0.5 UI can do.
    """
    index = np.asarray(index, dtype=int)
    inside = index[(index >= first) & (index < first + count)] - first
    wrong = np.bincount(inside, minlength=count) != 1
    if len(index) and index[0] == first - 1 and not np.any(inside == 0):
        wrong[0] = False
    return int(np.count_nonzero(wrong))


def wrap_ui(value):
    """Phase difference folded into -0.5 .. 0.5 UI."""
    return (np.asarray(value, dtype=float) + 0.5) % 1.0 - 0.5


def wave_difference_null(t, pulse, spacing=0.5 * UI):
    """Centre time, from launch, where an isolated pulse gives equal E and L samples near its peak.

    The characteristic is p(c + spacing/2) - p(c - spacing/2); it is positive before the
    peak and falls through zero once, near the peak.
    """
    t, pulse = _checked(t, pulse)
    peak = t[np.argmax(pulse)]
    if pulse.max() <= 0:
        raise MeasureError("pulse has no positive peak")

    def difference(centre):
        late = np.interp(centre + spacing / 2, t, pulse)
        early = np.interp(centre - spacing / 2, t, pulse)
        return late - early

    low, high = peak - spacing, peak + spacing
    if not (difference(low) > 0 > difference(high)):
        raise MeasureError("characteristic has no falling null around the peak")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if difference(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def decision_values(dpos, dneg):
    """Ternary decisions from the two latched slicer outputs; both high is garbled."""
    dpos = np.asarray(dpos, dtype=bool)
    dneg = np.asarray(dneg, dtype=bool)
    if dpos.shape != dneg.shape:
        raise MeasureError("slicer outputs differ in length")
    values = dpos.astype(int) - dneg.astype(int)
    values[dpos & dneg] = 2
    return values


def decision_errors(indices, values, transmitted, first, last):
    """Errors over symbols first+1 .. last: a wrong, garbled, missing or repeated decision each counts."""
    indices = np.asarray(indices, dtype=int)
    values = np.asarray(values, dtype=int)
    if indices.shape != values.shape:
        raise MeasureError("decision indices and values differ in length")
    if last >= len(transmitted):
        raise MeasureError("stretch runs past the transmitted symbols")
    errors = 0
    for symbol in range(first + 1, last + 1):
        found = values[indices == symbol]
        if len(found) != 1:
            errors += 1
        elif found[0] != transmitted[symbol]:
            errors += 1
    return errors


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def running_mean(values, window):
    values = np.asarray(values, dtype=float)
    if window < 1 or window > len(values):
        raise MeasureError("running-mean window does not fit the record")
    sums = np.cumsum(np.concatenate(([0.0], values)))
    out = np.empty_like(values)
    for index in range(len(values)):
        start = max(0, index + 1 - window)
        out[index] = (sums[index + 1] - sums[start]) / (index + 1 - start)
    return out


def control_band(release_force, reference_force, share=0.05):
    """VCTRL band: a share of the forced-control step from the reference frequency to the release's.

    It is taken from the forced-point measurements, never from the runs' own differences, which
    carry the data pattern.
    """
    step = abs(float(release_force) - float(reference_force))
    if not step > 0:
        raise MeasureError("release and reference forces are equal")
    return share * step


def settle_symbols(difference, band, window=1):
    """First symbol from which the running mean of `difference` stays inside +/- band.

    A record that ends outside the band has not settled and reads as its own length plus one.
    """
    difference = np.asarray(difference, dtype=float)
    if len(difference) == 0 or not np.all(np.isfinite(difference)):
        raise MeasureError("settling needs a finite record")
    if not band > 0:
        raise MeasureError("settling band must be positive")
    inside = np.abs(running_mean(difference, window)) <= band
    if not inside[-1]:
        return len(difference) + 1
    outside = np.nonzero(~inside)[0]
    return 0 if len(outside) == 0 else int(outside[-1] + 1)


def against_reference(control, phase, reference_control, reference_phase, band):
    """Settling of one release read symbol by symbol against the locked reference.

    Returns the VCTRL reading (inside +/- band) and the phase reading (inside 0.05 UI).
    """
    vctrl = settle_symbols(np.asarray(control) - np.asarray(reference_control), band)
    phase_error = wrap_ui(np.asarray(phase) - np.asarray(reference_phase))
    return vctrl, settle_symbols(phase_error, 0.05)


def worse(*readings):
    """The worse of several settling readings (the larger)."""
    if not readings:
        raise MeasureError("nothing to compare")
    return max(readings)


def sample_at(t, v, times):
    """Values of a waveform at given times; a time outside the record is an error."""
    t, v = _checked(t, v)
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise MeasureError("sample time outside the record")
    return np.interp(times, t, v)
