from .decimator import D_OFFSET, check_stream, code_from_double_sum, decode, double_sum
from .loop import LoopResult, rebuild_vin, run_loop

__all__ = [
    "D_OFFSET",
    "LoopResult",
    "check_stream",
    "code_from_double_sum",
    "decode",
    "double_sum",
    "rebuild_vin",
    "run_loop",
]
