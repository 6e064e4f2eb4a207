"""pll_ctrl in Icarus around a behavioural plant: search, FLL exits, hand-over, tracking, offset loop, registers."""

import json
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
    trace, reads, end, words, steps = [], [], None, [], []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["at"]:
            values = dict(zip(fields[2::2], fields[3::2]))
            if any(not value.isdigit() for value in values.values()):
                raise RuntimeError(f"unknown output: {line}")
            trace.append((int(fields[1]), {name: int(value) for name, value in values.items()}))
        elif fields[:1] in (["read"], ["write"]):
            reads.append((fields[0], *map(int, fields[1:])))
        elif fields[:1] == ["step"]:
            steps.append((int(fields[1]), int(fields[2])))
        elif fields[:1] == ["word"]:
            words.append({name: int(value) for name, value in zip(fields[2::2], fields[3::2])})
        elif fields[:1] == ["end"]:
            end = {name: int(value) for name, value in zip(fields[2::2], fields[3::2])}
    if end is None:
        raise RuntimeError("the testbench printed no end line")
    if words:
        end["words"] = words
    end["steps"] = steps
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
    assert closing == fll + 6 and values["cp_preset"] == 0 and values["div_rst"] == 0
    track, values = first(trace, state=TRACK)
    assert track - closing == 514
    assert (values["cp_en"], values["gm_en"], values["vt_mode"], values["lock"]) == (0, 1, 1, 1)


def test_pfd_paired_a_period_apart_is_released_again(image, tmp_path):
    # late at both reads: three more releases of eight cycles each, then the pump closes anyway
    trace, _, _ = run(image, tmp_path, 3700, fll_flags=1)
    entries = fll_entries(trace)
    assert [cycle - entries[0][0] for cycle, _ in entries[:4]] == [0, 8, 16, 24]
    assert pump_closings(trace)[0][0] == entries[3][0] + 6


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


def slip_cycles(trace, after):
    """Cycles from after to the first return to the FLL, or None."""
    back = [cycle for cycle, values in trace if values["state"] == FLL_RELEASE and cycle > after]
    return back[0] - after if back else None


def still_locked(trace, end):
    return states(trace)[-1] == TRACK and end["flags"] & 2 == 0 and end["mod_outside"] == 0


@pytest.mark.parametrize("landing, steps", [(0.0, []), (0.3, []), (0.72, [-1]), (0.55, [-1]), (-0.6, [1]),
                                            (0.9, [-1])])
def test_divider_released_once_and_stepped_toward_the_dtc_edge(image, tmp_path, landing, steps):
    trace, _, end = run(image, tmp_path, 5000, landing=landing)
    track = first(trace, state=TRACK)[0]
    assert releases_in_track(trace) == [track + 65]
    assert [step for _, step in end["steps"]] == steps
    assert all(track + 65 < cycle < track + 100 for cycle, _ in end["steps"])
    assert still_locked(trace, end)


@pytest.mark.parametrize("mhz, landing", [(4913.0, -0.6), (4680.0, 0.72)])
def test_hand_over_step_keeps_the_modulus_in_range(image, tmp_path, mhz, landing):
    # 4913 MHz counts 31 and 32, so a step up waits for a count of 31; 4680 MHz counts 29 and 30
    writes, _, _ = channel_writes(mhz, 320)
    trace, _, end = run(image, tmp_path, 5000, apb=writes, channel=mhz, landing=landing)
    assert len(end["steps"]) == 1 and still_locked(trace, end)


def test_drift_past_the_wide_window_is_stepped_back(image, tmp_path):
    # 0.8 T from the centre: a check of the narrow window's edge at 0.4 T, stepped there and back,
    # then the step that keeps the edge, from 0.75 T to -0.25 T
    trace, _, end = run(image, tmp_path, 4600, drift=0.004, drift_start=3920, drift_cycles=200)
    assert [step for _, step in end["steps"]] == [-1, 1, -1]
    probe, back, keep = (cycle for cycle, _ in end["steps"])
    assert back - probe < 16 and 0.7 < (keep - 3920) * 0.004 < 0.8
    assert still_locked(trace, end)


@pytest.mark.parametrize("drift, cycles", [(0.0035, 200), (-0.0035, 200), (0.0005, 1400), (-0.0005, 1400)])
@pytest.mark.parametrize("landing", [0.0, 0.3, -0.3])
def test_ramp_of_the_divider_delay_keeps_lock(image, tmp_path, drift, cycles, landing):
    trace, _, end = run(image, tmp_path, 3920 + cycles + 300, drift=drift, drift_start=3920, drift_cycles=cycles,
                        landing=landing)
    assert end["steps"] and still_locked(trace, end)


def test_continuous_drift_keeps_lock(image, tmp_path):
    # seven periods of delay drift, far more than temperature gives
    trace, _, end = run(image, tmp_path, 6000, drift=-0.0035)
    assert len(end["steps"]) > 15 and still_locked(trace, end)


