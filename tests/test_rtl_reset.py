"""Reset test of pll_ctrl: zero on the RTL, counted on a copy with an unreset register, errors raised."""

import shutil
from pathlib import Path

import pytest

from benches.logic_reset import ResetTestError, parse, reset_unknowns

ROOT = Path(__file__).resolve().parents[1]


def copy_rtl(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    return folder


def test_rtl_has_no_unknown_outputs():
    assert reset_unknowns() == 0


def test_unreset_band_is_counted(tmp_path):
    folder = copy_rtl(tmp_path)
    sequencer = folder / "sequencer.sv"
    text = sequencer.read_text()
    assert text.count("band            <= 5'd16;") == 1
    sequencer.write_text(text.replace("band            <= 5'd16;", "band            <= 'x;"))
    # five band bits in every one of the 14 samples, and the two trim bits that the band selects from
    # the first edge after the reset synchroniser lets go, in the last six
    assert reset_unknowns(rtl=folder) == 14 * 5 + 6 * 2


def test_compile_failure_raises(tmp_path):
    folder = copy_rtl(tmp_path)
    (folder / "lock_detect.sv").write_text("module lock_detect (;\n")
    with pytest.raises(ResetTestError):
        reset_unknowns(rtl=folder)


def test_missing_top_raises(tmp_path):
    folder = copy_rtl(tmp_path)
    (folder / "pll_ctrl.sv").unlink()
    with pytest.raises(ResetTestError):
        reset_unknowns(rtl=folder)


LOG = "".join(f"held {k} unknown 0 outputs 0\n" for k in range(3, 9))
LOG += "".join(f"released {k} unknown {k % 2} outputs 0\n" for k in range(1, 9))


def test_parse_sums_the_samples():
    assert parse(LOG + "samples 14\nreset_unknowns 4\n") == 4


@pytest.mark.parametrize("log", [
    LOG + "samples 14\n",
    LOG + "samples 14\nreset_unknowns 3\n",
    LOG.replace("released 8 unknown 0 outputs 0\n", "") + "samples 14\nreset_unknowns 4\n",
    "",
])
def test_parse_rejects_garbled_logs(log):
    with pytest.raises(ResetTestError):
        parse(log)
