"""Datasheet curves from one whole sign-off run: the converted sine at typical, offset before and
after trim, the bias start-up, and the model's ENOB over the capacitor draws. Each picture names
the run it was drawn from.

    python scripts/plot_datasheet.py build/signoff/eucsar doc/plots "CI run of commit 1234abc"
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import sine  # noqa: E402
from measure.startup import read_columns  # noqa: E402

CORNERS = ("tt", "slow", "fast")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


def figures(log):
    """{name: value} of a command bench's `name = value` lines; raises on none."""
    found = {name: float(value) for name, value in FIGURE.findall(Path(log).read_text())}
    if not found:
        raise ValueError(f"{log}: no figures")
    return found


def per_sample(run, bench, names):
    """{corner: {name: [values by sample]}} from spec/BENCH/CORNER_sample_N/command.log."""
    out = {}
    for corner in CORNERS:
        logs = sorted((run / "spec" / bench).glob(f"{corner}_sample_*/command.log"),
                      key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
        if not logs:
            raise ValueError(f"{run}: no {bench} runs at {corner}")
        rows = [figures(log) for log in logs]
        out[corner] = {name: [row[name] for row in rows] for name in names}
    return out


def stamp(figure, label):
    """The run a picture was drawn from, in small print at its foot."""
    figure.text(0.01, 0.01, label, fontsize=6, color="tab:gray")


def convert_plot(codes, path, label):
    """The record's codes folded onto one input period, with their sine fit."""
    codes = np.asarray(codes, dtype=float)
    result = sine.enob(codes, 15)
    phase = (15 * np.arange(codes.size) / codes.size) % 1
    order = np.argsort(phase)
    fine = np.linspace(0, 1, 400)
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(phase[order], codes[order], "o", markersize=4, label="codes")
    angle = 2 * math.pi * fine + result["phase"]
    axis.plot(fine, result["offset"] + result["amplitude"] * np.cos(angle), "-", linewidth=1, label="sine fit")
    axis.set_xlabel("input phase (cycles)")
    axis.set_ylabel("code")
    axis.set_title(f"convert at tt: ENOB {result['enob']:.2f} bit")
    axis.legend(loc="lower left", fontsize=8)
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def offset_plot(run, path, label):
    found = per_sample(run, "trim", ["offset_pretrim_mv", "offset_mv"])
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for index, corner in enumerate(CORNERS):
        before = np.abs(found[corner]["offset_pretrim_mv"])
        after = np.array(found[corner]["offset_mv"])
        x = index + np.linspace(-0.25, 0.25, before.size)
        axis.plot(x - 0.05, before, "o", color="tab:gray", markersize=3,
                  label="before trim" if index == 0 else None)
        axis.plot(x + 0.05, after, "o", color="tab:blue", markersize=3,
                  label="after trim" if index == 0 else None)
    axis.axhline(1.2, color="tab:red", linewidth=1, label="limit 1.2 mV")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("|offset| (mV)")
    axis.set_title("comparator offset, 30 draws a corner (extracted)")
    axis.legend(fontsize=7, loc="upper right")
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)


def startup_plot(run, path, label):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for corner in CORNERS:
        data = run / "spec" / "startup" / corner / "startup_fast.txt"
        t, vdd, current = read_columns(data, ["time", "v(vdd)", "i(vm)"])
        axis.plot(t * 1e6, np.abs(current) * 1e6, label=f"{corner}")
    axis.set_xlim(0, 4)
    axis.set_xlabel("time from the start of the 1 us VDD ramp (us)")
    axis.set_ylabel("bias unit current (uA)")
    axis.set_title("bias start-up (extracted bias)")
    axis.legend(fontsize=7)
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)


def enob_plot(run, path, label):
    found = per_sample(run, "enob", ["enob"])
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for corner in CORNERS:
        values = found[corner]["enob"]
        axis.plot(range(1, len(values) + 1), values, "o", markersize=3, label=corner)
    axis.axhline(9.0, color="tab:red", linewidth=1, label="limit 9.0 bit")
    axis.set_xlabel("capacitor draw")
    axis.set_ylabel("ENOB (bit)")
    axis.set_title("model ENOB, near-Nyquist sine, noise on")
    axis.legend(fontsize=7)
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)


def main(run, folder, label):
    run, folder = Path(run), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = run / "spec" / "convert" / "tt" / "codes.txt"
    convert_plot([int(line) for line in codes.read_text().split()], folder / "convert_tt.png", label)
    offset_plot(run, folder / "offset_trim.png", label)
    startup_plot(run, folder / "startup.png", label)
    enob_plot(run, folder / "enob_draws.png", label)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_datasheet.py RUN_FOLDER PLOT_FOLDER LABEL")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet plots: {error}")
