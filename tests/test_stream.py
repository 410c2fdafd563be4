# ------------------------------------------------------------------------------
# test_stream.py  tests of the test stream and the line model
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from alotrack import line, stream


def test_scrambler_period_is_maximal():
    # x^20 + x^3 + 1 is primitive: the state recurs after 2^20 - 1 bits and not within 1000
    bits = stream.scrambled_bits(2 ** 20 + 40)
    period = 2 ** 20 - 1
    assert np.array_equal(bits[:40], bits[period:period + 40])
    assert not np.array_equal(bits[:40], bits[1000:1040])


def test_scrambler_recurrence():
    bits = stream.scrambled_bits(200).astype(int)
    k = np.arange(20, 200)
    assert np.array_equal(bits[k], bits[k - 20] ^ bits[k - 3])


def test_marks_alternate_and_half_the_symbols_are_marks():
    symbols = stream.symbols(20000)
    marks = symbols[symbols != 0]
    assert np.all(marks[1:] != marks[:-1])
    assert np.mean(symbols != 0) == pytest.approx(0.5, abs=0.02)


def test_stretch_holds_the_zero_run():
    symbols = stream.symbols(3000)
    start = stream.find_stretch(symbols, 240, 20, 150)
    assert stream.longest_zero_run(symbols[start + 20:start + 150]) >= 10
    with pytest.raises(ValueError):
        stream.find_stretch(symbols[:400], 240, 20, 150, zeros=30)


def test_line_loss_and_peak():
    assert line.gain_db(5e6) == pytest.approx(-6.0, abs=0.1)
    assert line.gain_db(1e3) == pytest.approx(0.0, abs=0.01)
    assert line.ReceivedPulse().peak == pytest.approx(0.33, abs=0.01)


def test_received_stream_is_the_sum_of_pulses():
    pulse = line.ReceivedPulse()
    times = np.array([1.0, 1.5, 2.5]) * line.UI
    single = line.received(np.array([1, 0, 0]), times, pulse)
    double = line.received(np.array([1, -1, 0]), times, pulse)
    assert np.allclose(single, pulse(times))
    assert np.allclose(double, pulse(times) - pulse(times - line.UI))
