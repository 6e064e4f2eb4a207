"""Checks of the bias bench's start-up measurements."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bias", ROOT / "benches" / "bias.py")
bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias)


def ramp(stop, step=0.1e-6):
    return [index * step for index in range(round(stop / step) + 1)]


def test_value_two_microseconds_after_the_ramp_end():
    time = ramp(14e-6)
    current = [1e-6 * t * 1e6 for t in time]
    assert bias.value_after(time, current, 10e-6) == pytest.approx(12e-6, rel=1e-9)
    assert bias.value_after(time, current, 10.05e-6) == pytest.approx(12.05e-6, rel=1e-9)


def test_value_after_is_not_the_value_at_the_ramp_end():
    time = ramp(14e-6)
    current = [20e-6 if t >= 11e-6 else 10e-6 for t in time]
    assert bias.value_after(time, current, 10e-6) == pytest.approx(20e-6)
    assert bias.value_after(time, current, 10e-6, delay=0) == pytest.approx(10e-6)


def test_value_after_the_run_ends_fails():
    time = ramp(11e-6)
    with pytest.raises(bias.BenchError):
        bias.value_after(time, [1.0] * len(time), 10e-6)


def test_value_after_garbled_waveform_fails():
    time = ramp(14e-6)
    with pytest.raises(bias.BenchError):
        bias.value_after(time, [1.0] * (len(time) - 1), 10e-6)
    with pytest.raises(bias.BenchError):
        bias.value_after(time, [float("nan")] * len(time), 10e-6)
    with pytest.raises(bias.BenchError):
        bias.value_after(list(reversed(time)), [1.0] * len(time), 10e-6)
    with pytest.raises(bias.BenchError):
        bias.value_after([], [], 10e-6)


def test_one_crossing_of_a_steep_loop():
    swept = [index * 0.002 for index in range(601)]
    returned = [1.2 if x < 0.514 else 0.0 for x in swept]
    crossings = bias.identity_crossings(swept, returned)
    assert len(crossings) == 1
    assert crossings[0] == pytest.approx(0.513, abs=0.002)


def test_a_stuck_state_adds_two_crossings():
    swept = [index * 0.002 for index in range(601)]
    returned = [1.2 if x < 0.514 else (x + 0.05 if 0.601 < x < 0.621 else 0.0) for x in swept]
    crossings = bias.identity_crossings(swept, returned)
    assert len(crossings) == 3
    assert crossings[1] == pytest.approx(0.601, abs=0.002)
    assert crossings[2] == pytest.approx(0.621, abs=0.002)


def test_crossing_from_below_counts_too():
    swept = [index * 0.01 for index in range(101)]
    returned = [0.5 * x + 0.25 for x in swept]
    crossings = bias.identity_crossings(swept, returned)
    assert crossings == [pytest.approx(0.5, abs=1e-9)]
    assert bias.identity_crossings(swept, [x + 0.1 for x in swept]) == []


def test_crossings_of_garbled_sweep_fail():
    with pytest.raises(bias.BenchError):
        bias.identity_crossings([0.0, 0.1, 0.2], [0.0, 0.1])
    with pytest.raises(bias.BenchError):
        bias.identity_crossings([0.0, 0.2, 0.1], [1.0, 0.0, 0.0])
    with pytest.raises(bias.BenchError):
        bias.identity_crossings([0.0, 0.1, 0.2], [1.0, float("nan"), 0.0])


def test_error_against_design_values():
    design = {"ib_dtc": 20e-6, "ib_gm": 14e-6}
    error, port = bias.worst_error({"ib_dtc": 19.6e-6, "ib_gm": 14.07e-6}, design)
    assert (error, port) == (pytest.approx(-2.0), "ib_dtc")
    error, port = bias.worst_error({"ib_dtc": 10e-6, "ib_gm": 14e-6}, design)
    assert error == pytest.approx(-50.0)


def test_worst_error_picked_in_both_orders():
    design = {"ib_dtc": 20e-6, "ib_vco": 20e-6}
    assert bias.worst_error({"ib_dtc": 21e-6, "ib_vco": 19.6e-6}, design) == (pytest.approx(5.0), "ib_dtc")
    assert bias.worst_error({"ib_dtc": 19.6e-6, "ib_vco": 21e-6}, design) == (pytest.approx(5.0), "ib_vco")
    assert bias.worst_error({"ib_dtc": 19e-6, "ib_vco": 20.4e-6}, design) == (pytest.approx(-5.0), "ib_dtc")


def test_error_with_missing_or_garbled_values_fails():
    design = {"ib_dtc": 20e-6, "ib_vco": 20e-6}
    with pytest.raises(bias.BenchError):
        bias.worst_error({"ib_dtc": 20e-6}, design)
    with pytest.raises(bias.BenchError):
        bias.worst_error({"ib_dtc": 20e-6, "ib_vco": float("nan")}, design)
    with pytest.raises(bias.BenchError):
        bias.worst_error({"ib_dtc": 20e-6}, {"ib_dtc": 0.0})
    with pytest.raises(bias.BenchError):
        bias.worst_error({"ib_dtc": 20e-6}, {})


def test_table_by_names(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time i(vm_ib_dtc) v(xbias.vbg)\n 0 1e-6 0.1\n 1e-6 2e-6 0.5\n 2e-6 3e-6 0.6\n")
    time, vbg = bias.read_table(path, ["time", "v(xbias.vbg)"])
    assert time == [0.0, 1e-6, 2e-6]
    assert vbg == [0.1, 0.5, 0.6]


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(bias.BenchError):
        bias.read_table(tmp_path / "absent.txt", ["time"])
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0 1\n 1 x\n 2 3\n")
    with pytest.raises(bias.BenchError):
        bias.read_table(path, ["time", "v(a)"])
    path.write_text(" time v(a)\n 0 1\n 1\n 2 3\n")
    with pytest.raises(bias.BenchError):
        bias.read_table(path, ["time", "v(a)"])
    path.write_text(" time v(a)\n 0 1\n 1 2\n 2 3\n")
    with pytest.raises(bias.BenchError):
        bias.read_table(path, ["time", "v(b)"])


def test_loop_opened_at_the_gates_only():
    body = [
        ".subckt bias en vg_port vdd vss",
        "xa na vg vdd vdd sg13_lv_pmos w=8u l=2u ng=4",
        "xb vg na ntail vss sg13_lv_nmos w=4u l=2u ng=2",
        "xc vdd vg cap_cmim w=30u l=30u",
        ".ends bias",
    ]
    opened, moved = bias.opened(body, "vg")
    assert moved == 1
    assert opened[0].split()[-1] == "vg_in"
    assert opened[1].split()[2] == "vg_in"
    assert opened[2].split()[1] == "vg"
    with pytest.raises(bias.BenchError):
        bias.opened(body, "nothing")
