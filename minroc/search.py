# ============================================================================
# search.py   Seven-step trim search
# ============================================================================
"""Binary search of the trim code, MSB first, as the tester runs it."""

BITS = 7
TARGET_HZ = 10.0e6
# half a code step above the target, so the residual is within half a step
KEEP_LIMIT_HZ = 10.028e6
KEEP_LIMIT_COUNTS = 1002


def binary_search(measure, keep_limit=KEEP_LIMIT_HZ, bits=BITS):
    """Return (code, trials): keep each bit whose trial reads at most `keep_limit`.

    `measure(code)` returns the frequency (or count) at a code. Codes rise
    with frequency, so the result is the highest code at or under the limit.
    """
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        reading = measure(trial)
        trials.append((trial, reading))
        if reading <= keep_limit:
            code = trial
    return code, trials
