"""Logic bench: every case of pll_ctrl around the plant of each corner in Icarus, then the reset test."""

import json
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_runner  # noqa: E402

from sspll import cost, parallel  # noqa: E402
from sspll.model import load_params  # noqa: E402

CASES = ["registers", "cold_start_4680", "cold_start_4800", "cold_start_4920", "dtc_cal_4687",
         "dtc_cal_4688", "dtc_cal_integer", "detector_offset", "band_edge", "fll_15_periods",
         "channel_write", "vtune_rail", "band_misread", "dtc_short", "slicer_trim_rail", "divider_drift",
         "divider_ramp_late", "divider_ramp_early", "cycle_slip", "cycle_slip_late", "temperature_drift"]
CORNERS = ("typical", "slow", "fast")
COLD_START_CYCLE_LIMIT = 60e-6

# Cases that fail for a cause outside the logic, with that cause. They run and print as before and
# are counted apart from the failures. A listed case that passes counts as a failure, so that the
# list is cut as soon as its cause is mended.
LISTED_MISSES = {
    ("temperature_drift", "slow"): "at slow the lock band cannot tune its own drift from -40 to 125 C "
                                   "(temperature_hold on the pending list)",
}


class BenchError(RuntimeError):
    """The bench could not run a case."""


class NotReached(BenchError):
    """A cold start that ran to its cycle limit without settling within 1 ppm."""


def params_path(corner):
    return ROOT / f"sspll/params/{corner}.json"


def build(folder, root=ROOT):
    sources = sorted((root / "rtl").glob("*.sv"))
    if not any(source.name == "pll_ctrl.sv" for source in sources):
        raise BenchError(f"no pll_ctrl.sv in {root / 'rtl'}")
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="pll_ctrl", build_dir=folder / "sim",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    return runner


def simulate(runner, folder, cases, environment):
    results_xml = folder / "results.xml"
    if results_xml.exists():
        results_xml.unlink()
    # The runner hands this process's sys.path to the simulator as PYTHONPATH, so the cases find
    # the project through the ROOT entry made above.
    runner.test(test_module="benches.logic_cases", hdl_toplevel="pll_ctrl", testcase=cases,
                build_dir=folder / "sim", test_dir=folder, extra_env=environment, seed=1,
                results_xml=str(results_xml), log_file=folder / "sim.log")
    if not results_xml.exists():
        raise BenchError(f"the simulation left no results (see {folder / 'sim.log'})")
    outcome = {}
    for test in ElementTree.parse(results_xml).iter("testcase"):
        broken = test.find("failure") is not None or test.find("error") is not None
        outcome[test.get("name")] = "crash" if broken else "ran"
    return outcome


def run_cases(folder, params):
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cases.jsonl"
    if results.exists():
        results.unlink()
    runner = build(folder)
    outcome = simulate(runner, folder, CASES, {"LOGIC_PARAMS": str(params),
                                               "LOGIC_RESULTS": str(results)})
    recorded = {}
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            recorded[entry["case"]] = entry
    return outcome, recorded


def cold_start_us(params_path, channel_mhz, temperature, retry=False, folder=None):
    """Time from reset release to within 1 ppm of the channel (held), in us, from the RTL and the
    plant at temperature (C)."""
    params_path = Path(params_path).resolve()
    if not params_path.exists():
        raise FileNotFoundError(params_path)
    if folder is None:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "logic_cold_start" if "SIGNOFF_DIR" in os.environ \
            else ROOT / "build/logic/cold_start"
    folder = Path(folder).resolve()
    folder = folder / f"{channel_mhz:g}{'_retry' if retry else ''}"
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    if result.exists():
        result.unlink()
    runner = build(folder)
    outcome = simulate(runner, folder, ["cold_start_probe"], {
        "LOGIC_PARAMS": str(params_path), "LOGIC_RESULTS": str(result),
        "LOGIC_CHANNEL_HZ": repr(channel_mhz * 1e6), "LOGIC_RETRY": "1" if retry else "0",
        "LOGIC_TEMP_C": repr(float(temperature)),
        "LOGIC_LIMIT_S": repr(COLD_START_CYCLE_LIMIT)})
    if outcome.get("cold_start_probe") != "ran" or not result.exists():
        raise BenchError(f"cold start at {channel_mhz} MHz crashed (see {folder / 'sim.log'})")
    entry = json.loads(result.read_text())
    if not entry["reached"]:
        raise NotReached(f"cold start at {channel_mhz} MHz not within 1 ppm in "
                         f"{COLD_START_CYCLE_LIMIT * 1e6:.0f} us ({entry['summary']})")
    if retry and entry.get("search_band") == entry["band"]:
        raise BenchError(f"cold start at {channel_mhz} MHz: the forced band retry did not happen")
    return entry["time_s"] * 1e6


def summarise(corner, outcome, recorded, log, listed=LISTED_MISSES):
    """One line per case at the corner, the failures, the cases that did not run to their end, and
    the listed misses; a case without its own record did not run to its end."""
    lines, failures, crashed, misses = [], 0, [], 0
    for name in CASES:
        entry = recorded.get(name)
        cause = listed.get((name, corner))
        if outcome.get(name) != "ran" or entry is None:
            crashed.append(name)
            failures += 1
            lines.append(f"case {name}, {corner}: FAIL did not run to its end (see {log})")
            continue
        figures = ", ".join(f"{k} {v}" for k, v in entry["figures"].items())
        figures = f" ({figures})" if figures else ""
        if entry["verdict"] == "pass" and cause:
            failures += 1
            lines.append(f"case {name}, {corner}: FAIL passes but is listed as a miss, because {cause}{figures}")
        elif entry["verdict"] == "pass":
            lines.append(f"case {name}, {corner}: pass{figures}")
        elif cause:
            misses += 1
            lines.append(f"case {name}, {corner}: listed miss, {entry['reason']}, because {cause}{figures}")
        else:
            failures += 1
            lines.append(f"case {name}, {corner}: FAIL {entry['reason']}{figures}")
    return lines, failures, crashed, misses


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve() / "logic"
    started = time.monotonic()

    # every corner in its own folder and Icarus process, side by side
    try:
        for corner in CORNERS:
            params = load_params(params_path(corner))
            print(f"parameters: {params_path(corner).relative_to(ROOT)} ({params.corner}, {params.temp_c:g} C)")
        runs = parallel.run(*[lambda corner=corner: run_cases(folder / corner, params_path(corner))
                              for corner in CORNERS])
    except Exception as error:  # a bench that cannot build or start fails as a whole
        print(f"logic bench could not run: {error}")
        return 1

    failures, crashed, misses = 0, [], 0
    for corner, (outcome, recorded) in zip(CORNERS, runs):
        lines, failed, broken, listed = summarise(corner, outcome, recorded, folder / corner / "sim.log")
        for line in lines:
            print(line)
        print(f"{corner}: {failed} of {len(CASES)} cases failed, {listed} listed misses")
        failures += failed
        crashed += broken
        misses += listed
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print(f"cases_wall_s = {time.monotonic() - started:.1f}")

    # reset test of the RTL
    try:
        from benches.logic_reset import reset_unknowns
        unknowns = reset_unknowns()
    except Exception as error:
        print(f"reset test could not run: {error}")
        return 1
    print(f"reset_unknowns = {unknowns}")
    print(f"wall_s = {time.monotonic() - started:.1f}")

    return 1 if crashed else 0


if __name__ == "__main__":
    cost.report_at_exit()
    sys.exit(main())
