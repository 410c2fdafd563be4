# ------------------------------------------------------------------------------
# test_model.py  tests of the sampled-loop model
# ------------------------------------------------------------------------------

import pytest

from model import loop


def test_critical_gain_of_the_termination():
    base = loop.Loop()
    assert base.kc == pytest.approx(2 * (2 * 0.5 + 1.0) / 1.5)
    assert base.transfer_gain == pytest.approx(0.49 / 1.5)


def test_gain_ratio_round_trip():
    base = loop.Loop().with_k_over_kc(0.19, 1.05)
    assert base.k(1.05) / base.kc == pytest.approx(0.19)
    assert base.kvco == pytest.approx(14.8e6, rel=0.01)


def test_vco_law_is_exponential_about_the_centre():
    base = loop.Loop()
    assert base.frequency(0.6) == pytest.approx(20e6)
    assert base.control(20.2e6) > 0.6 > base.control(19.8e6)
    assert base.frequency(base.control(20.2e6)) == pytest.approx(20.2e6)


def test_early_sampling_on_a_positive_mark_slows_the_vco():
    class Ramp:
        threshold = 0.1

        def __call__(self, t):
            # a positive mark whose later sample is higher: sampling early
            return 0.3 + 1e6 * t

    run = loop.run_loop(loop.Loop(), Ramp(), 50e-9, 1, 20e6)
    assert run.decisions[0] == 1
    assert run.controls[0] < run.start_control


def test_nominal_release_locks_inside_the_limit():
    nominal, stretch, null, kd, _ = loop.nominal()
    assert 1.0 < kd < 1.1
    reading = loop.lock_reading(nominal, stretch, null, -0.5)
    assert reading["lock"] <= 150
    assert reading["errors"] == 0
