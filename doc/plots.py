"""Figures of the datasheet, drawn from the sign-off run's folders: `python3 doc/plots.py [RUN]`."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "doc/figures"


def table(path, columns):
    """Rows of a whitespace table written by a loop bench; each must have its columns."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != columns for row in rows):
        raise SystemExit(f"{path}: expected rows of {columns} numbers")
    return [[float(value) for value in row] for row in rows]


def band_ranges(path):
    """(band, lowest, highest) in GHz from the band lines that the osc bench prints."""
    found = re.findall(r"^# band +(\d+): ([0-9.]+) to ([0-9.]+) GHz$", path.read_text(), re.M)
    if len(found) != 32:
        raise SystemExit(f"{path}: {len(found)} band lines, 32 expected")
    return [(int(band), float(low), float(high)) for band, low, high in found]


def figure_of(path, name):
    values = re.findall(rf"^{name} = ([-0-9.eE+]+)$", path.read_text(), re.M)
    if not values:
        raise SystemExit(f"{path}: no {name}")
    return float(values[-1])


def tuning_ranges(run):
    """Each band's range over vtune 0.25 to 0.95 V, and the ends at vtmon's accept thresholds."""
    figure, panels = plt.subplots(1, 3, figsize=(9, 3.4), dpi=100, sharey=True)
    for axes, corner in zip(panels, ("typical", "slow", "fast")):
        for temp, shift, colour in (("-40", -0.18, "tab:blue"), ("125", 0.18, "tab:red")):
            folder = f"{corner}_temp_{temp}"
            ranges = band_ranges(run / "spec/osc" / folder / "command.log")
            axes.vlines([band + shift for band, _, _ in ranges], [low for _, low, _ in ranges],
                        [high for _, _, high in ranges], color=colour, linewidth=1.2, label=f"{temp} C")
            accept = run / "spec/accept" / folder / "command.log"
            axes.plot([shift, 31 + shift], [figure_of(accept, "fastest_at_high_ghz"),
                                            figure_of(accept, "slowest_at_low_ghz")],
                      "o", color=colour, markersize=4, markerfacecolor="none")
        axes.axhspan(4.68, 4.92, color="0.9", zorder=0)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("band")
    panels[0].set_ylabel("frequency (GHz)")
    panels[0].legend(fontsize=7, loc="upper right")
    figure.suptitle("Band ranges over vtune 0.25 to 0.95 V; circles at vtmon's accept thresholds (schematic)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "tuning.png")


def lock_transient(run):
    rows = table(run / "spec/settle/typical/settle_errors.txt", 3)
    cycles = [row[0] for row in rows]
    errors = [row[2] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(cycles, errors, ".-", markersize=3, linewidth=0.8)
    axes.axhspan(-3, 3, color="0.9", label="settle_typical limit, last 32 cycles")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("sampling-instant error (ps)")
    axes.set_title("Settle run at typical, behavioural oscillator and divider (schematic)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURES / "lock_transient.png")


def burst(run):
    """Errors from the crossing and from e0, and the Gm's vtune step, of the burst's cycles."""
    lines = [line.split() for line in (run / "spec/burst/typical/burst_cycles.txt").read_text().splitlines()
             if line.strip()]
    errors = [[float(value) for value in line] for line in lines if line[0] != "charge"]
    charges = [[float(value) for value in line[1:]] for line in lines if line[0] == "charge"]
    if not errors or not charges or any(len(row) != 3 for row in errors) or any(len(row) != 2 for row in charges):
        raise SystemExit("burst_cycles.txt: expected rows of cycle and two errors, and charge rows of cycle and step")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot([row[0] for row in errors], [row[2] for row in errors], "o-", label="error from e0 (ps)")
    axes.plot([row[0] for row in charges], [row[1] for row in charges], "s-", label="Gm step of vtune (mV)")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("reference cycle")
    axes.set_title("Transistor burst with a 10 ps reference step, typical (schematic)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURES / "burst.png")


def phase_noise(run):
    """Output phase noise of each source at the model's worst jitter channel, typical."""
    path = run / "spec/model/typical/model_noise.txt"
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# offset_hz "):
        raise SystemExit(f"{path}: no header of source names")
    names = lines[0][2:].split(",")[0].split()[1:]
    channel = lines[0].split(" at ")[-1]
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) + 1 for row in rows):
        raise SystemExit(f"{path}: expected rows of the offset and {len(names)} levels")
    offsets = [row[0] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    colours = plt.get_cmap("tab20").colors
    for index, name in enumerate(names):
        style = ({"color": "black", "linewidth": 1.6} if name == "total"
                 else {"color": colours[index % len(colours)], "linewidth": 0.9})
        axes.semilogx(offsets, [row[index + 1] for row in rows], label=name.replace("_", " "), **style)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(bottom=-180)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(f"Phase noise by source at {channel}, typical\n(model estimate from the schematic)", fontsize=8)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(FIGURES / "phase_noise.png")


if __name__ == "__main__":
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/sspll"
    FIGURES.mkdir(exist_ok=True)
    tuning_ranges(run)
    lock_transient(run)
    burst(run)
    phase_noise(run)
