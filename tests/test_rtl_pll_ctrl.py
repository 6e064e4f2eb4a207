"""pll_ctrl in Icarus around a behavioural plant: search, FLL exits, hand-over, tracking, offset loop, registers."""

import shutil
import subprocess
from pathlib import Path

import pytest

from sspll.dtc_cal import gain_from_n

ROOT = Path(__file__).resolve().parents[1]
ONE = 1 << 24
F_REF_MHZ = 156.25

IDLE, BIAS_WAIT, PRESET, SEARCH, FINAL, FLL_RELEASE, FLL, TRACK = range(8)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    target = tmp_path_factory.mktemp("pll_ctrl") / "rtl_pll_ctrl_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests" / "cases" / "rtl_pll_ctrl_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "rtl_pll_ctrl_tb", "-o", str(target), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return target


def run(image, tmp_path, cycles, apb=(), **plant):
    arguments = ["vvp", "-n", str(image), f"+cycles={cycles}"]
    arguments += [f"+{name}={value}" for name, value in plant.items()]
    if apb:
        path = tmp_path / "apb.txt"
        path.write_text("".join(" ".join(str(x) for x in operation) + "\n" for operation in apb))
        arguments.append(f"+apb={path}")
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(result.stdout + result.stderr)
    trace, reads, end, words = [], [], None, []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["at"]:
            values = dict(zip(fields[2::2], fields[3::2]))
            if any(not value.isdigit() for value in values.values()):
                raise RuntimeError(f"unknown output: {line}")
            trace.append((int(fields[1]), {name: int(value) for name, value in values.items()}))
        elif fields[:1] in (["read"], ["write"]):
            reads.append((fields[0], *map(int, fields[1:])))
        elif fields[:1] == ["word"]:
            words.append({name: int(value) for name, value in zip(fields[2::2], fields[3::2])})
        elif fields[:1] == ["end"]:
            end = {name: int(value) for name, value in zip(fields[2::2], fields[3::2])}
    if end is None:
        raise RuntimeError("the testbench printed no end line")
    if words:
        end["words"] = words
    return trace, reads, end


def channel_writes(mhz, cycle):
    ratio = mhz / F_REF_MHZ
    n_int = int(ratio)
    frac = round((ratio - n_int) * ONE)
    return [(cycle, 1, 1, n_int), (cycle, 1, 2, frac & 0xffff), (cycle, 1, 3, frac >> 16)], n_int, frac


def first(trace, **wanted):
    for cycle, values in trace:
        if all(values[name] == value for name, value in wanted.items()):
            return cycle, values
    return None, None


def states(trace):
    return [values["state"] for _, values in trace]


def bands_in(trace, state):
    return [values["band"] for _, values in trace if values["state"] == state]


def fll_entries(trace):
    """(cycle, band) of every entry into the FLL state."""
    entries, before = [], None
    for cycle, values in trace:
        if values["state"] == FLL and before != FLL:
            entries.append((cycle, values["band"]))
        before = values["state"]
    return entries


def pump_closings(trace):
    """(cycle, band) of every rise of cp_en."""
    closings, before = [], 0
    for cycle, values in trace:
        if values["cp_en"] and not before:
            closings.append((cycle, values["band"]))
        before = values["cp_en"]
    return closings


# band search

def expected_band(channel, band_zero=5300.0, band_step=31.25):
    frequencies = [band_zero - band_step * band for band in range(32)]
    return min(range(32), key=lambda band: (abs(frequencies[band] - channel), band))


@pytest.mark.parametrize("channel", [4680.0, 4790.0, 4780.0, 4800.0, 4920.0])
def test_search_keeps_the_nearer_band(image, tmp_path, channel):
    writes, _, _ = channel_writes(channel, 320)
    trace, _, _ = run(image, tmp_path, 4500, apb=writes, channel=channel)
    cycle, values = first(trace, state=FLL)
    assert cycle is not None and values["band"] == expected_band(channel)
    assert cycle < 400 + 3000


def test_search_trial_bits_follow_the_count(image, tmp_path):
    # With 62.5 MHz bands 4.70 GHz lies at band 9.6, more than a count from either neighbour, so
    # bit 4 is cleared, 8 kept, 4 and 2 cleared and 1 kept, and the final count picks band 10.
    writes, _, _ = channel_writes(4700.0, 320)
    trace, _, _ = run(image, tmp_path, 4000, apb=writes, channel=4700.0, band_step=62.5)
    assert bands_in(trace, SEARCH)[-5:] == [16, 8, 12, 10, 9]
    assert bands_in(trace, FINAL) == [9, 10]
    assert bands_in(trace, FLL)[0] == 10


