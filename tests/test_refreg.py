"""Checks of the quiet rail bench's log readers and its supply figures."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("refreg", ROOT / "benches" / "refreg.py")
refreg = importlib.util.module_from_spec(spec)
spec.loader.exec_module(refreg)


def times(source, clk, d, hold, hold_b):
    return (source * 1e-12, clk * 1e-12, d * 1e-12, hold * 1e-12, hold_b * 1e-12)


# log readers

def test_edges_read_from_the_log():
    edges = refreg.read_edges((CASES / "refreg_path.log").read_text(), "quiet")
    assert sorted(edges) == [3, 4]
    delays = refreg.stage_delays(edges[3])
    assert delays["refbuf"] == pytest.approx(242.8, abs=0.01)
    assert delays["dtc"] == pytest.approx(813.7, abs=0.01)
    assert delays["pulser"] == pytest.approx(299.5, abs=0.01)
    assert delays["path"] == pytest.approx(1356.0, abs=0.01)
    assert delays["pulser_hold_b"] == pytest.approx(349.5, abs=0.01)
    assert delays["path_hold_b"] == pytest.approx(1406.0, abs=0.01)


def test_failed_measurement_fails_the_run():
    with pytest.raises(refreg.BenchError, match="failure"):
        refreg.read_edges((CASES / "refreg_failed.log").read_text(), "low")


def test_swapped_edges_fail():
    with pytest.raises(refreg.BenchError, match="out of order"):
        refreg.read_edges((CASES / "refreg_swapped.log").read_text(), "quiet")


def test_missing_run_and_line_fail():
    log = (CASES / "refreg_path.log").read_text()
    with pytest.raises(refreg.BenchError, match="no edges"):
        refreg.read_edges(log, "ripple")
    with pytest.raises(refreg.BenchError, match="no step line"):
        refreg.read_line(log, "step", 5)
    with pytest.raises(refreg.BenchError, match="no rail quiet line"):
        refreg.read_line("rail quiet 0.99 garbled\n", "rail quiet", 4)


def test_rail_and_pulser_timing():
    log = (CASES / "refreg_path.log").read_text()
    assert refreg.read_line(log, "rail quiet", 4) == pytest.approx([0.9987, -0.00138612, 6.95929e-4, 8.1234e-4])
    timing = refreg.pulser_timing(log, "quiet")
    assert timing["hold_width_ps"] == pytest.approx(1580.0, abs=0.01)
    assert timing["pulse_start_ps"] == pytest.approx(300.0, abs=0.01)
    assert timing["pulse_width_ps"] == pytest.approx(700.0, abs=0.01)
    assert timing["slk_ps"] == pytest.approx(1100.0, abs=0.01)


def test_pulser_timing_out_of_order_fails():
    log = "timing quiet 1.7336E-08 1.5756E-08 1.6056E-08 1.6756E-08 1.6856E-08 1.7556E-08 1.5760E-08 1.0 1.0\n"
    with pytest.raises(refreg.BenchError, match="out of order"):
        refreg.pulser_timing(log, "quiet")


# supply figures

def test_static_slopes_keep_sign_and_scale():
    low = times(0, 250, 1060, 1360, 1400)
    high = times(0, 248, 1061, 1357, 1399)
    slopes = refreg.static_slopes(low, high)
    assert slopes["refbuf"] == pytest.approx(-0.1)
    assert slopes["dtc"] == pytest.approx(0.15)
    assert slopes["pulser"] == pytest.approx(-0.2)
    assert slopes["path"] == pytest.approx(-0.15)
    assert slopes["pulser_hold_b"] == pytest.approx(-0.1)
    reversed_slopes = refreg.static_slopes(high, low)
    assert reversed_slopes["path"] == pytest.approx(0.15)


def test_ripple_fit_recovers_the_amplitude():
    period = 1 / refreg.RIPPLE_HZ
    quiet, ripple = {}, {}
    for edge in range(3, 10):
        start = edge * refreg.T_REF
        phase = 2 * math.pi * refreg.RIPPLE_HZ * start
        quiet[edge] = (start, start + 250e-12, start + 1060e-12, start + 1360e-12, start + 1400e-12)
        path_shift = 3e-12 * math.sin(phase + 0.7) + 0.4e-12
        ripple[edge] = (start, start + 250e-12, start + 1060e-12 + path_shift, start + 1360e-12 + path_shift,
                        start + 1400e-12 + 2 * path_shift)
    slopes = refreg.ripple_slopes(quiet, ripple, 0.0)
    assert slopes["path"] == pytest.approx(0.3, rel=1e-6)
    assert slopes["dtc"] == pytest.approx(0.3, rel=1e-6)
    assert slopes["refbuf"] == pytest.approx(0.0, abs=1e-9)
    assert slopes["path_hold_b"] == pytest.approx(0.6, rel=1e-6)
    assert period > 0


def test_ripple_fit_needs_enough_edges():
    edge = (0.0, 250e-12, 1060e-12, 1360e-12, 1400e-12)
    with pytest.raises(refreg.BenchError, match="edges"):
        refreg.ripple_slopes({3: edge, 4: edge}, {3: edge, 4: edge}, 0.0)


def test_sine_fit_rejects_one_phase():
    with pytest.raises(refreg.BenchError, match="spread"):
        refreg.sine_amplitude([0.5] * 5, [1.0] * 5)


# corners

def test_corner_header_carries_the_model_sections(tmp_path):
    corner = refreg.Corner("slow", tmp_path)
    header = corner.header.read_text()
    assert "mos_ss" in header and "res_wcs" in header and "cap_wcs" in header and "hbt_wcs" in header
    assert ".temp 125" in header and corner.vdd == pytest.approx(1.14)
    assert "cornerMOSlv.lib mos_ss" in header
    cells = corner.netlist.read_text()
    assert all(f"blocks/{name}.spice" in cells for name in refreg.BLOCKS)
    fast = refreg.Corner("fast", tmp_path / "fast")
    assert "mos_ff" in fast.header.read_text() and fast.temp == pytest.approx(-40)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(refreg.BenchError, match="no corner"):
        refreg.Corner("nokit", tmp_path)


def test_regulator_figures():
    figures = refreg.regulator_figures((CASES / "refreg_regulator.log").read_text())
    assert figures["rail_v"] == pytest.approx(0.888127)
    assert figures["line_mv_per_mv"] == pytest.approx(0.0565)
    assert figures["ripple_50mhz_mv"] == pytest.approx(10 * 10 ** (-31.7409 / 20))
    assert figures["step_dip_mv"] == pytest.approx(173.905)
    assert figures["step_drop_mv"] == pytest.approx(187.367)
    assert figures["step_overshoot_mv"] == pytest.approx(-0.079)
    assert figures["step_ringing_mv"] == pytest.approx(1.46)


def test_regulator_log_without_step_fails():
    log = (CASES / "refreg_regulator.log").read_text().replace("step ", "stop ")
    with pytest.raises(refreg.BenchError, match="no step line"):
        refreg.regulator_figures(log)
