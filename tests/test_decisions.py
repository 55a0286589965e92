import re
import shutil
import subprocess

import numpy as np
import pytest
from records import MICRO, SUPPLY, Waveforms, raw_bytes, write_raw

from monitor_adc import decisions
from monitor_adc.decisions import (
    RAW_VECTORS,
    RecordError,
    count_decisions,
    converting_current,
    decision_figures,
    designed_trip,
    read_raw,
)

MILLI = 1e-3


def counts_of(waveforms, trip=0.0):
    counts = count_decisions(waveforms.vectors(), SUPPLY, trip)
    return counts.strobes, counts.judged, counts.wrong, counts.mid_level


def one_strobe(input_volts, latch_n_low, **options):
    waveforms = Waveforms(2)
    waveforms.strobe(0, input_volts, latch_n_low, **options)
    return waveforms


# decisions against the input


@pytest.mark.parametrize(
    "input_mv, latch_n_low, wrong",
    [(5, True, 0), (5, False, 1), (-5, False, 0), (-5, True, 1)],
)
def test_decision_against_input_sign(input_mv, latch_n_low, wrong):
    assert counts_of(one_strobe(input_mv * MILLI, latch_n_low)) == (1, 1, wrong, 0)


@pytest.mark.parametrize(
    "trip_mv, input_mv, latch_n_low, judged, wrong",
    [
        (10, 5, True, 1, 1),
        (10, 5, False, 1, 0),
        (-10, -5, True, 1, 0),
        (-10, -5, False, 1, 1),
        (4.1, 5, True, 0, 0),
        (3.9, 5, True, 1, 0),
        (-4.1, -5, False, 0, 0),
        (-3.9, -5, False, 1, 0),
        (0, 0.9, False, 0, 0),
        (0, -1.1, True, 1, 1),
    ],
)
def test_trip_point_and_guard(trip_mv, input_mv, latch_n_low, judged, wrong):
    assert counts_of(one_strobe(input_mv * MILLI, latch_n_low), trip_mv * MILLI) == (1, judged, wrong, 0)


def test_designed_trip_is_in_millivolts(monkeypatch):
    monkeypatch.setitem(decisions.DESIGNED_TRIP_MV, "tt", 10.0)
    assert designed_trip("tt") == pytest.approx(0.010)

    # +15 mV is above a 10 mV trip point and +5 mV below it; latch_n low on both
    waveforms = Waveforms(3)
    waveforms.strobe(0, 15 * MILLI, True)
    waveforms.strobe(1, 5 * MILLI, True)
    figures = decision_figures(waveforms.vectors(), "tt", SUPPLY)
    assert figures == {"wrong_decisions": 1, "mid_level_decisions": 0, "strobes": 2}


def test_every_corner_has_a_trip_point_and_others_fail():
    # a few millivolts of designed offset, positive at every corner
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert 0.5e-3 < designed_trip(corner) < 10e-3
    with pytest.raises(RecordError, match="corner fs"):
        designed_trip("fs")


def test_input_taken_at_the_strobe_rise():
    # the input turns to -20 mV 3 ns after the strobe crosses mid-supply
    waveforms = one_strobe(5 * MILLI, True)
    waveforms.step("v(xadc.xcmp.top_p)", 0.208 * MICRO, 1.0 - 20 * MILLI, rise=0.001 * MICRO)
    assert counts_of(waveforms) == (1, 1, 0, 0)


@pytest.mark.parametrize("latch_n_low, wrong", [(True, 1), (False, 0)])
def test_latch_read_at_the_end_of_the_strobe(latch_n_low, wrong):
    # the latch resolves one way and flips 35 ns later, with the strobe still high
    assert counts_of(one_strobe(5 * MILLI, latch_n_low, flip_at=0.25)) == (1, 1, wrong, 0)


def test_strobes_in_a_row_counted_one_by_one():
    waveforms = Waveforms(5)
    for cycle, (input_mv, latch_n_low) in enumerate([(5, True), (5, False), (-20, False), (0.2, True), (-5, True)]):
        waveforms.strobe(cycle, input_mv * MILLI, latch_n_low)
    assert counts_of(waveforms) == (5, 4, 2, 0)


