import numpy as np
import pytest

from monitor_adc import conversion
from monitor_adc.conversion import RecordError, checked_codes, ideal_code, read_record

SUPPLY = 1.2

# first 128 decisions high: D = 128 * 255 - 128 * 127 / 2 = 24512, code = 2048 + floor(128 * 8192 / 765) = 3418
HALF_HIGH = [1] * 128 + [0] * 128
HALF_HIGH_CODE = 3418


def write_record(path, streams, codes, reset_cycles=12, drop=None, garble=None):
    """A record as the convert deck writes it: one sample a cycle, in phi2."""
    rows = []

    def add(reset, ready, decision, code):
        rows.append([reset, ready, decision, *[(code >> bit) & 1 for bit in range(12)]])

    held = 0
    for stream, code in zip(streams, codes):
        for _ in range(reset_cycles):
            add(1, 0, 0, held)
        for decision in stream:
            add(0, 0, decision, held)
        held = code
        add(1, 1, 0, held)
        reset_cycles = 1
    for _ in range(3):
        add(1, 0, 0, held)

    volts = np.array(rows, dtype=float) * SUPPLY
    if drop:
        volts = np.delete(volts, drop, axis=1)
    names = ["int_reset", "ready", "d"] + [f"code{bit}" for bit in range(12)]
    if drop:
        names = [name for index, name in enumerate(names) if index != drop]
    times = np.arange(len(volts)) * 1e-6
    lines = [" ".join(["time", *(f"v(xadc.{name})" if name in ("d", "int_reset") else f"v({name})" for name in names)])]
    lines += [" ".join(f"{value:.6e}" for value in [time, *row]) for time, row in zip(times, volts)]
    if garble:
        lines[garble] = "1.0e-06 0.0 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    return path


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


def test_command_prints_absolute_error(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "record.txt", [HALF_HIGH], [HALF_HIGH_CODE])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setenv("SIGNOFF_VDDD", str(SUPPLY))
    monkeypatch.setenv("SIGNOFF_VIN", "0.9858276")
    assert conversion.main(["convert"]) == 0
    printed = capsys.readouterr().out
    assert "code = 3418" in printed
    assert f"error_lsb = {4031 - 3418}" in printed

    monkeypatch.setenv("SIGNOFF_VIN", "0.1141724")
    assert conversion.main(["convert"]) == 0
    assert f"error_lsb = {3418 - 64}" in capsys.readouterr().out


def test_command_fails_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setenv("SIGNOFF_VIN", "0.55")
    assert conversion.main(["convert"]) == 1
    assert "no record" in capsys.readouterr().err
