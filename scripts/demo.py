"""Converts the test sine at typical, prints the codes and ENOB, and plots them."""

import math
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import sine

RUN = ROOT / "build" / "signoff" / "eucsar.sim.convert" / "spec" / "convert" / "tt"
PLOT = ROOT / "doc" / "plots" / "convert_tt.png"


def main():
    command = ["signoff", "sim", "signoff/eucsar.toml", "convert", "--corner", "tt"]
    subprocess.run(command, cwd=ROOT, check=True)
    report(np.loadtxt(RUN / "codes.txt"))


def report(codes):
    result = sine.enob(codes, 15)
    print("codes:", " ".join(str(int(code)) for code in codes))
    print(f"ENOB {result['enob']:.2f} bit, SINAD {result['sinad_db']:.1f} dB, "
          f"amplitude {result['full_scale_db']:.2f} dBFS")

    # codes folded onto one period of the input
    n = np.arange(codes.size)
    phase = (15 * n / codes.size) % 1
    fine = np.linspace(0, 1, 400)
    order = np.argsort(phase)
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(phase[order], codes[order], "o", markersize=4, label="codes")
    angle = 2 * math.pi * fine + result["phase"]
    axis.plot(fine, result["offset"] + result["amplitude"] * np.cos(angle), "-", linewidth=1, label="sine fit")
    axis.set_xlabel("input phase (cycles)")
    axis.set_ylabel("code")
    axis.set_title(f"convert, tt, schematic: ENOB {result['enob']:.2f} bit")
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"plot: {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