# SR latch outputs


@pytest.mark.parametrize(
    "d, db, mid_level",
    [
        (0.5, 0.0, 1),
        (1.0, 0.5, 1),
        (0.85, 0.0, 1),
        (1.0, 1.0, 1),
        (0.0, 0.0, 1),
        (0.95, 0.05, 0),
        (0.05, 0.95, 0),
    ],
)
def test_output_levels(d, db, mid_level):
    # checked at the next strobe's rise
    waveforms = Waveforms(3)
    waveforms.strobe(0, 5 * MILLI, True, d=d * SUPPLY, db=db * SUPPLY)
    waveforms.strobe(1, 5 * MILLI, True)
    assert counts_of(waveforms) == (2, 2, 0, mid_level)


def test_last_output_levels_at_the_end_of_the_record():
    waveforms = Waveforms(2)
    waveforms.strobe(0, 5 * MILLI, True)
    waveforms.strobe(1, 5 * MILLI, True, d=0.5 * SUPPLY)
    assert counts_of(waveforms) == (2, 2, 0, 1)


def test_slow_output_judged_once_settled():
    # d passes mid-supply as the strobe ends, and is at the rail well before the next strobe
    waveforms = Waveforms(3)
    waveforms.strobe(0, 5 * MILLI, True, d=0.0)
    waveforms.step("v(xadc.d)", 0.25 * MICRO, SUPPLY, rise=0.3 * MICRO)
    waveforms.strobe(1, 5 * MILLI, True)
    assert counts_of(waveforms) == (2, 2, 0, 0)


# strobes that give no decision


def test_strobe_cut_by_the_end_is_not_counted():
    waveforms = Waveforms(3)
    waveforms.strobe(0, 5 * MILLI, True)
    waveforms.strobe(1, 5 * MILLI, False)
    waveforms.end = 1.25 * MICRO
    assert counts_of(waveforms) == (1, 1, 0, 0)

    waveforms.end = 0.25 * MICRO
    with pytest.raises(RecordError, match="no strobe ends"):
        counts_of(waveforms)


def test_no_strobe_fails():
    with pytest.raises(RecordError, match="never rises"):
        counts_of(Waveforms(2))


def test_low_strobe_fails():
    waveforms = one_strobe(5 * MILLI, True)
    waveforms.points["v(xadc.strobe)"] = [(0.0, 0.0), (0.2 * MICRO, 0.0), (0.21 * MICRO, 0.8 * SUPPLY), (0.3 * MICRO, 0.8 * SUPPLY), (0.31 * MICRO, 0.0)]
    with pytest.raises(RecordError, match="below 90%"):
        counts_of(waveforms)


# supply current


def conversion(waveforms, reset_fall, ready_rise):
    """int_reset falls and READY rises at these times (mid-supply crossings), in us."""
    waveforms.step("v(xadc.int_reset)", (reset_fall - 0.005) * MICRO, 0.0)
    waveforms.step("v(ready)", (ready_rise - 0.005) * MICRO, SUPPLY)
    waveforms.step("v(ready)", (ready_rise + 0.2) * MICRO, 0.0)


def test_constant_current_gives_its_own_value():
    waveforms = Waveforms(3, current=-50e-6)
    conversion(waveforms, 0.105, 2.505)
    assert converting_current(waveforms.vectors(), SUPPLY) == pytest.approx(50.0, rel=1e-9)


def test_current_outside_the_conversion_left_out():
    waveforms = Waveforms(3, current=-40e-6)
    conversion(waveforms, 0.105, 2.505)
    waveforms.step("i(vdda)", 0.09 * MICRO, -60e-6)
    waveforms.step("i(vdda)", 2.51 * MICRO, -100e-6)
    assert converting_current(waveforms.vectors(), SUPPLY) == pytest.approx(60.0, rel=1e-9)


