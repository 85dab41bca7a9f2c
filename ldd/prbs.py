import numpy as np

PRBS7_PERIOD = 127
PRBS31_WINDOW = 2 ** 15
PATTERN_1100 = (1, 1, 0, 0)


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, taken from the last stage of a Fibonacci register."""
    if not 0 < seed < 0x80:
        raise ValueError("a PRBS7 seed must be a nonzero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bits[index] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def pattern1100(count):
    return np.resize(np.array(PATTERN_1100, dtype=np.int8), count)


def prbs31(count, seed=0x7FFFFFFF):
    """Bits of x^31 + x^28 + 1, taken from the last stage of a Fibonacci register."""
    if not 0 < seed < 0x80000000:
        raise ValueError("a PRBS31 seed must be a nonzero 31-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bits[index] = (state >> 30) & 1
        feedback = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | feedback) & 0x7FFFFFFF
    return bits
