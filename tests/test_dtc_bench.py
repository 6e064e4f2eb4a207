"""Checks of the DTC bench's log reader and transfer figures."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dtc", ROOT / "benches" / "dtc.py")
dtc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dtc)

FULL = dtc.FULL_SCALE
USAGE_LINES = """Transient analysis time = 2.34607

Transient timepoints = 719

Transient iterations = 1586
Total elapsed time (seconds) = 188.993
Rejected timepoints = 0
Stack = 0 bytes.
"""


def line_delays(zero_ps=1000.0, lsb_ps=0.5, bow_ps=0.0):
    return {code: zero_ps + lsb_ps * code + bow_ps * math.sin(math.pi * code / FULL) for code in dtc.bench_codes()}


def log_of(delays, period_code, settled_drift_s=0.0):
    lines = [USAGE_LINES]
    lines += [f"result {code} {delay * 1e-12:.9e}" for code, delay in delays.items()]
    lines.append(f"period {period_code} {(delays[0] + 0.5 * period_code) * 1e-12:.9e}")
    for code in (0, FULL):
        lines.append(f"settled {code} {delays[code] * 1e-12 + settled_drift_s:.9e} 0.001 1.199 -4.4e-04")
    return "\n".join(lines) + "\n"


# log reader

def test_reads_every_code_period_and_settled_run():
    delays = line_delays()
    read, period_code, settled = dtc.read_results(log_of(delays, 417), dtc.bench_codes())
    assert read[512] == pytest.approx(1256.0, abs=1e-6)
    assert period_code == 417
    assert read[417] == pytest.approx(1208.5, abs=1e-6)
    assert set(settled) == {0, FULL}
    assert settled[FULL][3] == pytest.approx(-4.4e-4)


def test_usage_lines_are_no_failure():
    delays = line_delays()
    dtc.read_results(log_of(delays, 417), dtc.bench_codes())


def test_missing_code_fails():
    delays = line_delays()
    del delays[256]
    with pytest.raises(RuntimeError, match="256"):
        dtc.read_results(log_of(delays, 417), dtc.bench_codes())


def test_error_line_fails():
    text = "Error: measure delay_16 failed\n" + log_of(line_delays(), 417)
    with pytest.raises(RuntimeError, match="failure"):
        dtc.read_results(text, dtc.bench_codes())


def test_missing_period_and_settled_runs_fail():
    text = log_of(line_delays(), 417)
    with pytest.raises(RuntimeError, match="period"):
        dtc.read_results("\n".join(line for line in text.split("\n") if not line.startswith("period")), dtc.bench_codes())
    with pytest.raises(RuntimeError, match="settled"):
        dtc.read_results("\n".join(line for line in text.split("\n") if not line.startswith(f"settled {FULL}")), dtc.bench_codes())


# transfer figures

def test_straight_line():
    delays = line_delays(lsb_ps=0.5)
    delays[417] = 1000 + 0.5 * 417
    figures, inl = dtc.transfer_figures(delays, 417)
    assert figures["range_ps"] == pytest.approx(0.5 * FULL)
    assert figures["lsb_ps"] == pytest.approx(0.5)
    assert figures["inl_ps"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["reversals"] == 0
    assert figures["delay_zero_ps"] == pytest.approx(1000)


def test_bow_gives_its_peak_as_inl():
    delays = line_delays(lsb_ps=0.5, bow_ps=2.0)
    delays[417] = 1000 + 0.5 * 417 + 2.0 * math.sin(math.pi * 417 / FULL)
    figures, inl = dtc.transfer_figures(delays, 417)
    assert figures["inl_ps"] == pytest.approx(2.0, abs=0.01)
    assert inl[512] == pytest.approx(2.0, abs=0.01)
    assert inl[0] == 0 and inl[FULL] == pytest.approx(0, abs=1e-9)


def test_period_inl_uses_the_period_end_point():
    # a kink at code 417 bends the full-scale line but leaves the period's own line straight
    delays = {code: 1000 + (0.5 * code if code <= 417 else 0.5 * 417 + 0.6 * (code - 417)) for code in dtc.bench_codes()}
    delays[417] = 1000 + 0.5 * 417
    figures, _ = dtc.transfer_figures(delays, 417)
    assert figures["inl_period_ps"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_ps"] > 10


def test_reversal_and_dnl_of_a_short_step():
    delays = line_delays(lsb_ps=0.5)
    delays[16] = delays[15] - 0.1
    figures, _ = dtc.transfer_figures(delays, 512)
    assert figures["reversals"] == 1
    assert figures["dnl_max_lsb"] == pytest.approx(1.2, abs=1e-6)


def test_falling_transfer_or_missing_end_fails():
    delays = {code: 1000 - 0.5 * code for code in dtc.bench_codes()}
    with pytest.raises(ValueError, match="full-scale"):
        dtc.transfer_figures(delays, 512)
    delays = line_delays()
    del delays[FULL]
    with pytest.raises(ValueError):
        dtc.transfer_figures(delays, 512)


# deck

def test_codes_hold_both_sides_of_every_carry():
    codes = dtc.bench_codes()
    for bit in range(1, dtc.BITS):
        assert (1 << bit) - 1 in codes and 1 << bit in codes
    assert codes[0] == 0 and codes[-1] == FULL
    assert all(code in codes for code in range(0, FULL, dtc.CODE_SPACING))
    assert len(codes) < len(dtc.bench_codes(16))


def test_code_sources_are_altered_without_reset():
    lines = dtc.set_code(5, 1.2)
    assert lines[0] == "alter vcode_0 dc=1.2"
    assert lines[1] == "alter vcode_1 dc=0.0"
    assert lines[2] == "alter vcode_2 dc=1.2"
    assert all(line.endswith("dc=0.0") for line in lines[3:])
    deck = dtc.control(dtc.bench_codes(), 1.2)
    assert "reset" not in deck.split()
    assert "alterparam" not in deck


def test_every_run_prints_its_usage():
    lines = dtc.control(dtc.bench_codes(), 1.2).split("\n")
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == len(dtc.bench_codes()) + 3
    assert all(lines[index + 1] == dtc.USAGE for index in runs)
    assert lines[-3] == "rusage all"
