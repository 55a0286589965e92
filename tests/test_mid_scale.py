import os

import pytest
from records import SUPPLY, three_strobes, write_raw, write_record

from monitor_adc import mid_scale
from monitor_adc.decisions import RAW_VECTORS

ROOT = mid_scale.ROOT

# first 128 decisions high gives 3418, last 128 high gives 677
HALF_HIGH = [1] * 128 + [0] * 128
LOW_FIRST = [0] * 128 + [1] * 128


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    """A folder as signoff gives a command bench, and an ngspice that prints the given text."""
    tools = tmp_path / "tools"
    tools.mkdir()
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    for name, value in {"DIR": folder, "VDD": SUPPLY, "VDDD": SUPPLY, "CORNER": "tt",
                        "HEADER": folder / "header.spice", "NETLIST": folder / "cells.spice"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    def ngspice(printed, code=0):
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\necho '{printed}'\nexit {code}\n")
        script.chmod(0o755)

    ngspice("No. of Data Rows : 540")
    return folder, ngspice


def test_deck_holds_clock_and_raw_file():
    deck = mid_scale.deck_text("header.spice", "cells.spice")
    assert (ROOT / "benches/clock.inc").read_text() in deck
    assert f"write decisions.raw {' '.join(RAW_VECTORS)}\n" in deck
    assert f".save {' '.join(RAW_VECTORS)}\n" in deck
    assert "$ROOT" not in deck


def test_figures_of_two_conversions(bench_folder, capsys):
    folder, _ = bench_folder
    write_record(folder / "record.txt", [HALF_HIGH, LOW_FIRST], [3418, 677])
    write_raw(folder / "decisions.raw", three_strobes(current=-62.5e-6).vectors())
    assert mid_scale.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "code_first = 3418",
        "code_settled = 677",
        f"error_lsb = {3418 - 2048}",
        "idd_ua = 62.500",
        f"wake_lsb = {3418 - 677}",
        "wrong_decisions = 1",
        "mid_level_decisions = 0",
        "strobes = 3",
    ]
    assert "write decisions.raw" in (folder / "mid_scale.sp").read_text()


def test_one_conversion_fails(bench_folder, capsys):
    folder, _ = bench_folder
    write_record(folder / "record.txt", [HALF_HIGH], [3418])
    write_raw(folder / "decisions.raw", three_strobes().vectors())
    assert mid_scale.main() == 1
    captured = capsys.readouterr()
    assert "2 are needed" in captured.err
    assert captured.out == ""


def test_missing_raw_file_fails(bench_folder, capsys):
    folder, _ = bench_folder
    write_record(folder / "record.txt", [HALF_HIGH, LOW_FIRST], [3418, 677])
    assert mid_scale.main() == 1
    assert "no raw file" in capsys.readouterr().err


def test_stopped_run_fails(bench_folder, capsys):
    folder, ngspice = bench_folder
    write_record(folder / "record.txt", [HALF_HIGH, LOW_FIRST], [3418, 677])
    write_raw(folder / "decisions.raw", three_strobes().vectors())
    ngspice("doAnalyses: TRAN:  Timestep too small; time = 3.18e-05")
    assert mid_scale.main() == 1
    assert "timestep too small" in capsys.readouterr().err.lower()
