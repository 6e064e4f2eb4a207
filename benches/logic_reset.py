"""Reset test of pll_ctrl in Icarus: output bits that are x or z in reset and just after its release."""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 14


class ResetTestError(RuntimeError):
    """The reset test could not compile, run or be read."""


def reset_unknowns(rtl=ROOT / "rtl", bench=ROOT / "benches" / "reset_tb.sv"):
    """Unknown output bits summed over every sample; raises unless every sample was read."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(source.name == "pll_ctrl.sv" for source in sources):
        raise ResetTestError(f"no pll_ctrl.sv in {rtl}")

    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "reset_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
                                *map(str, sources), str(bench)], capture_output=True, text=True)
        if build.returncode != 0:
            raise ResetTestError(f"compile failed: {build.stdout}{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        raise ResetTestError(f"simulation failed: {run.stdout}{run.stderr}")
    return parse(run.stdout)


def parse(text):
    """The total of a reset_tb log, checked against its own sample lines."""
    samples = [int(m.group(1)) for m in re.finditer(r"^(?:held|released) \d+ unknown (\d+) ", text, re.M)]
    declared = re.search(r"^samples (\d+)$", text, re.M)
    total = re.search(r"^reset_unknowns (\d+)$", text, re.M)
    if declared is None or total is None:
        raise ResetTestError("the reset test printed no sample count or total")
    if int(declared.group(1)) != SAMPLES or len(samples) != SAMPLES:
        raise ResetTestError(f"{len(samples)} samples read, {declared.group(1)} declared, {SAMPLES} expected")
    if sum(samples) != int(total.group(1)):
        raise ResetTestError("the total disagrees with the samples")
    return int(total.group(1))


if __name__ == "__main__":
    try:
        print(f"reset_unknowns = {reset_unknowns()}")
    except ResetTestError as error:
        print(f"reset test could not run: {error}")
        sys.exit(1)
