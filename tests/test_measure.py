# ------------------------------------------------------------------------------
# test_measure.py  tests of the bench readings
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from alotrack import line, measure, raw
from alotrack.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
UI = line.UI


def load_trace(name):
    table = np.genfromtxt(CASES / name, delimiter=",", names=True)
    if np.any(np.isnan(table["difference_v"])):
        raise MeasureError(f"{name} holds a missing or unreadable value")
    return table["difference_v"]


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def square(frequency, stop, step=0.05e-9, delay=0.0):
    t = np.arange(0, stop, step)
    return t, np.where(np.sin(2 * np.pi * frequency * (t - delay)) > 0, 1.2, 0.0)


def test_frequency_of_known_square():
    t, v = square(20.2e6, 2e-6)
    rising = measure.crossings(t, v, 0.6, 1)
    assert measure.frequency(rising) == pytest.approx(20.2e6, rel=1e-3)


def test_rising_and_falling_edges_differ_by_half_period():
    t, v = square(20e6, 1e-6)
    rising = measure.crossings(t, v, 0.6, 1)
    falling = measure.crossings(t, v, 0.6, -1)
    assert falling[0] - rising[0] == pytest.approx(25e-9, abs=0.1e-9)


def test_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.frequency([3e-9, 2e-9, 1e-9])


def test_force_interpolated_in_log_frequency():
    law = lambda v: 20e6 * np.exp(0.75 * (v - 0.6))
    forces = [0.35, 0.6, 0.85]
    assert measure.force_for(20.2e6, forces, [law(v) for v in forces]) == pytest.approx(
        0.6 + np.log(1.01) / 0.75, abs=1e-9)
    assert measure.force_for(19.8e6, forces[::-1], [law(v) for v in forces[::-1]]) == pytest.approx(
        0.6 + np.log(0.99) / 0.75, abs=1e-9)


def test_force_needs_two_distinct_points():
    with pytest.raises(MeasureError):
        measure.force_for(20e6, [0.6], [20e6])
    with pytest.raises(MeasureError):
        measure.force_for(20e6, [0.5, 0.6], [20e6, 20e6])


# ------------------------------------------------------------------------------
# Sampling phase
# ------------------------------------------------------------------------------

def test_centre_is_midpoint_of_paired_edges():
    early = np.array([0.0, 100e-9, 200e-9])
    late = early + 50e-9
    centres, used = measure.sampling_centres(early, late)
    assert np.allclose(centres, early + 25e-9)
    assert np.allclose(used, late)


def test_swapped_edges_do_not_pair():
    early = np.array([0.0, 100e-9])
    with pytest.raises(MeasureError):
        measure.sampling_centres(early + 50e-9 + 100e-9, early)


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_phase_sign_follows_the_centre(offset):
    origin = 0.97 * UI
    centres = origin + (np.arange(5) + offset) * UI
    index, phase = measure.symbol_phase(centres, origin)
    assert np.array_equal(index, np.arange(5))
    assert np.allclose(phase, offset)


def test_null_of_symmetric_pulse_is_its_peak():
    t = np.linspace(0, 4 * UI, 4001)
    pulse = np.maximum(0, 1 - np.abs(t - 1.5 * UI) / UI)
    assert measure.wave_difference_null(t, pulse) == pytest.approx(1.5 * UI, abs=1e-12)


def test_null_of_skewed_pulse():
    # rises over 1 UI, falls over 3 UI from a peak at 1 UI; p(c + UI/4) = p(c - UI/4) at c = 1.125 UI
    t = np.linspace(0, 5 * UI, 5001)
    pulse = np.where(t < UI, t / UI, np.maximum(0, 1 - (t - UI) / (3 * UI)))
    assert measure.wave_difference_null(t, pulse) == pytest.approx(1.125 * UI, abs=1e-12)


def test_null_of_line_pulse_lies_near_its_peak():
    pulse = line.ReceivedPulse()
    null = measure.wave_difference_null(pulse.t, pulse.v)
    peak = pulse.t[np.argmax(pulse.v)]
    assert abs(null - peak) < 0.2 * UI
    assert pulse.peak == pytest.approx(0.33, abs=0.01)


