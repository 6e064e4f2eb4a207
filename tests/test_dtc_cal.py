"""dtc_cal and the gain from N: the Python model against known answers and against the RTL in Icarus."""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

from sspll import dtc_cal
from sspll.dtc_cal import DtcCal, gain_from_n

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ONE = 1 << 24


def compile_bench(folder, top, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return image


@pytest.fixture(scope="module")
def cal_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dtc_cal")
    return compile_bench(folder, "rtl_dtc_cal_tb", [ROOT / "rtl" / "dtc_cal.sv", CASES / "rtl_dtc_cal_tb.sv"])


@pytest.fixture(scope="module")
def gain_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain_from_n")
    return compile_bench(folder, "rtl_gain_from_n_tb",
                         [ROOT / "rtl" / "gain_from_n.sv", CASES / "rtl_gain_from_n_tb.sv"])


def run_cal(image, folder, rows, gain_min=dtc_cal.GAIN_MIN, gain_max=dtc_cal.GAIN_MAX):
    vectors = folder / "vectors.txt"
    vectors.write_text("".join(" ".join(str(x) for x in row) + "\n" for row in rows))
    result = subprocess.run(["vvp", "-n", str(image), f"+vectors={vectors}", f"+gain_min={gain_min}",
                             f"+gain_max={gain_max}"], capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(result.stdout + result.stderr)
    outputs = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("edge ")]
    if len(outputs) != len(rows) or f"done {len(rows)}" not in result.stdout:
        raise RuntimeError(f"{len(outputs)} edges printed for {len(rows)} vectors")
    for fields in outputs:
        if not all(field.isdigit() for field in fields):
            raise RuntimeError(f"unknown output {fields}")
    return [tuple(int(x) for x in fields) for fields in outputs]


def model_run(rows, gain_min=dtc_cal.GAIN_MIN, gain_max=dtc_cal.GAIN_MAX):
    model = DtcCal(gain_min=gain_min, gain_max=gain_max)
    outputs = []
    for load, gain, enable, now, before, sign in rows:
        if load:
            model.reset(gain)
        elif enable:
            model.step(now, before, sign)
        else:
            model.hold()
        outputs.append((model.gain, model.shift, int(model.failed)))
    return outputs


def accumulator_residues(frac, edges, start=0):
    acc = start
    residues = []
    for _ in range(edges):
        residues.append(ONE - acc)
        acc = (acc + frac) % ONE
    return residues


def closed_loop_rows(seed, frac, true_gain, edges, flip=0.25, start_gain=dtc_cal.G0_RESET):
    """Signs from a toy plant whose edge error follows (gain - true_gain) * d, with random flips."""
    rng = random.Random(seed)
    model = DtcCal(gain=start_gain)
    residues = accumulator_residues(frac, edges + 1, start=rng.randrange(ONE))
    rows = [(1, start_gain, 0, 0, 0, 0)]
    for k in range(1, edges + 1):
        change = residues[k] - residues[k - 1]
        sign = int((model.gain - true_gain) * change > 0)
        if rng.random() < flip:
            sign ^= 1
        rows.append((0, 0, 1, residues[k], residues[k - 1], sign))
        model.step(residues[k], residues[k - 1], sign)
    return rows


# known answers of the model

def test_one_update_each_sign():
    model = DtcCal(gain=3192)
    assert model.step(ONE, ONE // 2, 0) == 3194
    assert model.gacc == (3192 << dtc_cal.FRAC) + (ONE // 2 >> dtc_cal.SHIFT_FAST)
    model.reset(3192)
    assert model.step(ONE, ONE // 2, 1) == 3190
    model.reset(3192)
    assert model.step(ONE // 2, ONE, 0) == 3190


def test_small_updates_truncate_to_zero_both_ways():
    model = DtcCal(gain=3192)
    model.step(ONE, ONE - 1, 1)
    model.step(ONE - 1, ONE, 1)
    assert model.gacc == 3192 << dtc_cal.FRAC


def test_update_is_symmetric_in_sign():
    size = 3 << dtc_cal.SHIFT_FAST
    up, down = DtcCal(gain=3192), DtcCal(gain=3192)
    up.step(ONE, ONE - size, 0)
    down.step(ONE, ONE - size, 1)
    start = 3192 << dtc_cal.FRAC
    assert (up.gacc - start, down.gacc - start) == (3, -3)


def test_integer_channel_holds_gain():
    model = DtcCal(gain=3000)
    for k in range(2000):
        model.step(ONE, ONE, k % 2)
    assert (model.gain, model.shift, model.failed) == (3000, dtc_cal.SHIFT_FAST, False)


def test_clamp_sets_failed_and_freezes():
    model = DtcCal(gain=3990)
    steps = 0
    while not model.failed:
        model.step(ONE, 0, 0)
        steps += 1
    assert model.gain == dtc_cal.GAIN_MAX and steps == 3
    assert model.step(0, ONE, 0) == dtc_cal.GAIN_MAX
    model.reset(2410)
    while not model.failed:
        model.step(0, ONE, 0)
    assert model.gain == dtc_cal.GAIN_MIN


def test_gear_steps_on_alternating_blocks():
    model = DtcCal()
    for block in range(dtc_cal.GEAR_ALTERNATIONS + 1):
        for _ in range(dtc_cal.GEAR_BLOCK):
            model.step(ONE, ONE - ONE // 64, block % 2)
    assert model.shift == dtc_cal.SHIFT_FAST + 1
    for block in range(200):
        for _ in range(dtc_cal.GEAR_BLOCK):
            model.step(ONE, ONE - ONE // 64, block % 2)
    assert model.shift == dtc_cal.SHIFT_SLOW


def test_steady_trend_keeps_fast_gear():
    model = DtcCal(gain=2500)
    for _ in range(10 * dtc_cal.GEAR_BLOCK):
        model.step(ONE // 2 + 100, ONE // 2, 0)
    assert model.shift == dtc_cal.SHIFT_FAST


@pytest.mark.parametrize("true_gain", [3000, 3400])
def test_converges_from_both_sides(true_gain):
    rows = closed_loop_rows(7, round(0.72 * ONE), true_gain, 8000, flip=0.1)
    gain, shift, failed = model_run(rows)[-1]
    assert abs(gain - true_gain) <= 3 and not failed
    assert shift > dtc_cal.SHIFT_FAST


@pytest.mark.parametrize("bad", [-1, 1 << 25, 1.5, None])
def test_garbled_residue_raises(bad):
    with pytest.raises((ValueError, TypeError)):
        DtcCal().step(bad, ONE, 0)


def test_garbled_sign_raises():
    with pytest.raises(ValueError):
        DtcCal().step(ONE, ONE, 2)


# gain from the channel word

@pytest.mark.parametrize("ratio, expected", [(30.72, 3192), (29.952, 3272), (31.488, 3112), (29.0, 3371),
                                             (32.0, 3059)])
def test_gain_from_n_known(ratio, expected):
    n_int = int(ratio)
    frac = round((ratio - n_int) * ONE)
    assert gain_from_n(3192, n_int, frac) == expected
    assert abs(gain_from_n(3192, n_int, frac) - 3192 * (2 - ratio / 30.72)) <= 0.6


def test_gain_from_n_scales_with_g0():
    assert gain_from_n(1596, 30, round(0.72 * ONE)) == 1596
    assert gain_from_n(4095, 29, 0) == 4095


def test_gain_from_n_rejects_wide_input():
    with pytest.raises(ValueError):
        gain_from_n(4096, 30, 0)


# the RTL against the model

def test_rtl_missing_vectors_fail(cal_bench, tmp_path):
    result = subprocess.run(["vvp", "-n", str(cal_bench), f"+vectors={tmp_path / 'none.txt'}", "+gain_min=2400",
                             "+gain_max=4000"], capture_output=True, text=True)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr


# Near an integer ratio the residue changes little between wraps, so the gear stays fast for 8000 edges.
@pytest.mark.parametrize("seed, ratio, true_gain, geared", [(1, 0.72, 3100, True), (2, 0.0032, 3300, False),
                                                            (3, 0.488, 3192, True), (4, 0.952, 2900, True)])
def test_rtl_matches_model_closed_loop(cal_bench, tmp_path, seed, ratio, true_gain, geared):
    rows = closed_loop_rows(seed, round(ratio * ONE), true_gain, 8000, start_gain=3192)
    expected = model_run(rows)
    assert run_cal(cal_bench, tmp_path, rows) == expected
    assert (expected[-1][1] > dtc_cal.SHIFT_FAST) == geared


def test_rtl_matches_model_random(cal_bench, tmp_path):
    rng = random.Random(11)
    rows = []
    for k in range(3000):
        if rng.random() < 0.003:
            rows.append((1, rng.randrange(2500, 3900), 0, 0, 0, 0))
        else:
            rows.append((0, 0, int(rng.random() < 0.9), rng.randrange(ONE + 1), rng.randrange(ONE + 1),
                         rng.randrange(2)))
    assert run_cal(cal_bench, tmp_path, rows) == model_run(rows)


def test_rtl_matches_model_at_both_clamps(cal_bench, tmp_path):
    rng = random.Random(5)
    rows = [(1, 3800, 0, 0, 0, 0)]
    for _ in range(400):
        now, before = rng.randrange(ONE + 1), rng.randrange(ONE + 1)
        rows.append((0, 0, 1, now, before, int(now < before)))
    rows.append((1, 2600, 0, 0, 0, 0))
    for _ in range(400):
        now, before = rng.randrange(ONE + 1), rng.randrange(ONE + 1)
        rows.append((0, 0, 1, now, before, int(now > before)))
    expected = model_run(rows, gain_min=2450, gain_max=3950)
    assert expected[400][1:] == (dtc_cal.SHIFT_FAST, 1) and expected[400][0] == 3950
    assert expected[-1] == (2450, dtc_cal.SHIFT_FAST, 1)
    assert run_cal(cal_bench, tmp_path, rows, gain_min=2450, gain_max=3950) == expected


def test_rtl_garbled_vectors_fail(cal_bench, tmp_path):
    with pytest.raises(RuntimeError):
        run_cal(cal_bench, tmp_path, [(0, 0, 1, ONE, "x", 0)])


def test_rtl_gain_from_n_matches_model(gain_bench, tmp_path):
    rng = random.Random(3)
    channels = [(3192, 30, round(0.72 * ONE)), (3192, 29, 0), (3192, 32, 0), (4095, 29, 0)]
    channels += [(rng.randrange(2048, 4096), rng.randrange(29, 32), rng.randrange(ONE)) for _ in range(60)]
    vectors = tmp_path / "channels.txt"
    vectors.write_text("".join(f"{g0} {n_int} {frac}\n" for g0, n_int, frac in channels))
    result = subprocess.run(["vvp", "-n", str(gain_bench), f"+vectors={vectors}"], capture_output=True,
                            text=True, timeout=60, check=True)
    lines = result.stdout.splitlines()
    assert lines[0] == f"reset {dtc_cal.G0_RESET}"
    gains = [int(line.split()[1]) for line in lines if line.startswith("gain ")]
    assert all(line.split()[3] == "30" for line in lines if line.startswith("gain "))
    assert gains == [gain_from_n(*channel) for channel in channels]
