"""Weights of the array's groups from the weights deck's output (run.log)."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import weights  # noqa: E402


def main():
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")) as handle:
        values = weights.read(handle.read())
    capacitance, error, coupling, lsb, others = weights.weights(values)
    print(f"unit_ff = {values['unit_f'] * 1e15:.4f}")
    print(f"lsb_ff = {lsb * 1e15:.4f}")
    for _, group, _ in weights.GROUPS:
        name = group.lower()
        print(f"c_{name}_ff = {capacitance[group] * 1e15:.4f}")
        print(f"err_{name}_lsb = {error[group]:.4f}")
        print(f"route_{name}_ff = {coupling[group] * 1e15:.4f}")
    print(f"cp_array_ff = {others * 1e15:.3f}")
    group, value = weights.worst(error)
    print(f"weight_error_lsb = {abs(value):.4f}")
    print(f"# worst: {group}, {value:+.4f} LSB", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (OSError, weights.WeightError) as error:
        print(f"weights post failed: {error}", file=sys.stderr)
        sys.exit(1)
