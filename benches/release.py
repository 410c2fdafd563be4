# ------------------------------------------------------------------------------
# release.py  forced points, hold and stream alignment of a release
# ------------------------------------------------------------------------------

import os
from dataclasses import dataclass, replace

import numpy as np

from alotrack import line, macro, measure
from alotrack.macro import BenchError, Stream, Transient
from model import loop as model

VCO_HZ = 2 * line.BAUD
FORCED_POINTS = (0.32, 0.60, 0.90)       # V, 0.1 V beyond every 20 MHz control
FORCED_SETTLE = 0.3e-6
FORCED_WINDOW = 1.0e-6                   # about 20 VCO periods
HOLD_TOLERANCE = 0.02e6                  # Hz
HOLD_TRIES = 3


@dataclass
class Preparation:
    start: int                 # stream symbol at release
    symbols: np.ndarray        # the whole stream
    phase: float               # release phase set, UI
    ratio: float               # K/Kc from the forced points
    settings: dict             # force of each run, V
    held: dict                 # held frequency of each run, Hz
    firsts: dict               # first frame centre after release in the hold pass, s
    null: float                # null of the copy line's pulse, s from launch


def forced_points(corner, workers):
    runs = [Transient(f"forced_{value:.2f}", FORCED_SETTLE + FORCED_WINDOW, [(0.0, value)])
            for value in FORCED_POINTS]
    results = macro.simulate_all(corner, runs, workers)
    frequencies = [macro.vco_frequency(vectors, corner.vdd, FORCED_SETTLE, FORCED_SETTLE + FORCED_WINDOW)
                   for vectors in results]
    return list(FORCED_POINTS), frequencies


def hold_pass(corner, targets, forces, frequencies, workers):
    """Finds each run's force, checks its held frequency, and records its frames at release."""
    forces, frequencies = list(forces), list(frequencies)
    settings = {name: measure.force_for(target, forces, frequencies) for name, target in targets.items()}
    held, firsts, null = {}, {}, None
    pending = list(targets)
    for attempt in range(HOLD_TRIES):
        runs = [Transient(f"hold_{name}_{attempt}", macro.RELEASE + 0.3e-6, [(0.0, settings[name])])
                for name in pending]
        results = macro.simulate_all(corner, runs, workers)
        still = []
        for name, vectors in zip(pending, results):
            frequency = macro.vco_frequency(vectors, corner.vdd, macro.START_US * 1e-6, macro.RELEASE)
            forces.append(settings[name])
            frequencies.append(frequency)
            held[name] = frequency
            centres, _ = macro.centres(vectors, corner.vdd, macro.RELEASE)
            firsts[name] = centres[0]
            null = macro.null_time(vectors)
            if abs(frequency - targets[name]) > HOLD_TOLERANCE:
                settings[name] = measure.force_for(targets[name], forces, frequencies)
                still.append(name)
        pending = still
        if not pending:
            break
    if pending:
        raise BenchError("held frequency more than 0.02 MHz from its target for "
                         + ", ".join(f"{name} ({held[name] / 1e6:.4f} MHz)" for name in pending))
    return settings, held, firsts, null


def aligned_stream(symbols, release_symbol, first_centre, null, phase):
    """Stream shifted so that the first frame centre after release lies at `phase` of its symbol."""
    before = int(np.floor((first_centre - null - phase * line.UI) / line.UI))
    shift = first_centre - null - phase * line.UI - before * line.UI
    first = release_symbol - before
    if first < 0:
        raise BenchError("stream too short ahead of the release")
    return Stream(symbols[first:], shift), before


def loop_ratio(loop, kd, forces, frequencies):
    """K/Kc of this corner: the model's capacitors and Kd with the VCO gain of the forced points."""
    measured = replace(loop, kvco=measure.gain_at(VCO_HZ, forces, frequencies))
    return measured.k(kd) / measured.kc


def chosen_stretch(ratio):
    """Stream start and release phase: the model's worst at this K/Kc, or ALOTRACK_STRETCH."""
    named = os.environ.get("ALOTRACK_STRETCH")
    if not named:
        return model.bench_stretch(ratio)
    try:
        start, phase = named.split(",")
        return int(start), float(phase)
    except ValueError:
        raise BenchError(f"ALOTRACK_STRETCH must read START,PHASE, not '{named}'") from None


def prepare(corner, targets, workers=1):
    """What every release bench does first: forced points and the corner's K/Kc, the model's
    worst stretch and release phase there, then the hold pass."""
    loop, _, _, kd, symbols = model.nominal()
    forces, frequencies = forced_points(corner, workers)
    ratio = loop_ratio(loop, kd, forces, frequencies)
    start, phase = chosen_stretch(ratio)
    settings, held, firsts, null = hold_pass(corner, targets, forces, frequencies, workers)
    return Preparation(start, symbols, phase, ratio, settings, held, firsts, null)
