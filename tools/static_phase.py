# ------------------------------------------------------------------------------
# static_phase.py  model terms of the static sampling-phase error
# ------------------------------------------------------------------------------

import argparse
from dataclasses import replace
from pathlib import Path

import numpy as np

from alotrack import line, measure
from model import loop as model

# The breakdown explains the phase runs of the earlier VCO and the phase bench before its
# release at the null (commit d2a7729), so it keeps their K/Kc, release and window.
CORNER_RATIOS = {"tt": 0.158, "ss_cold": 0.178, "ff_hot": 0.142}
SYMBOLS       = 180            # phase bench, one release 1% fast
WINDOW        = (100, 180)
REFERENCE_LEAD = 1000          # symbols a locked reference runs ahead of the stretch
LONG_START    = 30000          # stream symbol where the long locked runs begin
LONG_RUNS     = 20
LONG_SYMBOLS  = 10000
LONG_SETTLE   = 1000
PERCENTILE    = 99
PROBE_OFFSET  = 1e-3           # V per mark
PROBE_DELAY   = 1e-9           # slicer sampling delay, s


class SlicerShift:
    """Line whose frame-centre (slicer) sample is taken `delay` late, thresholds moved by `offset`."""

    def __init__(self, received, delay=0.0, offset=0.0):
        self.received = received
        self.delay = delay
        self.threshold = received.threshold + offset

    def __call__(self, t):
        t = np.array(t, dtype=float)
        t[1] += self.delay
        return self.received(t)


def window_mean(run, origin, first, last):
    return measure.window_phase(run.centres[0], origin, first, last)["mean_ui"]


def bench_release(loop, received, start, phase, null):
    origin = start * model.UI + null
    run = model.run_loop(loop, received, origin + phase * model.UI, SYMBOLS + 4, model.VCO_HZ * 1.01)
    return window_mean(run, origin, *WINDOW)


def locked_window(loop, received, start, null):
    origin = start * model.UI + null
    run = model.run_loop(loop, received, origin - REFERENCE_LEAD * model.UI,
                         REFERENCE_LEAD + SYMBOLS + 4, model.VCO_HZ)
    return window_mean(run, origin, *WINDOW)


def long_phases(loop, received, null):
    """Per-symbol phase of locked runs, one row a run, settling symbols dropped."""
    starts = LONG_START + np.arange(LONG_RUNS) * (LONG_SYMBOLS + LONG_SETTLE + 10)
    origin = starts * model.UI + null
    run = model.run_loop(loop, received, origin, LONG_SYMBOLS + LONG_SETTLE + 4, model.VCO_HZ)
    index, phase = measure.symbol_phase(run.centres, origin[:, None])
    per = model.per_symbol(index, phase, LONG_SETTLE + LONG_SYMBOLS)
    return per[:, LONG_SETTLE:], run, origin


def window_spread(phases, width):
    sums = np.cumsum(np.concatenate((np.zeros((phases.shape[0], 1)), phases), axis=1), axis=1)
    means = (sums[:, width:] - sums[:, :-width]) / width
    return means.ravel()


def mark_levels(received, null, span=20000):
    """Mean of the E and L samples of positive and of negative marks at the null, V about the common mode."""
    marks = np.arange(LONG_START, LONG_START + span)
    centre = marks * model.UI + null
    mean = 0.5 * (received(centre - model.UI / 4) + received(centre + model.UI / 4))
    symbols = received.symbols[marks]
    return float(mean[symbols > 0].mean()), float(mean[symbols < 0].mean())


def null_at_load(farad):
    kept = line.RECEIVER_FARAD
    line.RECEIVER_FARAD = farad
    try:
        pulse = line.ReceivedPulse()
        return measure.wave_difference_null(pulse.t, pulse.v)
    finally:
        line.RECEIVER_FARAD = kept


def corner_terms(name, ratio, shared, table):
    received, null, kd = shared["received"], shared["null"], shared["kd"]
    loop = model.Loop().with_k_over_kc(ratio, kd)
    start, phase = model.bench_stretch(ratio, table)

    # bench stretch, release and locked reference
    release = bench_release(loop, received, start, phase, null)
    reference = locked_window(loop, received, start, null)

    # long locked runs
    phases, _, _ = long_phases(loop, received, null)
    bias = float(phases.mean())
    wander = np.abs(window_spread(phases, WINDOW[1] - WINDOW[0]) - bias)

    # sensitivities
    probe, _, _ = long_phases(replace(loop, offset=PROBE_OFFSET), received, null)
    per_volt = (float(probe.mean()) - bias) / PROBE_OFFSET
    offset_release = bench_release(replace(loop, offset=PROBE_OFFSET), received, start, phase, null)

    late, _, _ = long_phases(loop, SlicerShift(received, delay=PROBE_DELAY), null)
    raised, _, _ = long_phases(loop, SlicerShift(received, offset=0.010), null)
    lowered, _, _ = long_phases(loop, SlicerShift(received, offset=-0.010), null)

    return {
        "corner": name,
        "k_over_kc": ratio,
        "stretch_start": start,
        "release_phase_ui": phase,
        "bench_window_ui": release,
        "locked_window_ui": reference,
        "unsettled_ui": release - reference,
        "stretch_wander_ui": reference - bias,
        "bias_ui": bias,
        "wander_p99_ui": float(np.percentile(wander, PERCENTILE)),
        "per_mv_offset_ui": per_volt * 1e-3,
        "per_mv_offset_release_ui": (offset_release - release) / PROBE_OFFSET * 1e-3,
        "transfer_gain": loop.transfer_gain,
        "g_kd": loop.transfer_gain * kd,
        "slicer_late_1ns_ui": float(late.mean()) - bias,
        "slicer_threshold_up_10mv_ui": float(raised.mean()) - bias,
        "slicer_threshold_down_10mv_ui": float(lowered.mean()) - bias,
    }


def main():
    parser = argparse.ArgumentParser(description="model terms of the static sampling-phase error")
    parser.add_argument("corners", nargs="*", default=list(CORNER_RATIOS))
    parser.add_argument("--load", type=float, nargs="*", default=[2.35e-12, 2.41e-12, 2.47e-12],
                        help="RXIN loads at which the line's null is printed, F")
    parser.add_argument("--table", type=Path, default=model.STRETCH_TABLE,
                        help="stretch table the phase bench chose from")
    options = parser.parse_args()
    shared = model.setting()

    # line and mark levels
    positive, negative = mark_levels(shared["received"], shared["null"])
    print(f"kd_v_per_ui = {shared['kd']:.4f}")
    print(f"mark_level_pos_v = {positive:.4f}")
    print(f"mark_level_neg_v = {negative:.4f}")
    for farad in options.load:
        print(f"null_ns_at_{farad * 1e12:.2f}pf = {null_at_load(farad) * 1e9:.4f}")

    for name in options.corners:
        for key, value in corner_terms(name, CORNER_RATIOS[name], shared, options.table).items():
            if key != "corner":
                print(f"{name}.{key} = {value:.6g}")


if __name__ == "__main__":
    main()
