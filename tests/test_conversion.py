import re
from pathlib import Path

import pytest
from records import SUPPLY, Waveforms, three_strobes, write_raw, write_record

from monitor_adc import conversion
from monitor_adc.conversion import RecordError, checked_codes, ideal_code, read_record
from monitor_adc.decisions import RAW_VECTORS

BENCHES = Path(__file__).resolve().parents[1] / "benches"

# first 128 decisions high: D = 128 * 255 - 128 * 127 / 2 = 24512, code = 2048 + floor(128 * 8192 / 765) = 3418
HALF_HIGH = [1] * 128 + [0] * 128
HALF_HIGH_CODE = 3418


def test_ideal_code_known_points():
    assert ideal_code("0.55") == 2048
    assert ideal_code("0.1141724") == 64
    assert ideal_code("0.9858276") == 4031
    assert ideal_code("0.1") == 0
    assert ideal_code("1.0") == 4095
    assert ideal_code("0.0999") == 0


def test_stream_framed_and_matched(tmp_path):
    record = read_record(write_record(tmp_path / "record.txt", [HALF_HIGH], [HALF_HIGH_CODE]))
    assert checked_codes(record, SUPPLY, SUPPLY, 1) == [HALF_HIGH_CODE]


def test_reversed_stream_disagrees_with_code(tmp_path):
    reversed_stream = HALF_HIGH[::-1]
    record = read_record(write_record(tmp_path / "record.txt", [reversed_stream], [HALF_HIGH_CODE]))
    with pytest.raises(RecordError, match="decodes to"):
        checked_codes(record, SUPPLY, SUPPLY, 1)


def test_two_conversions_in_order(tmp_path):
    low_first = [0] * 128 + [1] * 128
    low_first_code = 2048 + (128 * (8128 - 16320)) // 765
    record = read_record(write_record(tmp_path / "record.txt", [HALF_HIGH, low_first], [HALF_HIGH_CODE, low_first_code]))
    assert checked_codes(record, SUPPLY, SUPPLY, 2) == [HALF_HIGH_CODE, low_first_code]
    record = read_record(write_record(tmp_path / "swapped.txt", [low_first, HALF_HIGH], [low_first_code, HALF_HIGH_CODE]))
    assert checked_codes(record, SUPPLY, SUPPLY, 2) == [low_first_code, HALF_HIGH_CODE]


def test_missing_ready_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", [HALF_HIGH], [HALF_HIGH_CODE])
    record = read_record(path)
    record["ready"][:] = 0
    with pytest.raises(RecordError, match="READY"):
        checked_codes(record, SUPPLY, SUPPLY, 1)


def test_too_few_conversions_fail(tmp_path):
    record = read_record(write_record(tmp_path / "record.txt", [HALF_HIGH], [HALF_HIGH_CODE]))
    with pytest.raises(RecordError, match="2 are needed"):
        checked_codes(record, SUPPLY, SUPPLY, 2)


def test_missing_file_column_and_garbled_line_fail(tmp_path):
    with pytest.raises(RecordError, match="no record"):
        read_record(tmp_path / "absent.txt")
    record = read_record(write_record(tmp_path / "short.txt", [HALF_HIGH], [HALF_HIGH_CODE], drop=2))
    with pytest.raises(RecordError, match="no column d"):
        checked_codes(record, SUPPLY, SUPPLY, 1)
    with pytest.raises(RecordError):
        read_record(write_record(tmp_path / "garbled.txt", [HALF_HIGH], [HALF_HIGH_CODE], garble=40))


def test_mid_rail_sample_is_no_level(tmp_path):
    record = read_record(write_record(tmp_path / "record.txt", [HALF_HIGH], [HALF_HIGH_CODE]))
    record["d"][50] = 0.6
    with pytest.raises(RecordError, match="no logic level"):
        checked_codes(record, SUPPLY, SUPPLY, 1)


def write_decisions(folder):
    return write_raw(folder / "decisions.raw", three_strobes().vectors())


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setenv("SIGNOFF_VDDD", str(SUPPLY))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


def test_command_prints_absolute_error(bench_folder, monkeypatch, capsys):
    write_record(bench_folder / "record.txt", [HALF_HIGH], [HALF_HIGH_CODE])
    write_decisions(bench_folder)
    monkeypatch.setenv("SIGNOFF_VIN", "0.9858276")
    assert conversion.main(["convert"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [
        "code = 3418",
        "expected_code = 4031",
        f"error_lsb = {4031 - 3418}",
        f"d_sum = {128 * 255 - 128 * 127 // 2}",
        "wrong_decisions = 1",
        "mid_level_decisions = 0",
        "strobes = 3",
    ]

    monkeypatch.setenv("SIGNOFF_VIN", "0.1141724")
    assert conversion.main(["convert"]) == 0
    assert f"error_lsb = {3418 - 64}" in capsys.readouterr().out


def test_command_fails_without_record(bench_folder, monkeypatch, capsys):
    write_decisions(bench_folder)
    monkeypatch.setenv("SIGNOFF_VIN", "0.55")
    assert conversion.main(["convert"]) == 1
    assert "no record" in capsys.readouterr().err


def test_command_fails_without_raw_file(bench_folder, monkeypatch, capsys):
    write_record(bench_folder / "record.txt", [HALF_HIGH], [HALF_HIGH_CODE])
    monkeypatch.setenv("SIGNOFF_VIN", "0.55")
    assert conversion.main(["convert"]) == 1
    captured = capsys.readouterr()
    assert "no raw file" in captured.err
    assert captured.out == ""


def test_command_fails_on_a_raw_file_without_strobes(bench_folder, monkeypatch, capsys):
    write_record(bench_folder / "record.txt", [HALF_HIGH], [HALF_HIGH_CODE])
    write_raw(bench_folder / "decisions.raw", Waveforms(2).vectors())
    monkeypatch.setenv("SIGNOFF_VIN", "0.55")
    assert conversion.main(["convert"]) == 1
    assert "strobe never rises" in capsys.readouterr().err


def test_convert_deck_saves_and_writes_every_vector():
    deck = (BENCHES / "convert.sp").read_text()
    assert f"write decisions.raw {' '.join(RAW_VECTORS)}\n" in deck

    # .save lines of the deck and of the circuit it includes
    saved = set()
    for text in (deck, (BENCHES / "whole_circuit.inc").read_text()):
        for line in re.findall(r"(?im)^\.save (.*)$", text):
            saved.update(line.split())
    assert set(RAW_VECTORS) <= saved

    includes = re.findall(r"(?im)^\.include (\S+)$", deck)
    assert includes == ["whole_circuit.inc", "clock.inc"]