# start positions after the hand-over step from -0.6 to 0.6 T, reached by the landing
SLIP_LANDINGS = [-0.95, -0.75, -0.6, -0.5, -0.4, -0.3, -0.2, 0.0, 0.2, 0.3, 0.4, 0.5, 0.6, 0.75, 0.95]


@pytest.mark.parametrize("jump", [1.0, -1.0])
@pytest.mark.parametrize("landing", SLIP_LANDINGS)
def test_cycle_slip_hands_back_to_the_fll(image, tmp_path, landing, jump):
    trace, _, end = run(image, tmp_path, 4200, jump=jump, jump_cycle=4100, landing=landing)
    assert slip_cycles(trace, 4100) <= 16
    assert end["flags"] & 2 and first(trace, state=TRACK)[0] < 4100


@pytest.mark.parametrize("jump", [1.0, -1.0])
@pytest.mark.parametrize("drift", [0.0035, -0.0035])
def test_cycle_slip_after_a_drift_is_caught(image, tmp_path, drift, jump):
    # the edge has passed the narrow window's edge and the wide window's edge by then
    trace, _, end = run(image, tmp_path, 4300, drift=drift, drift_start=3920, drift_cycles=230, jump=jump,
                        jump_cycle=4200)
    assert len(end["steps"]) == 3 and slip_cycles(trace, 4200) <= 16 and end["flags"] & 2


@pytest.mark.parametrize("jump", [-0.8, 0.8])
def test_jump_past_the_wide_window_is_a_slip(image, tmp_path, jump):
    trace, _, end = run(image, tmp_path, 4200, jump=jump, jump_cycle=4100)
    assert slip_cycles(trace, 4100) <= 16 and end["flags"] & 2


def test_jump_inside_the_window_is_ignored(image, tmp_path):
    trace, _, end = run(image, tmp_path, 4500, jump=0.3, jump_cycle=4100)
    assert not end["steps"] and still_locked(trace, end)


# registered outputs

def test_outputs_change_only_on_falling_edges(image, tmp_path):
    writes, _, _ = channel_writes(4680.0, 320)
    writes += [(4000, 0, 4, 0), (4010, 1, 5, 15), (4020, 0, 19, 0), (4030, 0, 7, 0)]
    trace, reads, end = run(image, tmp_path, 4600, apb=writes, channel=4680.0, landing=0.72, jump=1.0,
                            jump_cycle=4300)
    assert end["off_edge"] == 0 and end["flags"] & 2 and len(reads) == 7


def output_drivers(folder, rtl=ROOT / "rtl"):
    """Cell type driving each output bit of the generic netlist of pll_ctrl, or the constant."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    netlist = folder / "pll_ctrl.json"
    sources = " ".join(str(path) for path in sorted(Path(rtl).glob("*.sv")))
    subprocess.run(["yosys", "-q", "-p", f"read_slang {sources}; synth -top pll_ctrl -flatten; write_json {netlist}"],
                   check=True, capture_output=True, text=True, timeout=300)
    module = json.loads(netlist.read_text())["modules"]["pll_ctrl"]
    driven = {}
    for cell in module["cells"].values():
        for port, bits in cell["connections"].items():
            if cell["port_directions"][port] == "output":
                driven.update({bit: cell["type"] for bit in bits})
    drivers = {}
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            for index, bit in enumerate(port["bits"]):
                drivers[f"{name}[{index}]"] = bit if isinstance(bit, str) else driven.get(bit, "port")
    return drivers


def test_every_output_is_a_register(tmp_path):
    drivers = output_drivers(tmp_path)
    assert len(drivers) == 55
    decoded = {name: kind for name, kind in drivers.items() if not (kind.startswith("$_DFF") or kind in "01")}
    assert decoded == {}
    assert drivers["pready[0]"] == "1" and drivers["lock[0]"].startswith("$_DFF")


def test_decoded_output_is_found(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    sequencer = folder / "sequencer.sv"
    text = sequencer.read_text()
    for line in ["            lock            <= 1'b0;\n", "            lock      <= state_next == Track;\n"]:
        assert text.count(line) == 1
        text = text.replace(line, "")
    sequencer.write_text(text.replace("    assign offset_run", "    assign lock = state == Track;\n    assign offset_run"))
    drivers = output_drivers(tmp_path, folder)
    assert not drivers["lock[0]"].startswith("$_DFF")


# slicer trim at its rail

@pytest.mark.parametrize("offset, rail", [(60.0, 31), (-60.0, -32)])
def test_railed_trim_flags_and_holds_dtc_cal(image, tmp_path, offset, rail):
    _, _, end = run(image, tmp_path, 4800, offset=offset, seed=3)
    assert end["trim"] == rail and end["flags"] & 8
    assert end["cal"] == 0 and end["gain"] == 3304


def test_trim_inside_its_range_leaves_dtc_cal_running(image, tmp_path):
    _, _, end = run(image, tmp_path, 4800, offset=9.0, seed=3)
    assert end["flags"] & 8 == 0 and end["cal"] == 1 and end["gain"] != 3304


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
