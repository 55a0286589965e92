import re
import shutil
import subprocess
from pathlib import Path

import pytest

from monitor_adc import decimator

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tests" / "rtl" / "sequencer_tb.sv"


def rtl_constant(name):
    match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", RTL.read_text())
    assert match, f"no localparam {name} in {RTL.name}"
    return int(match.group(1))


@pytest.mark.parametrize(
    "name", ["D_OFFSET", "CODE_MID", "CODE_MAX", "STEP_NUM", "STEP_DEN", "CONVERT_CYCLES"]
)
def test_rtl_constants_match_python(name):
    assert rtl_constant(name) == getattr(decimator, name)


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    tools = {tool: shutil.which(tool) for tool in ("iverilog", "vvp")}
    missing = [tool for tool, path in tools.items() if path is None]
    if missing:
        pytest.fail(f"not on PATH: {', '.join(missing)}")

    build = tmp_path_factory.mktemp("rtl")
    image = build / "sequencer_tb.vvp"
    compiled = subprocess.run(
        [tools["iverilog"], "-g2012", "-o", str(image), str(RTL), str(BENCH)],
        capture_output=True,
        text=True,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    run = subprocess.run(
        [tools["vvp"], "-n", str(image)], capture_output=True, text=True, cwd=build, timeout=300
    )
    return run


def figure(text, name):
    match = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert match, f"bench printed no {name}"
    return int(match.group(1))


def test_icarus_bench_passes(bench_output):
    text = bench_output.stdout + bench_output.stderr
    assert figure(text, "failures") == 0, text
    assert figure(text, "unknown_outputs") == 0, text
    assert bench_output.returncode == 0, text


def test_rtl_codes_match_python(bench_output):
    pairs = re.findall(r"^code (\d+) (\d+) ", bench_output.stdout, re.MULTILINE)
    assert len(pairs) == figure(bench_output.stdout, "conversions") > 20
    for d_sum, code in pairs:
        assert decimator.code_from_double_sum(int(d_sum)) == int(code), f"D = {d_sum}"
