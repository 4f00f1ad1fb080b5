"""Sampler oxide stress from the node voltages the oxide deck wrote."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import oxide  # noqa: E402


def main():
    columns = oxide.read(os.path.join(os.environ["SIGNOFF_DIR"], "oxide_nodes.txt"))
    with open(os.path.join(ROOT, "cells", "bootstrap.spice")) as handle:
        cell = handle.read()
    with open(os.path.join(ROOT, "benches", "oxide.sp")) as handle:
        deck = handle.read()
    excess, instance, device, terminal, index = oxide.worst(columns, columns["v(vdd)"], cell, "bootstrap", deck)
    print(f"oxide_over_vdd_mv = {excess * 1e3:.2f}")
    print(f"oxide_worst_time_ns = {columns['time'][index] * 1e9:.3f}")
    print(f"# worst: {instance}.{device}, gate to {terminal}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"oxide post failed: {error}", file=sys.stderr)
        sys.exit(1)
