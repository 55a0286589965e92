import numpy as np
import pytest

from monitor_adc.decimator import (
    CODE_MAX,
    D_OFFSET,
    PAIRS,
    code_from_double_sum,
    decode,
    double_sum,
)


def pattern(nibble):
    return [int(bit) for bit in nibble * 64]


# "1110" repeated: the zeros at k = 3, 7, ..., 255 weigh 255 - k, 8064 in all,
# so D = 32640 - 8064 = 24576 and the code is 2048 + floor(128 * 8256 / 765) = 3429.
KNOWN_STREAM = pattern("1110")
KNOWN_D = 24576
KNOWN_CODE = 3429


def test_known_stream_decodes_to_its_code():
    assert double_sum(KNOWN_STREAM) == KNOWN_D
    assert decode(KNOWN_STREAM) == KNOWN_CODE


def test_reversed_bit_order_is_caught():
    # reversed, the zeros sit at k = 0, 4, ..., 252 and weigh 8256, so D = 24384 and code 3397
    reversed_code = decode(KNOWN_STREAM[::-1])
    assert reversed_code == 3397, f"reversed stream gave {reversed_code}"
    assert reversed_code != KNOWN_CODE, (
        f"reversed stream gives {reversed_code} against {KNOWN_CODE} in order"
    )


@pytest.mark.parametrize(
    "nibble, d_sum, code",
    [
        # alternating streams sit either side of mid-scale, and 2037 rather than 2038
        # shows that negative steps round down
        ("1010", 16384, 2058),
        ("0101", 16256, 2037),
        ("1111", PAIRS, CODE_MAX),
        ("0000", 0, 0),
    ],
)
def test_patterns(nibble, d_sum, code):
    assert double_sum(pattern(nibble)) == d_sum
    assert decode(pattern(nibble)) == code


def test_first_64_ones():
    # D = 64 * 255 - 2016 = 14304, code 2048 + floor(-258048 / 765) = 2048 - 338
    stream = [1] * 64 + [0] * 192
    assert decode(stream) == 1710


def test_last_decision_does_not_count():
    stream = np.array(KNOWN_STREAM)
    stream[-1] ^= 1
    assert double_sum(stream) == KNOWN_D

    stream = np.array(KNOWN_STREAM)
    stream[0] ^= 1
    assert double_sum(stream) == KNOWN_D - 255


@pytest.mark.parametrize(
    "d_sum, code",
    [
        (4079, 0),
        (4080, 0),
        (4086, 1),
        (D_OFFSET - 1, 2047),
        (D_OFFSET, 2048),
        (28554, 4094),
        (28555, 4095),
        (28560, 4095),
    ],
)
def test_code_steps_and_clamps(d_sum, code):
    assert code_from_double_sum(d_sum) == code


def test_accepts_bool_and_numpy_streams():
    as_bool = np.array(KNOWN_STREAM, dtype=bool)
    as_uint8 = np.array(KNOWN_STREAM, dtype=np.uint8)
    assert decode(as_bool) == KNOWN_CODE
    assert decode(as_uint8) == KNOWN_CODE


@pytest.mark.parametrize("length", [0, 1, 255, 257, 512])
def test_wrong_length_fails(length):
    stream = (KNOWN_STREAM * 2)[:length]
    with pytest.raises(ValueError, match="256 decisions"):
        decode(stream)


@pytest.mark.parametrize("bad", [2, -1, 0.5, float("nan")])
@pytest.mark.parametrize("index", [0, 100, 255])
def test_garbled_entry_fails(bad, index):
    stream = list(KNOWN_STREAM)
    stream[index] = bad
    with pytest.raises(ValueError, match=f"decision {index} "):
        decode(stream)


@pytest.mark.parametrize(
    "stream",
    [
        ["1"] * 256,
        [None] + [0] * 255,
        np.zeros((2, 128), dtype=int),
    ],
    ids=["strings", "none", "two-dimensional"],
)
def test_malformed_stream_fails(stream):
    with pytest.raises(ValueError):
        decode(stream)


@pytest.mark.parametrize("d_sum", [-1, PAIRS + 1])
def test_double_sum_out_of_range_fails(d_sum):
    with pytest.raises(ValueError):
        code_from_double_sum(d_sum)
