from dataclasses import dataclass

import numpy as np

from .decimator import CONVERT_CYCLES, PAIRS, double_sum

VCM = 0.55
VREF = 0.9

# coefficients
B1 = 3 / 16
C1 = 1 / 4
C2 = 1 / 4
A1 = 8
A2 = 16

# VIN - VCM = DAC_SCALE (2D - P) / P + x2[N] / RESIDUE_DIVIDER
DAC_SCALE = C1 * VREF / (2 * B1)
RESIDUE_DIVIDER = 2 * B1 * C2 * PAIRS


@dataclass
class LoopResult:
    vin: float
    decisions: np.ndarray
    x1: np.ndarray
    x2: np.ndarray

    @property
    def x1_peak(self):
        return float(np.max(np.abs(self.x1)))

    @property
    def x2_peak(self):
        return float(np.max(np.abs(self.x2)))

    @property
    def d_sum(self):
        return double_sum(self.decisions)

    @property
    def residue(self):
        return float(self.x2[-1])


def run_loop(vin, first_decision=None, cycles=CONVERT_CYCLES):
    """Ideal second-order CIFF loop from reset, with x1 and x2 in volts differential.

    The comparator input is zero for the first decision, which the comparator
    offset settles in silicon. first_decision forces it to 0 or 1, and None
    applies the rule d = 1 only above zero.
    """
    if first_decision not in (None, 0, 1):
        raise ValueError(f"first_decision must be None, 0 or 1, got {first_decision!r}")

    u = 2 * (vin - VCM)
    x1 = np.zeros(cycles + 1)
    x2 = np.zeros(cycles + 1)
    decisions = np.zeros(cycles, dtype=np.int64)

    for n in range(cycles):
        if n == 0 and first_decision is not None:
            decision = first_decision
        else:
            decision = int(A1 * x1[n] + A2 * x2[n] > 0)
        v = VREF if decision else -VREF

        decisions[n] = decision
        x1[n + 1] = x1[n] + B1 * u - C1 * v
        x2[n + 1] = x2[n] + C2 * x1[n]

    return LoopResult(vin=vin, decisions=decisions, x1=x1, x2=x2)


def rebuild_vin(d_sum, residue):
    """VIN from D and the final x2, which enters with a plus sign."""
    return VCM + DAC_SCALE * (2 * d_sum - PAIRS) / PAIRS + residue / RESIDUE_DIVIDER

