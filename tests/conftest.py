"""Raw files and logs for the reader tests, made by ngspice from the decks in tests/cases."""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def made(tmp_path_factory):
    """Folder with rc_binary.raw, rc_ascii.raw, garbled.raw and the two measure logs."""
    folder = tmp_path_factory.mktemp("ngspice")
    for deck in ("rc_step.sp", "rc_measure.sp", "rc_measure_failed.sp"):
        shutil.copy(CASES / deck, folder / deck)
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        (folder / deck.replace(".sp", ".log")).write_text(run.stdout + run.stderr)

    # one value of the fourth point made unreadable
    lines = (folder / "rc_ascii.raw").read_text().splitlines(keepends=True)
    start = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    row = next(i for i in range(start, len(lines)) if lines[i].split("\t")[0].strip() == "3")
    lines[row] = lines[row].replace("e-", "q-", 1)
    (folder / "garbled.raw").write_text("".join(lines))
    return folder