def test_band_two_megahertz_from_the_midpoint_takes_the_faster(image, tmp_path):
    # bands 16 (4800) and 17 (4768.75): 4786 is 14 MHz from 16 and 17.25 from 17
    writes, _, _ = channel_writes(4786.0, 320)
    trace, _, _ = run(image, tmp_path, 4000, apb=writes, channel=4786.0)
    assert first(trace, state=FLL)[1]["band"] == 16


# FLL and hand-over

def test_clean_fll_hands_over_after_512_cycles(image, tmp_path):
    trace, _, _ = run(image, tmp_path, 4300)
    (fll, _), = fll_entries(trace)
    release, values = first(trace, state=FLL_RELEASE)
    assert values["div_rst"] == 1 and fll == release + 2
    (closing, _), = pump_closings(trace)
    _, values = first(trace, cp_en=1)
    assert closing == fll + 5 and values["cp_preset"] == 0 and values["div_rst"] == 0
    track, values = first(trace, state=TRACK)
    assert track - closing == 514
    assert (values["cp_en"], values["gm_en"], values["vt_mode"], values["lock"]) == (0, 1, 1, 1)


def test_pfd_paired_a_period_apart_is_released_again(image, tmp_path):
    # late at both reads: three more releases of seven cycles each, then the pump closes anyway
    trace, _, _ = run(image, tmp_path, 3700, fll_flags=1)
    entries = fll_entries(trace)
    assert [cycle - entries[0][0] for cycle, _ in entries[:4]] == [0, 7, 14, 21]
    assert pump_closings(trace)[0][0] == entries[3][0] + 5


def test_late_pfd_steps_faster_twice_then_searches(image, tmp_path):
    trace, _, end = run(image, tmp_path, 5000, fll_flags=1)
    closings = pump_closings(trace)
    assert [band for _, band in closings] == [16, 15, 14]
    assert any(cycle > closings[2][0] and values["state"] == PRESET for cycle, values in trace)
    assert end["flags"] & 1 and TRACK not in states(trace)


def test_early_pfd_steps_slower(image, tmp_path):
    trace, _, _ = run(image, tmp_path, 4200, fll_flags=2)
    assert [band for _, band in fll_entries(trace)][:3] == [16, 17, 18]


def test_mixed_flags_reach_the_time_out(image, tmp_path):
    trace, _, _ = run(image, tmp_path, 6500, fll_flags=3)
    entries = fll_entries(trace)
    assert entries[1][0] - entries[0][0] == 900 + 1 + 2


def test_vtune_high_after_blanking_steps_faster(image, tmp_path):
    trace, _, _ = run(image, tmp_path, 4200, fll_vtune=0.8)
    entries = fll_entries(trace)
    assert entries[1][1] == 15 and entries[1][0] - entries[0][0] == 266 + 1 + 2


def test_vtune_low_steps_slower_and_blocks_lock(image, tmp_path):
    trace, _, _ = run(image, tmp_path, 4200, fll_vtune=0.4)
    assert [band for _, band in fll_entries(trace)][:2] == [16, 17] and TRACK not in states(trace)


def test_blanking_register_moves_the_vtmon_exit(image, tmp_path):
    trace, _, _ = run(image, tmp_path, 4200, fll_vtune=0.8, apb=[(320, 1, 16, 100)])
    entries = fll_entries(trace)
    assert entries[1][0] - entries[0][0] == 100 + 1 + 2


# tracking

def releases_in_track(trace):
    return [cycle for cycle, values in trace if values["state"] == TRACK and values["div_rst"] == 1]


def test_divider_released_64_cycles_after_hand_over(image, tmp_path):
    trace, _, _ = run(image, tmp_path, 4500)
    track = first(trace, state=TRACK)[0]
    assert releases_in_track(trace) == [track + 65]


def slip_cycles(trace, after):
    """Cycles from after to the first return to the FLL, or None."""
    back = [cycle for cycle, values in trace if values["state"] == FLL_RELEASE and cycle > after]
    return back[0] - after if back else None


@pytest.mark.parametrize("landing, drift", [(0.0, 0.0035), (0.72, -0.0035)])
def test_slow_drift_releases_again_and_keeps_lock(image, tmp_path, landing, drift):
    # the divider delay moves by 0.7 T_vco in 200 cycles, through three or four zones
    trace, _, end = run(image, tmp_path, 6000, drift=drift, landing=landing)
    assert len(releases_in_track(trace)) >= 3
    assert states(trace)[-1] == TRACK and end["flags"] & 2 == 0


@pytest.mark.parametrize("landing, jump", [(0.0, 1.0), (0.0, -1.0), (0.72, 1.0), (0.72, -1.0), (0.3, -1.0)])
def test_cycle_slip_hands_back_to_the_fll(image, tmp_path, landing, jump):
    trace, _, end = run(image, tmp_path, 5000, jump=jump, jump_cycle=4100, landing=landing)
    assert slip_cycles(trace, 4100) < 50
    assert end["flags"] & 2


