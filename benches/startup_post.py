"""Start-up times of the bias from the two supply ramps the startup deck wrote."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.startup import NOT_SETTLED_US, read_columns, start_time, worse  # noqa: E402

# A unit carries 0.35..0.7 uA over the corners; below this it has not started.
FLOOR_A = 0.1e-6


def ramp(path, vdd):
    t, v, i = read_columns(path, ["time", "v(vdd)", "i(vm)"])
    return min(start_time(t, v, i, vdd, band=0.02, floor=FLOOR_A) * 1e6, NOT_SETTLED_US)


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fast = ramp(os.path.join(run, "startup_fast.txt"), vdd)
    slow = ramp(os.path.join(run, "startup_slow.txt"), vdd)
    print(f"t_start_fast_us = {fast:.4g}")
    print(f"t_start_slow_us = {slow:.4g}")
    print(f"t_start_us = {worse(fast, slow):.4g}")


if __name__ == "__main__":
    main()
