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


def test_committed_table_reads_again_from_the_model(shared):
    rows = [row for row in loop.stretch_table() if row["rank"] == 1]
    assert [row["k_over_kc"] for row in rows] == list(loop.SCAN_RATIOS)
    row = next(row for row in rows if row["k_over_kc"] == loop.NOMINAL_K_OVER_KC)
    nominal, stretch, null, kd, _ = loop.nominal()
    assert stretch.start == row["start"]
    reading = loop.lock_reading(replace(nominal, delay=row["delay"]), stretch, null, row["phase"])
    assert reading["lock"] == row["lock"]
    assert sum(reading["slips"]) == row["slips"]
