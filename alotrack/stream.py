# ------------------------------------------------------------------------------
# stream.py  scrambled bipolar test stream
# ------------------------------------------------------------------------------

import numpy as np

TAPS = (20, 3)
SEED = 0xFFFFF


def scrambled_bits(count, seed=SEED):
    """Output of the x^20 + x^3 + 1 scrambler with an all-zero payload."""
    state = seed & ((1 << TAPS[0]) - 1)
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> (TAPS[0] - 1)) ^ (state >> (TAPS[1] - 1))) & 1
        state = ((state << 1) | bit) & ((1 << TAPS[0]) - 1)
        bits[index] = bit
    return bits


def bipolar(bits):
    """Dicode coder b(k) = a(k) - a(k-1), so marks alternate in sign."""
    bits = np.asarray(bits, dtype=np.int8)
    previous = np.concatenate(([0], bits[:-1]))
    return (bits - previous).astype(np.int8)


def symbols(count, seed=SEED):
    return bipolar(scrambled_bits(count, seed))


def longest_zero_run(values):
    best = run = 0
    for value in values:
        run = run + 1 if value == 0 else 0
        best = max(best, run)
    return best


def find_stretch(stream, start_after, first, last, zeros=10):
    """First index s >= start_after whose symbols s+first .. s+last hold a run of `zeros` zeros."""
    for start in range(start_after, len(stream) - last):
        if longest_zero_run(stream[start + first:start + last]) >= zeros:
            return start
    raise ValueError("no stretch with the zero run in the stream")