def test_null_needs_a_pulse():
    t = np.linspace(0, 4 * UI, 100)
    with pytest.raises(MeasureError):
        measure.wave_difference_null(t, -np.ones_like(t))


def test_per_symbol_repeats_over_a_slip():
    values = measure.per_symbol([0, 1, 3], [0.1, 0.2, 0.3], 4)
    assert np.allclose(values, [0.1, 0.2, 0.2, 0.3])


def test_per_symbol_release_on_a_boundary():
    # the first frame maps to the symbol before the stretch, the second to symbol 1
    values = measure.per_symbol([-1, 1, 2], [0.49, -0.48, -0.45], 3)
    assert np.allclose(values, [-0.48, -0.48, -0.45])
    with pytest.raises(MeasureError):
        measure.per_symbol([2, 3], [0.1, 0.2], 4)


def test_wrap_folds_into_one_ui():
    assert np.allclose(measure.wrap_ui([0.98, -0.98, 0.2]), [-0.02, 0.02, 0.2])


def frame_centres(phase, count=180, period=UI, origin=1e-6, slip_at=None, seed=5, scatter=0.01):
    """Frame centres of a loop at a phase (UI); one symbol skipped at `slip_at` if given."""
    rng = np.random.default_rng(seed)
    symbols = np.arange(count + 1)
    if slip_at is not None:
        symbols = np.concatenate([symbols[:slip_at], symbols[slip_at + 1:]])
    return origin + symbols * period + (phase + scatter * rng.standard_normal(len(symbols))) * UI


def test_locked_window_reads_its_phase():
    window = measure.window_phase(frame_centres(0.012), 1e-6, 100, 180)
    assert window["mean_ui"] == pytest.approx(0.012, abs=0.004)
    assert window["spread_ui"] == pytest.approx(0.01, abs=0.003)
    assert window["frame_faults"] == 0
    assert abs(window["frequency_error_pct"]) < 0.01


@pytest.mark.parametrize("phase", [0.03, -0.03])
def test_window_phase_keeps_its_sign(phase):
    assert np.sign(measure.window_phase(frame_centres(phase), 1e-6, 100, 180)["mean_ui"]) == np.sign(phase)


def test_drifting_loop_fails_the_lock_proof():
    # 0.4% fast: the phase walks 0.32 UI across the window
    window = measure.window_phase(frame_centres(0.0, period=UI / 1.004), 1e-6, 100, 180)
    assert window["frequency_error_pct"] > 0.1
    assert window["spread_ui"] > 0.05


def test_loop_locked_half_a_ui_off_fails():
    window = measure.window_phase(frame_centres(0.49), 1e-6, 100, 180)
    assert abs(window["mean_ui"]) > 0.45


def test_slip_before_symbol_twenty_passes():
    window = measure.window_phase(frame_centres(0.012, slip_at=12), 1e-6, 100, 180)
    assert window["mean_ui"] == pytest.approx(0.012, abs=0.004)
    assert window["frame_faults"] == 0


def test_window_needs_its_frames():
    with pytest.raises(MeasureError):
        measure.window_phase(frame_centres(0.0, count=120), 1e-6, 100, 180)


def test_slips_count_missing_and_doubled_symbols():
    assert measure.slips([0, 1, 2, 4, 5, 5, 6], 0, 7) == 2
    assert measure.slips([-1, 0, 1, 2, 3], 0, 4) == 0
    assert measure.slips([-1, 1, 2, 3], 0, 4) == 0
    assert measure.slips([1, 2, 3], 0, 4) == 1


