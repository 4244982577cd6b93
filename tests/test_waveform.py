from pathlib import Path

import pytest

from towpath.waveform import WaveformError, read

CASES = Path(__file__).parent / "cases"


def test_reads_columns_by_name(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text(
        " time            v(out)          i(vsipm)       \n"
        " 0.00000000e+00  1.15000000e+00  0.00000000e+00 \n"
        " 1.00000000e-09  1.25000000e+00  2.00000000e-05 \n"
    )
    waveform = read(path, required=("v(out)", "I(VSIPM)"))
    assert waveform.time == [0.0, 1e-9]
    assert waveform["v(out)"] == [1.15, 1.25]
    assert waveform["i(vsipm)"] == [0.0, 2e-5]
    assert "v(vdd)" not in waveform


@pytest.mark.parametrize(
    "case, message",
    [
        ("no_such_run", "no such waveform file"),
        ("empty", "empty waveform file"),
        ("garbled", "line 4 is not numeric"),
        ("short_line", "line 3 has 2 fields"),
        ("missing_column", "no column i\\(vsipm\\)"),
    ],
)
def test_bad_files_fail_with_a_clear_message(case, message):
    with pytest.raises(WaveformError, match=message):
        read(CASES / case / "pulse.txt", required=("v(out)", "i(vsipm)"))


def test_values_that_are_not_finite_fail():
    with pytest.raises(WaveformError, match="line 3 holds a value that is not finite"):
        read(CASES / "garbled" / "channel.txt")


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text("time v(out)\n0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(WaveformError, match="time runs backwards at line 4"):
        read(path)


def test_header_must_start_with_time(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text("0 1\n1e-9 1\n")
    with pytest.raises(WaveformError, match="first line must name the columns"):
        read(path)


def test_reads_a_frequency_sweep(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency         tz_ohm           \n"
        " 1.0000000000e+03  1.0337555641e+04 \n"
        " 1.1220184543e+03  1.0337555611e+04 \n"
    )
    waveform = read(path, required=("tz_ohm",), scale="frequency")
    assert waveform.time == [1e3, 1.1220184543e3]
    assert waveform["tz_ohm"] == [1.0337555641e4, 1.0337555611e4]


def test_wrong_scale_fails(tmp_path):
    sweep = tmp_path / "ac.txt"
    sweep.write_text("frequency tz_ohm\n1e3 1e4\n2e3 1e4\n")
    with pytest.raises(WaveformError, match="starting with time"):
        read(sweep)

    transient = tmp_path / "pulse.txt"
    transient.write_text("time v(out)\n0 1\n1e-9 1\n")
    with pytest.raises(WaveformError, match="starting with frequency"):
        read(transient, scale="frequency")
