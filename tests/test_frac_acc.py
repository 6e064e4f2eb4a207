"""Fractional accumulator in Icarus against the accumulator equations."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sspll.raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
SIZE = 1 << 24


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path_factory.mktemp("icarus") / "frac_acc_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image),
         str(ROOT / "rtl" / "frac_acc.sv"), str(ROOT / "tests" / "cases" / "frac_acc_tb.sv")],
        check=True, capture_output=True, text=True)
    return image


def run(image, n_int, frac, gain, en=1, edges=64):
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+n_int={n_int}", f"+frac={frac}", f"+gain={gain}",
         f"+en={en}", f"+edges={edges}"],
        check=True, capture_output=True, text=True)
    reset = None
    rows = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["reset"]:
            reset = fields[1:]
        elif fields[:1] == ["edge"]:
            rows.append(fields[1:])
    assert reset is not None and len(rows) == edges, result.stdout
    assert reset[0] == "0", f"unknown output during reset: {reset}"
    assert all(row[1] == "0" for row in rows), "unknown output after reset"
    return [int(x) for x in reset[1:]], [[int(x) for x in row[2:]] for row in rows]


def expected(n_int, frac, gain, edges):
    rows = []
    for k in range(edges):
        acc = (k * frac) % SIZE
        carry = (k * frac) // SIZE - ((k - 1) * frac) // SIZE if k > 0 else 0
        raw = ((SIZE - acc) * gain + (1 << 25)) >> 26
        rows.append([n_int + carry, min(raw, 1023), int(raw > 1023)])
    return rows


@pytest.mark.parametrize("n_int, ratio, gain", [
    (30, 0.72, 2032),
    (31, 0.488, 1500),
    (29, 0.952, 4000),
])
def test_sequence_follows_equations(bench, n_int, ratio, gain):
    frac = round(ratio * SIZE)
    reset, rows = run(bench, n_int, frac, gain)
    assert reset == [n_int, round(gain / 4), 0]
    assert rows == expected(n_int, frac, gain, len(rows))


def test_mean_modulus_is_the_ratio(bench):
    frac = round(0.72 * SIZE)
    _, rows = run(bench, 30, frac, 2032, edges=200)
    moduli = [row[0] for row in rows[1:]]
    assert sum(moduli) / len(moduli) == pytest.approx(30.72, abs=0.01)


def test_delay_code_tracks_residue(bench):
    frac = round(0.488 * SIZE)
    _, rows = run(bench, 31, frac, 2000, edges=8)
    for k, row in enumerate(rows):
        residue = 1 - ((k * frac) % SIZE) / SIZE
        assert abs(row[1] - residue * 500) <= 0.5


@pytest.mark.parametrize("gain, code, sat", [(4095, 1023, 1), (4094, 1023, 1), (4093, 1023, 0), (4, 1, 0)])
def test_code_clamps_and_flags(bench, gain, code, sat):
    reset, rows = run(bench, 30, 0, gain, edges=4)
    assert reset == [30, code, sat]
    assert all(row == [30, code, sat] for row in rows)


def test_disabled_holds_reset_values(bench):
    reset, rows = run(bench, 30, round(0.72 * SIZE), 2032, en=0, edges=8)
    assert all(row == reset == [30, 508, 0] for row in rows)


COSIM_DECK = """Accumulator in d_cosim on ideal bridges
vclk clk 0 pulse(0 1.2 1n 60p 60p 3.14n 6.4n)
vreset rst_n 0 pwl(0 0 6n 0 6.06n 1.2)
aclock [clk rst_n] [clk_d rst_n_d] clock_bridge
.model clock_bridge adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
aaccumulator [clk_d rst_n_d] [{digital}] accumulator
.model accumulator d_cosim simulation="ivlng" delay=300p
+ sim_args=["{image}" "+n_int={n_int}" "+frac={frac}" "+gain={gain}" "+en=1"]
aout [{digital}] [{analog}] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
{loads}
.control
set num_threads=1
tran 10p {stop}n
write cosim.raw {analog}
.endc
.end
"""


def test_cosimulation_bit_order(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    image = tmp_path / "frac_acc_cosim.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "frac_acc_cosim", "-o", str(image),
         str(ROOT / "rtl" / "frac_acc.sv"), str(ROOT / "benches" / "frac_acc_cosim.sv")],
        check=True, capture_output=True, text=True)

    # deck at N = 31.488
    n_int, frac, gain, edges = 31, round(0.488 * SIZE), 1500, 16
    bits = ["sat"] + [f"mod_{i}" for i in range(5, -1, -1)] + [f"code_{i}" for i in range(9, -1, -1)]
    deck = COSIM_DECK.format(
        digital=" ".join(b + "_d" for b in bits), analog=" ".join(bits), image=image,
        n_int=n_int, frac=frac, gain=gain, stop=8 + 6.4 * edges,
        loads="\n".join(f"r{b} {b} 0 1meg" for b in bits))
    (tmp_path / "cosim.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FATAL" not in result.stdout + result.stderr
    data = read_raw(tmp_path / "cosim.raw")

    # words just before each rising edge
    rows = []
    for k in range(edges):
        instant = 7.4e-9 + k * 6.4e-9
        level = {b: np.interp(instant, data.time, data[b]) > 0.6 for b in bits}
        mod = sum(level[f"mod_{i}"] << i for i in range(6))
        code = sum(level[f"code_{i}"] << i for i in range(10))
        rows.append([mod, code, int(level["sat"])])
    assert rows == expected(n_int, frac, gain, edges)
