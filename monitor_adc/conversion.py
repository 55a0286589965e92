import argparse
import os
import re
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

from .decimator import CODE_MAX, CONVERT_CYCLES, decode, double_sum
from .decisions import RAW, RecordError, decision_figures, read_raw

INPUT_LOW = Fraction("0.1")
INPUT_SPAN = Fraction("0.9")
CODE_BITS = 12

# a level closer than this share of the supply to mid-rail is no logic level
MARGIN = 0.25


def ideal_code(vin):
    """Code of an ideal converter, floor((VIN - 0.1) 4096 / 0.9), worked exactly from the printed voltage."""
    level = Fraction(str(vin))
    code = (level - INPUT_LOW) * (CODE_MAX + 1) / INPUT_SPAN
    return min(max(code.numerator // code.denominator, 0), CODE_MAX)


def read_record(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path} holds no samples")

    # v(xadc.d) and v(code0) are read as d and code0
    names = [re.sub(r"^v\((?:\w+\.)*(\w+)\)$", r"\1", name.lower()) for name in lines[0]]
    try:
        values = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise RecordError(f"{path} has a line that is not numbers: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise RecordError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{path} holds a value that is not finite")
    return dict(zip(names, values.T))


def logic_levels(record, name, supply):
    """0 and 1 of a logic signal, or RecordError where a sample sits near mid-rail."""
    if name not in record:
        raise RecordError(f"the record has no column {name}")
    volts = record[name]
    unclear = np.flatnonzero(np.abs(volts - supply / 2) < MARGIN * supply)
    if unclear.size:
        index = int(unclear[0])
        raise RecordError(f"{name} is {volts[index]:.3f} V at sample {index}, which is no logic level")
    return (volts > supply / 2).astype(int)


def conversions(record, analog_supply, logic_supply):
    """(decisions, code from CODE) of every conversion whose READY the record holds.

    Samples fall once a cycle, in phi2, so the first sample with int_reset low holds the first decision
    and the sample after the 256th decision holds READY.
    """
    reset = logic_levels(record, "int_reset", logic_supply)
    ready = logic_levels(record, "ready", logic_supply)
    bits = [logic_levels(record, f"code{bit}", logic_supply) for bit in range(CODE_BITS)]

    # d is read inside conversions only: before the sequencer's first output the latch can rest at mid-supply
    if "d" not in record:
        raise RecordError("the record has no column d")

    found = []
    starts = np.flatnonzero((reset[1:] == 0) & (reset[:-1] == 1)) + 1
    for start in starts:
        end = start + CONVERT_CYCLES
        if end >= reset.size:
            break
        if reset[start:end].any():
            raise RecordError(f"int_reset rose again within the conversion that starts at sample {start}")
        if not ready[end] or ready[start:end].any():
            raise RecordError(f"READY did not pulse exactly {CONVERT_CYCLES} cycles after the reset that ends at sample {start}")
        code = sum(int(bits[bit][end]) << bit for bit in range(CODE_BITS))
        decisions = logic_levels({"d": record["d"][start:end]}, "d", analog_supply)
        found.append((decisions, code))
    return found


def checked_codes(record, analog_supply, logic_supply, wanted):
    """Codes of the first `wanted` conversions, each matched against the decimator's decode of its stream."""
    found = conversions(record, analog_supply, logic_supply)
    if len(found) < wanted:
        raise RecordError(f"the record holds {len(found)} finished conversions, and {wanted} are needed")

    codes = []
    for number, (stream, code) in enumerate(found[:wanted], 1):
        decoded = decode(stream)
        if decoded != code:
            raise RecordError(f"conversion {number}: CODE is {code}, and its decision stream decodes to {decoded}")
        codes.append(code)
    return codes


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a whole-circuit run")
    parser.add_argument("bench", choices=["convert"])
    parser.add_argument("--record", default="record.txt")
    parser.add_argument("--raw", default=RAW)
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    analog_supply = float(os.environ["SIGNOFF_VDD"])
    logic_supply = float(os.environ.get("SIGNOFF_VDDD", analog_supply))

    try:
        record = read_record(folder / arguments.record)
        (code,) = checked_codes(record, analog_supply, logic_supply, 1)
        stream, _ = conversions(record, analog_supply, logic_supply)[0]
        expected = ideal_code(os.environ["SIGNOFF_VIN"])
        figures = decision_figures(read_raw(folder / arguments.raw), os.environ["SIGNOFF_CORNER"], analog_supply)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"expected_code = {expected}")
    print(f"error_lsb = {abs(code - expected)}")
    print(f"d_sum = {double_sum(stream)}")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
