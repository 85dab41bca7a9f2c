import numpy as np

PRBS7_PERIOD = 127
PRBS31_WINDOW = 2 ** 15
PATTERN_1100 = (1, 1, 0, 0)


def fibonacci(count, order, tap, seed):
    """Bits of x^order + x^tap + 1, taken from the last stage of a Fibonacci register."""
    mask = (1 << order) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"a seed must be a nonzero {order}-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bits[index] = (state >> (order - 1)) & 1
        feedback = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & mask
    return bits


def prbs7(count, seed=0x7F):
    return fibonacci(count, 7, 6, seed)


def pattern1100(count):
    return np.resize(np.array(PATTERN_1100, dtype=np.int8), count)


def prbs31(count, seed=0x7FFFFFFF):
    return fibonacci(count, 31, 28, seed)
