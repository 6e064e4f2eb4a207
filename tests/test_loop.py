"""Helpers of the loop benches: channel word, reference edges, tuning points and figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

POINTS = [(0.3, 4.70e9, 0.9), (0.45, 4.73e9, 0.9), (0.6, 4.77e9, 0.9), (0.75, 4.80e9, 0.9)]


def test_channel_word():
    channel = loop.Channel(30.72)
    assert (channel.n_int, channel.frac) == (30, 12079596)
    assert channel.f_vco == pytest.approx(4.8e9, rel=1e-7)
    assert channel.t_vco == pytest.approx(208.333e-12, rel=1e-5)


def test_reference_edges_and_step():
    edges = loop.reference_edges(5, shift=-3e-12, step_at=3, step=10e-12)
    periods = [b - a for a, b in zip(edges, edges[1:])]
    assert edges[0] == pytest.approx(loop.FIRST_EDGE - 3e-12)
    assert periods[:2] == pytest.approx([loop.T_REF] * 2)
    # the step delays edge 3 and every later edge, not edge 2
    assert periods[2] == pytest.approx(loop.T_REF + 10e-12)
    assert periods[3] == pytest.approx(loop.T_REF)


def test_reference_waveform_is_clipped_and_rises_at_the_edges():
    edges = loop.reference_edges(2)
    text = loop.reference_pwl(edges, edges[-1] + 1e-9, 1.2)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[-1] == pytest.approx(edges[-1] + 1e-9)
    # half way up at each rising edge
    for edge in edges:
        index = max(i for i, t in enumerate(times) if t < edge)
        assert levels[index] == 0 and levels[index + 1] == 1.2


def test_interpolate_and_slope_between_unequal_steps():
    assert loop.interpolate(POINTS, 0.5) == pytest.approx(4.73e9 + 0.05 / 0.15 * 0.04e9)
    assert loop.kvco(POINTS, 0.5) == pytest.approx(0.04e9 / 0.15)
    assert loop.kvco(POINTS, 0.7) == pytest.approx(0.03e9 / 0.15)


def test_outside_the_points_fails():
    with pytest.raises(loop.BenchError, match="outside"):
        loop.kvco(POINTS, 0.9)
    with pytest.raises(loop.BenchError, match="outside"):
        loop.interpolate(POINTS, 0.2)


def test_figures_must_all_be_there():
    text = "noise\ndelay_ps = 12.5\ndelay_ps = 13.5\n"
    assert loop.read_figures(text, ["delay_ps"]) == {"delay_ps": 13.5}
    with pytest.raises(loop.BenchError, match="no value for range_ps"):
        loop.read_figures(text, ["delay_ps", "range_ps"])


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(loop.BenchError, match="through signoff"):
        loop.Corner()


def test_ngspice_run_and_its_failures(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("RC divider, no error here\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
                    ".control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n")
    assert loop.read_figures(loop.ngspice(good, tmp_path / "good.log"), ["half"])["half"] == pytest.approx(0.5)
    bad = tmp_path / "bad.sp"
    bad.write_text("RC divider with a missing model\nv1 a 0 1\nq1 a b 0 nomodel\nr2 b 0 1k\n"
                   ".control\nop\n.endc\n.end\n")
    with pytest.raises(loop.BenchError, match="ngspice failed on bad.sp"):
        loop.ngspice(bad, tmp_path / "bad.log")
