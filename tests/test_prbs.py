import numpy as np
import pytest

from ldd.prbs import PRBS31_WINDOW, prbs7, prbs31


def test_prbs31_first_bits_from_the_all_ones_seed():
    # x^31 + x^28 + 1: each bit is the sum of the bits 31 and 28 places before it
    expected = [1] * 31 + [0] * 28 + [1] * 3 + [0] * 25 + [1] * 6
    assert prbs31(len(expected)).tolist() == expected


def test_prbs31_follows_its_recurrence_over_the_window():
    bits = prbs31(PRBS31_WINDOW).astype(int)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert abs(bits.mean() - 0.5) < 0.01


def test_prbs31_is_not_prbs7():
    assert not np.array_equal(prbs31(254), prbs7(254))


@pytest.mark.parametrize("seed", [0, 2 ** 31])
def test_prbs31_rejects_a_bad_seed(seed):
    with pytest.raises(ValueError, match="seed"):
        prbs31(10, seed)
