"""ngspice raw files and logs, good and bad."""

import math
from pathlib import Path

import numpy as np
import pytest

from sspll.raw import RawFileError, read_log, read_raw

CASES = Path(__file__).resolve().parent / "cases"

TIME_CONSTANT = 1e-9


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_rc_step_has_its_time_constant(made, name):
    data = read_raw(made / name)
    assert data.plotname == "Transient Analysis"
    assert data.names == ["time", "v(in)", "v(out)", "i(vin)"]
    out = np.interp(TIME_CONSTANT, data.time, data["out"])
    assert out == pytest.approx(1 - math.exp(-1), abs=0.005)
    # source current is negative while it charges the capacitor
    current = np.interp(TIME_CONSTANT, data.time, data["i(vin)"])
    assert current == pytest.approx(-math.exp(-1) * 1e-3, rel=0.02)


def test_binary_and_ascii_agree(made):
    binary = read_raw(made / "rc_binary.raw")
    ascii_ = read_raw(made / "rc_ascii.raw")
    assert np.allclose(binary["v(out)"], ascii_["v(out)"], rtol=1e-12, atol=1e-15)


def test_branch_current_under_either_name(made, tmp_path):
    content = (made / "rc_ascii.raw").read_text()
    path = tmp_path / "branch.raw"
    path.write_text(content.replace("i(vin)", "vin#branch").replace("v(out)", "out"))
    data = read_raw(path)
    assert np.array_equal(data["i(vin)"], data["vin#branch"])
    assert np.array_equal(data["v(out)"], read_raw(made / "rc_ascii.raw")["out"])


def test_unknown_vector_names_the_file(made):
    data = read_raw(made / "rc_binary.raw")
    with pytest.raises(KeyError, match="rc_binary.raw.*'tank'"):
        data["tank"]


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="missing"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_garbled_value(made):
    with pytest.raises(RawFileError, match="garbled.raw: garbled value in point 3"):
        read_raw(made / "garbled.raw")


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_truncated(made, tmp_path, name):
    content = (made / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(content[: len(content) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_header_cut_short(made, tmp_path):
    content = (made / "rc_binary.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(content[:200])
    with pytest.raises(RawFileError, match="header|variable"):
        read_raw(path)


def test_no_points(made, tmp_path):
    content = (made / "rc_ascii.raw").read_text()
    path = tmp_path / "none.raw"
    path.write_text(content.replace("No. Points: 167", "No. Points: 0"))
    with pytest.raises(RawFileError, match="no points"):
        read_raw(path)


def test_nan_in_data(made, tmp_path):
    content = (made / "rc_ascii.raw").read_text()
    first = content.index("Values:")
    position = content.index("1.000000000000000e-02", first)
    path = tmp_path / "nan.raw"
    path.write_text(content[:position] + "nan" + content[position + len("1.000000000000000e-02"):])
    with pytest.raises(RawFileError, match="NaN"):
        read_raw(path)


def test_sweep_refused(made, tmp_path):
    content = (made / "rc_ascii.raw").read_text()
    path = tmp_path / "dc.raw"
    path.write_text(content.replace("0\ttime\ttime", "0\tv-sweep\tvoltage"))
    with pytest.raises(RawFileError, match="not the time"):
        read_raw(path)


def test_complex_refused(made, tmp_path):
    content = (made / "rc_ascii.raw").read_text()
    path = tmp_path / "ac.raw"
    path.write_text(content.replace("Flags: real", "Flags: complex"))
    with pytest.raises(RawFileError, match="complex"):
        read_raw(path)


def test_log_figure(made):
    figures = read_log(made / "rc_measure.log", ["rise_time"])
    assert figures["rise_time"] == pytest.approx(TIME_CONSTANT * math.log(9), rel=0.01)


def test_log_failed_measure(made):
    with pytest.raises(RawFileError, match="rc_measure_failed.log.*never"):
        read_log(made / "rc_measure_failed.log", ["never"])


def test_log_missing_figure(made):
    with pytest.raises(RawFileError, match="no value for fall_time"):
        read_log(made / "rc_measure.log", ["rise_time", "fall_time"])


def test_log_missing_and_empty(tmp_path):
    with pytest.raises(RawFileError, match="missing"):
        read_log(tmp_path / "run.log", ["rise_time"])
    (tmp_path / "run.log").write_text("\n")
    with pytest.raises(RawFileError, match="empty"):
        read_log(tmp_path / "run.log", ["rise_time"])


def test_log_garbled_value(made, tmp_path):
    path = tmp_path / "run.log"
    path.write_text((made / "rc_measure.log").read_text().replace("2.197153e-09", "2.19x7153e-09"))
    with pytest.raises(RawFileError, match="rise_time is not a number"):
        read_log(path, ["rise_time"])


def test_log_with_dead_cosimulation():
    with pytest.raises(RawFileError, match="FATAL.*en missing"):
        read_log(CASES / "cosim_missing_plusarg.log", ["code_top"])


def test_binary_garbage(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(RawFileError, match="noise.raw: (garbled header|header is not text)"):
        read_raw(path)
