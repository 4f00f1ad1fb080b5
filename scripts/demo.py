"""Converts the test sine at typical, prints the codes and ENOB, and plots them into build/plots."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402
from measure import sine  # noqa: E402

RUN = ROOT / "build" / "signoff" / "eucsar.sim.convert" / "spec" / "convert" / "tt"
PLOT = ROOT / "build" / "plots" / "convert_tt.png"


def main():
    command = ["signoff", "sim", "signoff/eucsar.toml", "convert", "--corner", "tt"]
    subprocess.run(command, cwd=ROOT, check=True)
    report(np.loadtxt(RUN / "codes.txt"))


def report(codes):
    result = sine.enob(codes, 15)
    print("codes:", " ".join(str(int(code)) for code in codes))
    print(f"ENOB {result['enob']:.2f} bit, SINAD {result['sinad_db']:.1f} dB, "
          f"amplitude {result['full_scale_db']:.2f} dBFS")
    plot_datasheet.convert_plot(codes, PLOT, "this demo's run of signoff/eucsar.toml")
    print(f"plot: {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
