# ============================================================================
# test_search.py   Trim search rule on a geometric code table
# ============================================================================

import numpy as np
import pytest

from minroc import search

STEP = 1.0054


def table(f_code0):
    return f_code0 * STEP ** np.arange(128)


@pytest.mark.parametrize("shift", np.linspace(0.0, 1.0, 11))
def test_residual_within_half_a_step(shift):
    # slide the table across one whole step
    f_code0 = 7.0e6 * STEP ** shift
    codes = table(f_code0)
    code, trials = search.binary_search(lambda c: codes[c])
    assert len(trials) == 7
    error = codes[code] / search.TARGET_HZ - 1
    assert -0.0029 < error <= 0.0028
    assert code == int(np.nonzero(codes <= search.KEEP_LIMIT_HZ)[0].max())


def test_counts_rule_matches_tester_window():
    # 100 us window, count at most 1002 keeps the bit
    codes = table(7.3e6)
    code, _ = search.binary_search(lambda c: int(codes[c] * 100e-6),
                                   keep_limit=search.KEEP_LIMIT_COUNTS)
    assert codes[code] * 100e-6 < 1003
    assert codes[code + 1] * 100e-6 >= 1003


def test_reversed_table_is_caught():
    codes = table(7.0e6)[::-1]
    code, _ = search.binary_search(lambda c: codes[c])
    assert codes[code] > search.KEEP_LIMIT_HZ or code == 127