def test_ramp_averaged_between_the_crossings():
    waveforms = Waveforms(3)
    conversion(waveforms, 0.105, 2.505)
    waveforms.points["i(vdda)"] = [(0.0, -40e-6), (0.105 * MICRO, -40e-6), (2.505 * MICRO, -80e-6), (3 * MICRO, -80e-6)]
    assert converting_current(waveforms.vectors(step=7e-9), SUPPLY) == pytest.approx(60.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(-60e-6, -80e-6), (-80e-6, -60e-6)])
def test_first_conversion_taken(first, second):
    waveforms = Waveforms(4, current=first)
    conversion(waveforms, 0.105, 1.505)
    waveforms.step("v(xadc.int_reset)", 1.6 * MICRO, SUPPLY)
    conversion(waveforms, 1.805, 3.205)
    waveforms.step("i(vdda)", 1.7 * MICRO, second)
    assert converting_current(waveforms.vectors(), SUPPLY) == pytest.approx(-first * 1e6, rel=1e-9)


def test_ready_before_the_conversion_skipped():
    waveforms = Waveforms(3, current=-50e-6)
    waveforms.step("v(ready)", 0.02 * MICRO, SUPPLY)
    waveforms.step("v(ready)", 0.05 * MICRO, 0.0)
    waveforms.step("i(vdda)", 0.07 * MICRO, -70e-6)
    conversion(waveforms, 0.105, 2.505)
    assert converting_current(waveforms.vectors(), SUPPLY) == pytest.approx(70.0, rel=1e-9)


def test_conversion_edges_missing_fail():
    waveforms = Waveforms(3)
    with pytest.raises(RecordError, match="int_reset never falls"):
        converting_current(waveforms.vectors(), SUPPLY)

    waveforms.step("v(ready)", 0.02 * MICRO, SUPPLY)
    waveforms.step("v(ready)", 0.05 * MICRO, 0.0)
    waveforms.step("v(xadc.int_reset)", 0.1 * MICRO, 0.0)
    with pytest.raises(RecordError, match="READY never rises"):
        converting_current(waveforms.vectors(), SUPPLY)


# raw file


def sample_vectors():
    waveforms = Waveforms(3)
    waveforms.strobe(0, 5 * MILLI, True)
    waveforms.strobe(1, -5 * MILLI, False)
    conversion(waveforms, 0.105, 2.505)
    return waveforms.vectors()


def test_raw_file_read_back(tmp_path):
    vectors = sample_vectors()
    raw = read_raw(write_raw(tmp_path / "decisions.raw", vectors))
    assert list(raw) == ["time", *RAW_VECTORS]
    for name, values in vectors.items():
        np.testing.assert_array_equal(raw[name], values)


@pytest.mark.parametrize(
    "missing, measure",
    [
        ("v(xadc.xcmp.latch_n)", lambda raw: count_decisions(raw, SUPPLY, 0.0)),
        ("v(xadc.db)", lambda raw: count_decisions(raw, SUPPLY, 0.0)),
        ("i(vdda)", lambda raw: converting_current(raw, SUPPLY)),
        ("v(ready)", lambda raw: converting_current(raw, SUPPLY)),
    ],
)
def test_missing_vector_fails(tmp_path, missing, measure):
    vectors = {name: values for name, values in sample_vectors().items() if name != missing}
    raw = read_raw(write_raw(tmp_path / "decisions.raw", vectors))
    with pytest.raises(RecordError, match=re.escape(f"no vector {missing}")):
        measure(raw)


def test_missing_truncated_or_padded_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no raw file"):
        read_raw(tmp_path / "absent.raw")

    whole = raw_bytes(sample_vectors())
    for cut in (whole[:-8], whole[:-1000], whole[:200], whole + bytes(8)):
        (tmp_path / "decisions.raw").write_bytes(cut)
        with pytest.raises(RecordError):
            read_raw(tmp_path / "decisions.raw")


