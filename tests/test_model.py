# ------------------------------------------------------------------------------
# test_model.py  tests of the sampled-loop model
# ------------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from alotrack import measure
from model import loop


class Ramp:
    """A line that rises at `slope` V/s from `level`, so one mark gives VL - VE = slope/f."""

    threshold = 0.1

    def __init__(self, level, slope):
        self.level = level
        self.slope = slope

    def __call__(self, t):
        return self.level + self.slope * (np.asarray(t) - 50e-9)


@pytest.fixture(scope="module")
def shared():
    return loop.setting()


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def test_critical_gain_and_transfer_gain_of_the_chosen_capacitors():
    base = loop.Loop()
    assert base.kc == pytest.approx(2 * (2 * 0.25 + 1.5) / 1.75)
    assert base.transfer_gain == pytest.approx(0.5 / 1.75)
    assert base.centre_share == pytest.approx(1 / 10.5)


def test_critical_gain_and_transfer_gain_follow_the_capacitors():
    other = loop.Loop(c1=0.5e-12, ct=1.5e-12, cu=1.0e-12, ccen=12e-12)
    assert other.kc == pytest.approx(2.5)
    assert other.transfer_gain == pytest.approx(0.25)
    assert other.centre_share == pytest.approx(1 / 9)


def test_gain_ratio_round_trip():
    base = loop.Loop().with_k_over_kc(0.19, 1.05)
    assert base.k(1.05) / base.kc == pytest.approx(0.19)
    assert base.kvco == pytest.approx(0.19 * (4 / 1.75) * 10e6 / ((0.5 / 1.75) * 1.05))


