import numpy as np

CONVERT_CYCLES = 256
PAIRS = CONVERT_CYCLES * (CONVERT_CYCLES - 1) // 2

# code = CODE_MID + floor(STEP_NUM (D - D_OFFSET) / STEP_DEN), clamped
D_OFFSET = 16320
CODE_MID = 2048
CODE_MAX = 4095
STEP_NUM = 128
STEP_DEN = 765


def check_stream(decisions):
    """Return the decisions as an int array, or raise ValueError."""
    stream = np.asarray(decisions)
    if stream.dtype.kind not in "biuf":
        raise ValueError(f"decisions must be numbers 0 or 1, got dtype {stream.dtype}")
    if stream.ndim != 1:
        raise ValueError(f"decisions must be one stream, got shape {stream.shape}")
    if stream.size != CONVERT_CYCLES:
        raise ValueError(f"a conversion has {CONVERT_CYCLES} decisions, got {stream.size}")

    bad = np.flatnonzero((stream != 0) & (stream != 1))
    if bad.size:
        index = int(bad[0])
        raise ValueError(
            f"decision {index} is {stream[index]!r}, not 0 or 1 ({bad.size} bad entries)"
        )
    return stream.astype(np.int64)


def double_sum(decisions):
    """D, the sum over n of the ones among the decisions before n."""
    stream = check_stream(decisions)

    # d[k] is counted once for every later cycle, so d[255] weighs nothing
    weights = np.arange(CONVERT_CYCLES - 1, -1, -1, dtype=np.int64)
    return int(stream @ weights)


def code_from_double_sum(d_sum):
    d_sum = int(d_sum)
    if not 0 <= d_sum <= PAIRS:
        raise ValueError(f"D must lie in 0..{PAIRS}, got {d_sum}")

    code = CODE_MID + (STEP_NUM * (d_sum - D_OFFSET)) // STEP_DEN
    return min(max(code, 0), CODE_MAX)


def decode(decisions):
    """12-bit code of one conversion's decision stream."""
    return code_from_double_sum(double_sum(decisions))
