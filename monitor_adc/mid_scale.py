"""mid_scale bench: the whole circuit at 0.55 V, two conversions back to back from EN at 1 us."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .conversion import RecordError, checked_codes, ideal_code, print_figures, read_record
from .decisions import RAW, RAW_VECTORS, converting_current, decision_figures, read_raw

ROOT = Path(__file__).resolve().parent.parent
# the second READY is sampled at 525 us, and every microsecond past it costs about 7 CPU-seconds
RUN_US = 528
MID_CODE = ideal_code("0.55")
RECORDED = ["v(xadc.d)", "v(xadc.int_reset)", "v(ready)"] + [f"v(code{bit})" for bit in range(12)]

# ngspice's own words for a run that did not reach its end
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|fatal error|^error", re.I | re.M)


def core_text():
    """adc_core with the sequencer image's path made absolute, as a command bench gets no $ROOT."""
    return (ROOT / "spice/adc_core.spice").read_text().replace("$ROOT", str(ROOT))


def deck_text(header, netlist):
    circuit = (ROOT / "benches/whole_circuit.inc").read_text()
    circuit = re.sub(r"(?m)^\.include .*adc_core\.spice$", lambda _: core_text(), circuit)
    clock = (ROOT / "benches/clock.inc").read_text()
    signals = " ".join(RECORDED)
    vectors = " ".join(RAW_VECTORS)
    return f"""mid_scale: two conversions back to back at 0.55 V
.include {header}
.include {netlist}
.param vin=0.55 en_fall=1
{circuit}
{clock}
.tran 1u {RUN_US}u 0 20n
.save {vectors}
.save {signals}

.control
run
write {RAW} {vectors}
set wr_singlescale
set wr_vecnames
linearize {signals}
wrdata record.txt {signals}
.endc

.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    analog_supply = float(os.environ["SIGNOFF_VDD"])
    logic_supply = float(os.environ.get("SIGNOFF_VDDD", analog_supply))

    deck = folder / "mid_scale.sp"
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "mid_scale.log").write_text(run.stdout + run.stderr)
    stop = STOPPED.search(run.stdout + run.stderr)
    if run.returncode or stop:
        print(f"error: the whole-circuit run failed ({stop[0] if stop else f'exit {run.returncode}'}); see mid_scale.log", file=sys.stderr)
        return 1

    try:
        first, settled = checked_codes(read_record(folder / "record.txt"), analog_supply, logic_supply, 2)
        raw = read_raw(folder / RAW)
        idd = converting_current(raw, logic_supply)
        figures = decision_figures(raw, os.environ["SIGNOFF_CORNER"], analog_supply)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"code_first = {first}")
    print(f"code_settled = {settled}")
    print(f"error_lsb = {abs(first - MID_CODE)}")
    print(f"idd_ua = {idd:.3f}")
    print(f"wake_lsb = {abs(first - settled)}")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