def test_vco_law_is_exponential_about_the_centre():
    base = loop.Loop()
    assert base.frequency(0.6) == pytest.approx(20e6)
    assert base.control(20.2e6) > 0.6 > base.control(19.8e6)
    assert base.frequency(base.control(20.2e6)) == pytest.approx(20.2e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_update_moves_the_control_by_its_charge_over_c1_plus_ct(sign):
    base = loop.Loop()
    slope = 2e6
    run = loop.run_loop(base, Ramp(sign * 0.3, sign * slope), 50e-9, 1, 20e6)
    assert run.decisions[0, 0] == sign

    # sampling early on either mark slows the VCO
    step = (base.cu / 2) * (slope / 20e6) / (base.c1 + base.ct)
    assert run.controls[0, 0] - run.start_control[0] == pytest.approx(-step, rel=1e-9)


def test_a_zero_leaves_the_control_alone():
    run = loop.run_loop(loop.Loop(), Ramp(0.0, 2e6), 50e-9, 1, 20.2e6)
    assert run.decisions[0, 0] == 0
    assert run.controls[0, 0] == run.start_control[0]


# ------------------------------------------------------------------------------
# Acquisition aids
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_bound_clips_the_first_marks_and_no_later_one(sign):
    base = loop.Loop()
    bounded = replace(base, bound=0.05, bound_marks=2)
    line = Ramp(sign * 0.3, sign * 2e6)                  # 0.1 V of wave difference a mark
    runs = {marks: loop.run_loop(replace(bounded, bound_marks=marks), line, 50e-9, 3, 20e6)
            for marks in (0, 2, 3)}
    start = runs[2].start_control[0]
    total = base.c1 + base.ct

    # first two updates carry (Cu/2) x 0.05 V, the CT term of the second included
    first = start - (base.cu / 2) * 0.05 / total
    centre = (base.ct * first + base.ccen * start) / (base.ct + base.ccen)
    second = (base.c1 * (first - loop.VREF) + base.ct * (centre - loop.VREF)
              - (base.cu / 2) * 0.05) / total + loop.VREF
    assert runs[2].controls[0, :2] == pytest.approx([first, second], abs=1e-12)
    assert runs[2].controls[0, 0] - start == pytest.approx(-bounded.transfer_gain * 0.05, rel=1e-9)

    # the third mark is passed whole
    assert abs(runs[2].controls[0, 0] - start) < abs(runs[0].controls[0, 0] - start)
    assert runs[2].controls[0, 2] != pytest.approx(runs[3].controls[0, 2], abs=1e-6)


def test_bound_leaves_a_small_update_alone():
    line = Ramp(0.3, 2e6)
    plain = loop.run_loop(loop.Loop(), line, 50e-9, 4, 20e6)
    bounded = loop.run_loop(replace(loop.Loop(), bound=0.2, bound_marks=3), line, 50e-9, 4, 20e6)
    assert np.array_equal(plain.controls, bounded.controls)


def test_skip_treats_a_large_first_mark_as_a_zero_but_slices_it():
    line = Ramp(0.3, 2e6)
    skipping = replace(loop.Loop(), bound=0.05, bound_marks=2, bound_skip=True)
    run = loop.run_loop(skipping, line, 50e-9, 3, 20e6)
    assert run.decisions[0].tolist() == [1, 1, 1]
    assert run.controls[0, :2].tolist() == [run.start_control[0]] * 2
    assert run.controls[0, 2] < run.start_control[0]

    # a mark within the bound is transferred whole
    plain = loop.run_loop(loop.Loop(), line, 50e-9, 3, 20e6)
    wide = loop.run_loop(replace(skipping, bound=0.2), line, 50e-9, 3, 20e6)
    assert np.array_equal(plain.controls, wide.controls)


def test_every_named_aid_is_an_option_of_the_loop(shared):
    assert loop.AIDS["none"] == {}
    for aid in loop.AIDS:
        aided = loop.scan_loop(0.17, 0.4, aid, shared["kd"])
        assert aided.delay == 0.4
        assert aided.k(shared["kd"]) / aided.kc == pytest.approx(0.17)


def test_early_share_moves_the_centre_by_its_own_share():
    base = loop.Loop()
    early = replace(base, early_ccen=3e-12, early_marks=3)
    line = Ramp(0.3, 2e6)
    plain = loop.run_loop(base, line, 50e-9, 2, 20e6)
    aided = loop.run_loop(early, line, 50e-9, 2, 20e6)
    start, first = plain.start_control[0], plain.controls[0, 0]
    assert aided.controls[0, 0] == first

    # the second update differs only by CT's term, the centre after the first share
    centre_plain = (base.ct * first + base.ccen * start) / (base.ct + base.ccen)
    centre_aided = (base.ct * first + 3e-12 * start) / (base.ct + 3e-12)
    expected = base.ct * (centre_aided - centre_plain) / (base.c1 + base.ct)
    assert aided.controls[0, 1] - plain.controls[0, 1] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("section, marks", [(14.25e-12, 4), (3e-12, 1), (0.0, 0)])
def test_early_share_that_joins_at_once_is_the_plain_loop(section, marks):
    line = Ramp(-0.3, -2e6)
    plain = loop.run_loop(loop.Loop(), line, 50e-9, 4, 19.8e6)
    aided = loop.run_loop(replace(loop.Loop(), early_ccen=section, early_marks=marks), line, 50e-9, 4, 19.8e6)
    assert aided.controls == pytest.approx(plain.controls, abs=1e-12)


# ------------------------------------------------------------------------------
# Scan summary
# ------------------------------------------------------------------------------

def known_readings():
    lock = np.arange(30).reshape(2, 5, 3) * 10.0          # 0 to 290, delay by start by phase
    lock[0, 1, 2] = 300                                    # worst, at the first delay
    return lock


@pytest.mark.parametrize("reverse", [False, True])
def test_scan_summary_of_known_readings(reverse):
    lock = known_readings()
    starts, delays, phases = np.array([100, 150, 200, 250, 300]), [0.3, 0.4], np.array([-0.5, 0.0, 0.45])
    if reverse:
        lock, starts, delays, phases = lock[::-1, ::-1, ::-1], starts[::-1], delays[::-1], phases[::-1]
    found = loop.scan_summary(lock, starts, delays, phases)
    assert found["median"] == 155.0
    assert found["p99"] == pytest.approx(290 + 0.71 * 10)
    assert (found["worst"], found["start"], found["phase"], found["delay"]) == (300, 150, 0.45, 0.3)
    assert found["over"] == 15                             # 160 to 290, and 300
    assert found["starts_over"] == 5
    assert found["over_margin"] == 18


def test_scan_summary_picks_the_first_of_two_equal_worst():
    lock = np.zeros((1, 3, 2))
    lock[0, 0, 1] = lock[0, 2, 0] = 200
    found = loop.scan_summary(lock, np.array([10, 20, 30]), [0.3], np.array([-0.5, 0.0]))
    assert (found["worst"], found["start"], found["phase"], found["over"], found["starts_over"]) == (200, 10, 0.0, 2, 2)


def test_scan_starts_cover_one_period_exactly():
    starts = loop.scan_starts(50)
    assert starts[0] == loop.REFERENCE_LEAD + 10
    assert starts[-1] < starts[0] + loop.PERIOD <= starts[-1] + 50
    assert starts[-1] + loop.STRETCH + 4 < loop.STREAM_LENGTH


# ------------------------------------------------------------------------------
# Batch against single runs and the bench's reading code
# ------------------------------------------------------------------------------

def test_batch_gives_exactly_the_runs_of_batches_of_one(shared):
    base = loop.Loop().with_k_over_kc(0.19, shared["kd"])
    firsts = 3000 * loop.UI + shared["null"] + np.array([-0.5, -0.15, 0.25, 0.45]) * loop.UI
    holds = np.array([20.2e6, 19.8e6, 20.2e6, 19.8e6])
    batch = loop.run_loop(base, shared["received"], firsts, 60, holds)
    for row, (first, hold) in enumerate(zip(firsts, holds)):
        single = loop.run_loop(base, shared["received"], first, 60, hold)
        for name in ("centres", "controls", "updates", "decisions"):
            assert np.array_equal(getattr(single, name)[0], getattr(batch, name)[row])


def test_batch_readings_equal_single_readings(shared):
    base = loop.Loop().with_k_over_kc(0.17, shared["kd"])
    starts, phases = [1200, 5310], [-0.5, 0.0, 0.45]
    batch = loop.read_releases(base, shared["received"], shared["null"], starts, phases)
    for row, start in enumerate(starts):
        stretch = loop.Stretch(shared["symbols"], start, shared["received"])
        for column, phase in enumerate(phases):
            single = loop.lock_reading(base, stretch, shared["null"], phase)
            assert single["lock"] == batch["lock"][row, column]
            assert single["slips"] == list(batch["slips"][row, column])
            assert single["errors"] == batch["errors"][row, column]


def test_batch_reading_code_matches_the_bench_reading_code(shared):
    base = replace(loop.Loop().with_k_over_kc(0.21, shared["kd"]), delay=0.4)
    origin = np.array([2000, 2000, 7000, 7000]) * loop.UI + shared["null"]
    run = loop.run_loop(base, shared["received"], origin + np.array([-0.5, 0.4, -0.45, 0.2]) * loop.UI,
                        loop.STRETCH + 4, np.array([20.2e6, 19.8e6, 19.8e6, 20.2e6]))
    phases, controls, index = loop.symbols_of(run, origin)
    transmitted = np.array([shared["symbols"][start:start + loop.STRETCH] for start in (2000, 2000, 7000, 7000)])
    errors = loop.decision_errors(index, run.decisions, transmitted)
    for row in range(4):
        single_index, single_phase = measure.symbol_phase(run.centres[row], origin[row])
        expected = measure.per_symbol(single_index, single_phase, loop.STRETCH)
        assert np.array_equal(phases[row], expected)
        times = origin[row] + np.arange(loop.STRETCH) * loop.UI
        position = np.searchsorted(run.updates[row], times, side="right") - 1
        expected = np.where(position >= 0, run.controls[row][np.maximum(position, 0)], run.start_control[row])
        assert np.array_equal(controls[row], expected)
        assert errors[row] == measure.decision_errors(single_index, run.decisions[row], transmitted[row],
                                                      loop.DECIDE_AFTER, loop.STRETCH - 1)
        difference = controls[row] - controls[0]
        for band in (1e-4, 1e-3, 1e-2):
            assert loop.settle(difference[None, :], band)[0] == measure.settle_symbols(difference, band)


def test_settling_reading_on_a_known_trace():
    trace = np.concatenate((np.full(37, 0.5), np.full(20, 0.01)))
    trace[10] = -0.5
    assert loop.settle(np.vstack((trace, trace[::-1])), 0.05).tolist() == [37, 58]


@pytest.mark.parametrize("index, slips", [
    ([0, 1, 2, 3, 4], 0),
    ([-1, 1, 2, 3, 4], 0),
    ([0, 1, 2, 4, 5], 1),
    ([0, 1, 1, 2, 3, 4], 1),
    ([1, 2, 3, 4, 5], 1),
    ([0, 2, 4], 2),
])
def test_cycle_slips_count_symbols_with_no_frame_or_two(index, slips):
    assert loop.cycle_slips(np.array([index]), 5)[0] == slips


def test_a_release_with_no_frame_on_its_first_symbols_fails():
    with pytest.raises(measure.MeasureError):
        loop.per_symbol(np.array([[2, 3, 4]]), np.zeros((1, 3)), 5)


# ------------------------------------------------------------------------------
# Stretch table
# ------------------------------------------------------------------------------

def write_table(path, locks):
    lines = ["# generated for a test", "k_over_kc,rank,start,phase_ui,delay,lock_symbols,slips"]
    for ratio, start, lock in zip((0.15, 0.17, 0.19), (1000, 2000, 3000), locks):
        lines.append(f"{ratio:.2f},1,{start},-0.45,0.3,{lock},0")
        lines.append(f"{ratio:.2f},2,{start + 10},+0.45,0.4,{lock - 5},0")
    path.write_text("\n".join(lines) + "\n")


def test_bench_stretch_takes_the_worse_neighbour_in_both_orders(tmp_path):
    table = tmp_path / "stretches.csv"
    write_table(table, (100, 90, 95))
    assert loop.bench_stretch(0.16, table) == (1000, -0.45)
    assert loop.bench_stretch(0.18, table) == (3000, -0.45)
    write_table(table, (90, 100, 95))
    assert loop.bench_stretch(0.16, table) == (2000, -0.45)
    assert loop.bench_stretch(0.18, table) == (2000, -0.45)
    assert loop.bench_stretch(0.17, table) == (2000, -0.45)
    assert loop.bench_stretch(0.30, table) == (3000, -0.45)


def test_bench_stretch_fails_on_a_garbled_table(tmp_path):
    table = tmp_path / "stretches.csv"
    table.write_text("k_over_kc,rank,start\n0.15,1,x\n")
    with pytest.raises((KeyError, ValueError)):
        loop.bench_stretch(0.15, table)


def test_check_stretches_sends_the_worst_to_the_nearest_corner(tmp_path):
    table = tmp_path / "stretches.csv"
    lines = ["# generated for a test", "k_over_kc,rank,start,phase_ui,delay,lock_symbols,slips",
             "0.15,1,1000,-0.45,0.3,170,0", "0.15,2,2000,+0.40,0.3,150,1", "0.19,1,2000,-0.50,0.4,181,3",
             "0.19,2,4000,+0.45,0.3,160,0", "0.23,1,3000,-0.40,0.3,181,5"]
    table.write_text("\n".join(lines) + "\n")
    assert loop.check_stretches({"low": 0.15, "high": 0.19}, path=table) == [
        "high 2000,-0.50 0.19", "high 3000,-0.40 0.23", "low 1000,-0.45 0.15"]
    assert loop.check_stretches({"low": 0.205, "high": 0.235}, path=table) == [
        "high 3000,-0.40 0.23", "low 2000,-0.50 0.19", "low 1000,-0.45 0.15"]


def test_committed_table_reads_again_from_the_model(shared):
    rows = [row for row in loop.stretch_table() if row["rank"] == 1]
    assert [row["k_over_kc"] for row in rows] == list(loop.SCAN_RATIOS)
    row = next(row for row in rows if row["k_over_kc"] == loop.NOMINAL_K_OVER_KC)
    nominal, stretch, null, kd, _ = loop.nominal()
    assert stretch.start == row["start"]
    reading = loop.lock_reading(replace(nominal, delay=row["delay"]), stretch, null, row["phase"])
    assert reading["lock"] == row["lock"]
    assert sum(reading["slips"]) == row["slips"]