@pytest.mark.parametrize("jump", [-0.8, 0.8])
def test_jump_past_the_wide_window_is_a_slip(image, tmp_path, jump):
    trace, _, end = run(image, tmp_path, 4500, jump=jump, jump_cycle=4100)
    assert end["flags"] & 2


def test_jump_inside_the_window_is_ignored(image, tmp_path):
    trace, _, end = run(image, tmp_path, 4500, jump=0.3, jump_cycle=4100)
    assert end["flags"] & 2 == 0 and states(trace)[-1] == TRACK


def test_release_landing_outside_the_window_is_left_alone(image, tmp_path):
    # a divider delay of 0.72 T_vco puts every release between the windows, which is no slip
    trace, _, end = run(image, tmp_path, 6000, landing=0.72)
    assert len(releases_in_track(trace)) == 1
    assert states(trace)[-1] == TRACK and end["flags"] & 2 == 0


# slicer offset loop and gain

@pytest.mark.parametrize("offset", [-12.0, 9.0])
def test_offset_loop_nulls_the_slicer(image, tmp_path, offset):
    _, _, end = run(image, tmp_path, 4800, offset=offset, seed=3)
    assert abs(end["trim"] - offset) <= 2


def test_channel_write_reloads_the_gain(image, tmp_path):
    writes, n_int, frac = channel_writes(4680.0, 320)
    _, reads, end = run(image, tmp_path, 1000, apb=writes + [(900, 0, 7, 0)], channel=4680.0)
    assert reads[-1][3] == gain_from_n(3304, n_int, frac) == 3387


# modulus timing

@pytest.mark.parametrize("mhz", [4800.0, 4913.0])
def test_modulus_leads_the_code_by_one_edge(image, tmp_path, mhz):
    # The code serves the edge whose accumulator phase is shown, and the modulus the count that
    # starts at that edge, so it carries the next addition.
    writes, n_int, frac = channel_writes(mhz, 10)
    _, _, end = run(image, tmp_path, 200, apb=writes, channel=mhz, words=200)
    rows = end["words"][60:]
    carries = 0
    for row in rows:
        carry = int(row["phase"] + frac >= ONE)
        carries += carry
        assert row["mod"] == n_int + carry
        assert row["code"] == min(((ONE - row["phase"]) * row["gain"] + (1 << 25)) >> 26, 1023)
    assert 0 < carries < len(rows)


# registers

RESET_VALUES = {0: 15, 1: 30, 2: 0x51ec, 3: 0xb8, 5: 0, 6: 16, 7: 3304, 8: 3304, 9: 2400, 10: 4000,
                12: 0x5555, 13: 0x5555, 14: 0x5555, 15: 0x5555, 16: 266, 17: 900, 18: 0}


def test_register_reset_values(image, tmp_path):
    _, reads, _ = run(image, tmp_path, 200, apb=[(10 + 4 * k, 0, address, 0) for k, address in
                                                  enumerate(RESET_VALUES)])
    assert {address: data for _, _, address, data, _ in reads} == RESET_VALUES
    assert all(error == 0 for *_, error in reads)


def test_unmapped_address_errors(image, tmp_path):
    _, reads, _ = run(image, tmp_path, 100, apb=[(10, 0, 19, 0), (20, 1, 63, 5), (30, 0, 18, 0)])
    assert [error for *_, error in reads] == [1, 1, 0]


def test_channel_fields_change_together(image, tmp_path):
    apb = [(10, 1, 1, 31), (14, 1, 2, 0x1234), (18, 0, 1, 0), (22, 0, 2, 0), (26, 1, 3, 0x56), (30, 0, 1, 0),
           (34, 0, 2, 0), (38, 0, 3, 0)]
    _, reads, _ = run(image, tmp_path, 100, apb=apb)
    assert [data for kind, _, _, data, _ in reads if kind == "read"] == [30, 0x51ec, 31, 0x1234, 0x56]


def test_gm_trim_follows_the_band(image, tmp_path):
    # band 16 is the lowest pair of the third table word
    trace, _, _ = run(image, tmp_path, 400, apb=[(10, 1, 14, 0xaaa7)])
    assert trace[-1][1]["gm_trim"] == 3 and trace[-1][1]["band"] == 16


def test_channel_write_restarts_the_search(image, tmp_path):
    writes, _, _ = channel_writes(4900.0, 4200)
    trace, _, _ = run(image, tmp_path, 5200, apb=writes, channel=4800.0)
    assert first(trace, state=TRACK)[0] < 4200
    later = [values["state"] for cycle, values in trace if cycle > 4200]
    assert later[:2] == [PRESET, SEARCH]


def test_missing_plusarg_fails(image, tmp_path):
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert "cycles missing" in result.stdout + result.stderr