def test_vco_gain_from_the_forced_points():
    law = lambda v: 20e6 * np.exp(0.8 * (v - 0.55))
    forces = [0.25, 0.55, 0.85]
    gain = 20e6 * 0.8
    assert measure.gain_at(20e6, forces, [law(v) for v in forces]) == pytest.approx(gain, rel=1e-3)
    assert measure.gain_at(20e6, forces[::-1], [law(v) for v in forces[::-1]]) == pytest.approx(gain, rel=1e-3)


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def test_decision_errors_count_wrong_missing_and_repeated():
    sent = np.array([0, 1, 0, -1, 1, 0, -1])
    index = np.array([0, 1, 2, 3, 4, 5, 6])
    values = sent.copy()
    assert measure.decision_errors(index, values, sent, 0, 6) == 0
    values[3] = 1
    assert measure.decision_errors(index, values, sent, 0, 6) == 1
    assert measure.decision_errors(index[[0, 1, 2, 4, 5, 6]], sent[[0, 1, 2, 4, 5, 6]], sent, 0, 6) == 1
    assert measure.decision_errors(np.r_[index, 5], np.r_[sent, 0], sent, 0, 6) == 1


def test_decision_values_from_latches():
    values = measure.decision_values([1, 0, 0, 1], [0, 1, 0, 1])
    assert list(values) == [1, -1, 0, 2]


def test_decision_errors_need_the_transmitted_stretch():
    with pytest.raises(MeasureError):
        measure.decision_errors([0], [0], [0, 0], 0, 5)


# ------------------------------------------------------------------------------
# Settling and worst
# ------------------------------------------------------------------------------

def test_synthetic_lock_trace_settles_at_known_symbol():
    trace = load_trace("lock_trace.csv")
    assert measure.settle_symbols(trace, 0.665e-3) == 68
    assert measure.settle_symbols(-trace, 0.665e-3) == 68
    assert measure.settle_symbols(trace, 2 * 0.665e-3) < 68


@pytest.mark.parametrize("forces", [(0.6133, 0.6), (0.6, 0.6133)])
def test_control_band_is_five_percent_of_the_forced_step(forces):
    assert measure.control_band(*forces) == pytest.approx(0.665e-3, rel=1e-6)


def test_control_band_needs_two_forces():
    with pytest.raises(MeasureError):
        measure.control_band(0.6, 0.6)


def test_unsettled_trace_reads_past_its_end():
    trace = np.r_[np.zeros(10), 1.0]
    assert measure.settle_symbols(trace, 0.5) == 12


def test_running_mean_settles_sooner_on_pattern():
    trace = 1e-3 * np.where(np.arange(100) % 2, 1.0, -1.0)
    assert measure.settle_symbols(trace, 0.5e-3) == 101
    assert measure.settle_symbols(trace, 0.5e-3, window=2) == 1


def test_release_read_against_the_reference():
    reference = np.zeros(100)
    control = np.where(np.arange(100) < 30, 2e-3, 0.1e-3)
    phase = np.where(np.arange(100) < 12, 0.2, 0.98)   # 0.98 UI wraps to -0.02
    vctrl, phase_reading = measure.against_reference(control, phase, reference, reference, 0.665e-3)
    assert (vctrl, phase_reading) == (30, 12)


@pytest.mark.parametrize("pair", [(40, 75), (75, 40)])
def test_worse_release_is_picked_in_both_orders(pair):
    assert measure.worse(*pair) == 75


def test_garbled_trace_fails():
    with pytest.raises(MeasureError):
        load_trace("garbled_trace.csv")
    with pytest.raises(MeasureError):
        measure.settle_symbols([0.0, np.nan], 1.0)
    with pytest.raises(MeasureError):
        measure.settle_symbols([], 1.0)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, 1)
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5, 1)
    with pytest.raises(MeasureError):
        measure.sample_at([0, 1], [0, 1], [2.0])


def test_raw_reader_rejects_missing_and_cut_files(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 4\nVariables:\n\t0\ttime\ttime\n"
                    b"\t1\tv(a)\tvoltage\nBinary:\n" + np.zeros(3).tobytes())
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_raw_reader_reads_vectors(tmp_path):
    good = tmp_path / "good.raw"
    data = np.array([[0.0, 1.0], [1e-9, 2.0]])
    good.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                     b"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + data.tobytes())
    vectors = raw.read(good)
    assert np.allclose(vectors["v(a)"], [1.0, 2.0])
