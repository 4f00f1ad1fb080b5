"""Start-up time of a bias current after a supply ramp."""
import math

import numpy as np

# Printed in place of a start-up time when the current never settles.
NOT_SETTLED_US = 1000.0


def read_columns(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), as float arrays."""
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    header = [h.lower() for h in lines[0]]
    rows = []
    for n, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {n} has {len(fields)} fields, header {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise ValueError(f"{path}: line {n} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    out = []
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name}")
        out.append(data[:, header.index(name.lower())])
    return out


def _check(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 3:
        raise ValueError("time and value must be 1-D of equal length >= 3")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise ValueError("time not increasing")
    return t, y


def first_reach(t, v, level):
    """First time v reaches level from below (linear between samples)."""
    t, v = _check(t, v)
    above = np.nonzero(v >= level)[0]
    if len(above) == 0:
        raise ValueError(f"never reaches {level}")
    k = above[0]
    if k == 0:
        return t[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def settling_time(t, y, t_ref, band=0.02, floor=0.0, tail=0.05):
    """Time from t_ref until y enters and stays within band (relative) of its final value.

    The final value is the mean of the last `tail` share of the record after t_ref.
    Returns math.inf when the record never settles: the final value is not above
    `floor` (a zero-current state), the tail itself moves by more than a quarter of
    the band, or the last excursion ends inside the tail.
    """
    t, y = _check(t, y)
    if not t[0] <= t_ref < t[-1]:
        raise ValueError("t_ref outside the record")
    t_tail = t[-1] - tail * (t[-1] - t_ref)
    in_tail = t >= t_tail
    if np.count_nonzero(in_tail) < 2:
        raise ValueError("too few samples in the final stretch")
    final = float(np.mean(y[in_tail]))
    if not abs(final) > floor:
        return math.inf
    tol = band * abs(final)
    if np.max(np.abs(y[in_tail] - final)) > tol / 4:
        return math.inf
    dev = np.abs(y - final)
    outside = np.nonzero(dev > tol)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(t) - 1:
        return math.inf
    # crossing into the band between samples k and k+1
    t_in = t[k] + (dev[k] - tol) * (t[k + 1] - t[k]) / (dev[k] - dev[k + 1])
    if t_in >= t_tail:
        return math.inf
    return max(0.0, t_in - t_ref)


def start_time(t, vdd, ibias, vdd_final, band=0.02, floor=0.0):
    """Time from the supply reaching 90 % of vdd_final until ibias stays within band."""
    t90 = first_reach(t, vdd, 0.9 * vdd_final)
    return settling_time(t, ibias, t90, band=band, floor=floor)


def worse(*times):
    """The longest of several start-up times; NaN is an error."""
    if not times:
        raise ValueError("no start-up times")
    if any(math.isnan(x) for x in times):
        raise ValueError("start-up time is NaN")
    return max(times)