@pytest.mark.parametrize(
    "change, message",
    [
        ({"points": "many"}, "count of variables and points"),
        ({"count": 9}, "its count is 9"),
        ({"flags": "complex"}, "not real"),
        ({"points": 10}, "bytes of values"),
    ],
)
def test_garbled_header_fails(tmp_path, change, message):
    path = write_raw(tmp_path / "decisions.raw", sample_vectors(), **change)
    with pytest.raises(RecordError, match=message):
        read_raw(path)


def test_header_without_binary_section_or_time_fails(tmp_path):
    whole = raw_bytes(sample_vectors())
    (tmp_path / "ascii.raw").write_bytes(whole.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(RecordError, match="no binary section"):
        read_raw(tmp_path / "ascii.raw")

    vectors = sample_vectors()
    swapped = {"v(xadc.strobe)": vectors["v(xadc.strobe)"], "time": vectors["time"]}
    with pytest.raises(RecordError, match="does not start with time"):
        read_raw(write_raw(tmp_path / "swapped.raw", swapped))


def test_value_not_finite_fails(tmp_path):
    vectors = sample_vectors()
    vectors["v(xadc.d)"][100] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        read_raw(write_raw(tmp_path / "decisions.raw", vectors))


# against ngspice's own writer


def sources(waveforms, path, nodes):
    return "\n".join(f"v{node} {node} 0 {waveforms.pwl(f'v({path}{node})')}" for node in nodes)


def ngspice_deck(waveforms):
    return f"""decisions raw file written by ngspice
vdda vdda 0 {SUPPLY}
rload vdda 0 24k
vready ready 0 {waveforms.pwl('v(ready)')}
xadc vdda adc

.subckt adc supply
{sources(waveforms, "xadc.", ["strobe", "d", "db", "int_reset"])}
xcmp supply comparator
.ends

.subckt comparator supply
{sources(waveforms, "xadc.xcmp.", ["top_p", "top_n", "latch_p", "latch_n"])}
.ends

.tran 1n {waveforms.end:.6g}
.control
run
write decisions.raw {" ".join(RAW_VECTORS)}
.endc
.end
"""


def test_real_raw_file(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    waveforms = Waveforms(3)
    waveforms.strobe(0, 5 * MILLI, True)
    waveforms.strobe(1, 5 * MILLI, False)
    waveforms.strobe(2, -20 * MILLI, False, d=0.5 * SUPPLY)
    conversion(waveforms, 0.105, 2.505)
    (tmp_path / "deck.sp").write_text(ngspice_deck(waveforms))
    run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    # same header, line for line, apart from the title and date
    written = (tmp_path / "decisions.raw").read_bytes()
    raw = read_raw(tmp_path / "decisions.raw")
    made = raw_bytes(raw)
    keys = lambda data: [line.split(b":")[0] for line in data[: data.index(b"Binary:\n")].split(b"\n")]
    assert keys(written) == keys(made)
    assert written[written.index(b"Flags:"):written.index(b"Binary:")] == made[made.index(b"Flags:"):made.index(b"Binary:")]

    counts = count_decisions(raw, SUPPLY, 0.0)
    assert (counts.strobes, counts.judged, counts.wrong, counts.mid_level) == (3, 3, 1, 1)
    assert converting_current(raw, SUPPLY) == pytest.approx(50.0, rel=1e-6)


def test_input_is_read_as_the_strobe_starts():
    # +5 mV before the strobe, kicked to -5 mV while it rises (0.2 to 0.21 us): the start is read
    waveforms = one_strobe(5 * MILLI, True)
    waveforms.step("v(xadc.xcmp.top_p)", 0.203 * MICRO, 1.0 - 5 * MILLI, rise=0.001 * MICRO)
    assert counts_of(waveforms) == (1, 1, 0, 0)

    # and the other way round
    waveforms = one_strobe(-5 * MILLI, True)
    waveforms.step("v(xadc.xcmp.top_p)", 0.203 * MICRO, 1.0 + 5 * MILLI, rise=0.001 * MICRO)
    assert counts_of(waveforms) == (1, 1, 1, 0)
