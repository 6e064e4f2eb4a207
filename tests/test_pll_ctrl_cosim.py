import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"^edge code (\d+) mod (\d+) gain (\d+) lock (\d)$", re.M)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path_factory.mktemp("cosim") / "pll_ctrl_cosim_tb.vvp"
    sources = [ROOT / "tests/cases/pll_ctrl_cosim_tb.sv", ROOT / "benches/pll_ctrl_cosim.sv",
               *sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-s", "pll_ctrl_cosim_tb", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return image


def run(image, **plusargs):
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)


def expected(n_int, frac, gain, edges):
    """Code and modulus of edges 1 .. edges of a run whose edge 0 had residue one."""
    codes, moduli = [], []
    for k in range(1, edges + 1):
        residue = (1 << 24) - (k * frac) % (1 << 24)
        codes.append(min((residue * gain + (1 << 25)) >> 26, 1023))
        moduli.append(n_int + ((k + 1) * frac >> 24) - (k * frac >> 24))
    return codes, moduli


@pytest.mark.parametrize("n_int, frac, gain", [(30, 12079596, 3274), (31, 8388608 - 4095, 3150),
                                               (29, 16777215, 3500)])
def test_started_logic_continues_the_residue_sequence(image, n_int, frac, gain):
    run_ = run(image, n_int=n_int, frac=frac, gain=gain, band=9, gm_on_ps=0, invert=0)
    lines = LINE.findall(run_.stdout)
    assert len(lines) == 24, run_.stdout + run_.stderr
    codes, moduli = expected(n_int, frac, gain, len(lines))
    assert [int(code) for code, _, _, _ in lines] == codes
    assert [int(modulus) for _, modulus, _, _ in lines] == moduli
    assert {int(line[2]) for line in lines} == {gain}
    assert {line[3] for line in lines} == {"1"}


def test_a_missing_plusarg_stops_the_run(image):
    run_ = run(image, n_int=30, frac=12079596, band=9, gm_on_ps=0, invert=0)
    assert not LINE.search(run_.stdout)
    assert "+gain missing" in run_.stdout + run_.stderr
