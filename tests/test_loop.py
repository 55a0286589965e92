import numpy as np
import pytest

from monitor_adc.decimator import decode
from monitor_adc.loop import RESIDUE_DIVIDER, LoopResult, rebuild_vin, run_loop

SWING_LIMIT = 0.40

# centres of codes 64 and 4031
RANGE_ENDS = [(0.1141724, 64), (0.9858276, 4031)]


@pytest.mark.parametrize("first_decision", [0, 1])
@pytest.mark.parametrize("vin, code", RANGE_ENDS)
def test_range_ends_with_either_first_decision(vin, code, first_decision):
    result = run_loop(vin, first_decision)

    assert result.decisions[0] == first_decision
    assert result.x1_peak < SWING_LIMIT
    assert result.x2_peak < SWING_LIMIT
    assert decode(result.decisions) == code


@pytest.mark.parametrize("first_decision", [0, 1])
def test_swing_over_the_range(first_decision):
    for vin in np.linspace(0.1, 1.0, 181):
        result = run_loop(vin, first_decision)
        assert result.x1_peak < SWING_LIMIT, f"x1 peak {result.x1_peak} at {vin} V"
        assert result.x2_peak < SWING_LIMIT, f"x2 peak {result.x2_peak} at {vin} V"


def test_first_decision_changes_the_stream_not_the_code():
    low = run_loop(0.3217, 0)
    high = run_loop(0.3217, 1)
    assert not np.array_equal(low.decisions, high.decisions)
    assert decode(low.decisions) == decode(high.decisions)


@pytest.mark.parametrize("first_decision", [0, 1])
@pytest.mark.parametrize("vin", [0.1141724, 0.3217, 0.55, 0.7013, 0.9858276])
def test_vin_rebuilt_with_plus_sign(vin, first_decision):
    result = run_loop(vin, first_decision)
    assert abs(rebuild_vin(result.d_sum, result.residue) - vin) < 1e-12


@pytest.mark.parametrize("first_decision", [0, 1])
@pytest.mark.parametrize("vin", [0.1141724, 0.3217, 0.4242, 0.7013, 0.9858276])
def test_vin_rebuilt_with_minus_sign_misses(vin, first_decision):
    result = run_loop(vin, first_decision)
    assert abs(result.residue) > 1e-3
    wrong = rebuild_vin(result.d_sum, -result.residue)
    assert abs(wrong - vin) == pytest.approx(2 * abs(result.residue) / RESIDUE_DIVIDER)
    assert abs(wrong - vin) > 1e-6


@pytest.mark.parametrize(
    "x1, x2, x1_peak, x2_peak",
    [
        ([0.0, 0.2, -0.35, 0.1], [0.0, 0.25, -0.05, -0.1], 0.35, 0.25),
        ([0.1, -0.35, 0.2, 0.0], [-0.1, -0.05, 0.25, 0.0], 0.35, 0.25),
        ([0.0, 0.35, -0.2, 0.1], [0.0, -0.25, 0.05, 0.1], 0.35, 0.25),
        ([0.1, -0.2, 0.35, 0.0], [0.1, 0.05, -0.25, 0.0], 0.35, 0.25),
    ],
)
def test_peaks_pick_the_largest_magnitude(x1, x2, x1_peak, x2_peak):
    result = LoopResult(vin=0.55, decisions=np.zeros(3, dtype=int), x1=np.array(x1), x2=np.array(x2))
    assert result.x1_peak == x1_peak
    assert result.x2_peak == x2_peak


def test_bad_first_decision_fails():
    with pytest.raises(ValueError):
        run_loop(0.5, 2)


@pytest.mark.parametrize("first_decision", [0, 1])
def test_codes_follow_the_input(first_decision):
    # the residue moves a code by one at most and averages out, while D_OFFSET one
    # conversion cycle off (128) would shift every code by about 21
    errors = []
    for vin in np.linspace(0.1, 1.0, 601):
        ideal = min(int(np.floor((vin - 0.1) * 4096 / 0.9)), 4095)
        errors.append(decode(run_loop(vin, first_decision).decisions) - ideal)

    errors = np.array(errors)
    assert np.all(np.abs(errors) <= 1)
    assert abs(errors.mean()) < 0.05
