"""Model parameters from the block decks: array groups, top-plate charge, sampler timing and
transfer."""

import math

import numpy as np

from measure import weights
from measure.sine import RecordError, indexed_rows



def array_groups(log):
    """{'p': {group: farads}, 'n': {...}} from the arrays deck's 'total_S_f = C' and
    'moved_S_INPUT = C' lines, S the side.

    moved is the change in the side's VREF source current, as a capacitance, when that input
    rises: a DN input's group leaves the source (negative), an UP input's joins it (positive).
    Z can't be switched, so it is TOP's whole capacitance less the 17 switched groups: Z and
    the rest of the array's static load on TOP."""
    try:
        values = weights.read(log)
    except weights.WeightError as error:
        raise RecordError(f"arrays: {error}") from error
    found = {}
    for side in "pn":
        names = [f"total_{side}_f"] + [f"moved_{side}_{control}"
                                       for control, _, _ in weights.GROUPS]
        missing = [name for name in names if name not in values]
        if missing:
            raise RecordError(f"arrays: {', '.join(missing)} missing from the deck's output")
        if any(not math.isfinite(values[name]) for name in names):
            raise RecordError(f"arrays: side {side} printed a value that is not a finite number")
        groups = {}
        for control, group, _ in weights.GROUPS:
            moved = values[f"moved_{side}_{control}"]
            groups[group] = -moved if control.startswith("dn") else moved
            if not groups[group] > weights.EMPTY_F:
                raise RecordError(f"arrays: side {side}, {control.upper()} moved {moved:.4e} F, "
                                  "not a capacitance of its sign")
        total = values[f"total_{side}_f"]
        switched = sum(groups.values())
        groups["Z"] = total - switched
        if not groups["Z"] > 0:
            raise RecordError(f"arrays: side {side}, the switched groups take {switched:.4e} F "
                              f"of TOP's {total:.4e} F")
        found[side] = groups
    return found


def read_wave(path, columns):
    """A wrdata file: pairs of (time, value) columns; returns time and the `columns` values."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"can't read {path}: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise RecordError(f"{path} holds {data.shape}, expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not a finite number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def plate_charge(time, excursion, current, ramp, flat=(15e-9, 45e-9)):
    """Charge a plate takes as q(u) = c1 u + c2 u^2 + c3 u^3 of its excursion u, over one
    monotonic ramp of the charge deck; returns [c1, c2, c3].

    `current` is the driving source's current (ngspice's sign: into its + node), so the plate
    takes -current. The mean current from `flat[0]` to `flat[1]` seconds before and after the
    ramp, where the plate stands still and has settled, is leakage: a line between the two is
    taken out. The odd part of q, which alone moves a decision, is fitted with u and u^3; the
    even part with u^2. The comparator's input capacitance steps where its pair steers (about
    82 fF below balance and 117 fF above at tt), so a plain cubic on unevenly spaced points
    would trade one part for the other."""
    start, end = ramp
    before = (time >= start - flat[1]) & (time <= start - flat[0])
    after = (time >= end + flat[0]) & (time <= end + flat[1])
    inside = (time >= start) & (time <= end)
    if before.sum() < 2 or after.sum() < 2 or inside.sum() < 12:
        raise RecordError("the wave holds too few points around the ramp")
    leak_start = float(np.mean(-current[before]))
    leak_end = float(np.mean(-current[after]))
    t = time[inside]
    taken = -current[inside] - (leak_start + (leak_end - leak_start) * (t - start) / (end - start))
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (taken[1:] + taken[:-1]) * np.diff(t))])
    u = excursion[inside]
    order = np.argsort(u)
    u, charge = u[order], charge[order]
    if np.any(np.diff(u) <= 0):
        raise RecordError("the plate does not move monotonically over the ramp")
    reach = 0.98 * min(u[-1], -u[0])
    if reach < 0.1:
        raise RecordError("the plate hardly moves to both sides of balance over the ramp")
    grid = np.linspace(0.0, reach, 41)
    upper = np.interp(grid, u, charge)
    lower = np.interp(-grid, u, charge)
    odd = 0.5 * (upper - lower)
    even = 0.5 * (upper + lower) - np.interp(0.0, u, charge)
    (c1, c3), *_ = np.linalg.lstsq(np.column_stack([grid, grid ** 3]), odd, rcond=None)
    (c2,), *_ = np.linalg.lstsq(grid[:, None] ** 2, even, rcond=None)
    return [float(c1), float(c2), float(c3)]


def read_sampler_points(path, count):
    """Rows 'index trk_fall_s held_p held_n track_p track_n', indices 1..count in order."""
    data = indexed_rows(path, 6, count)
    return data[:, 1], data[:, 2], data[:, 3], data[:, 4], data[:, 5]


def track_lag(track, source, slope):
    """Delay of the tracking plate behind its source, seconds: the slope-weighted mean of
    (source - track) / slope over points where the source moves."""
    track, source, slope = (np.asarray(value, dtype=float) for value in (track, source, slope))
    if not (track.shape == source.shape == slope.shape) or track.size < 2:
        raise RecordError("track, source and slope differ in length or are too short")
    if np.max(np.abs(slope)) <= 0:
        raise RecordError("the source does not move")
    return float(np.sum((source - track) * slope) / np.sum(slope * slope))


def sampler_transfer(falls, held, source, vcm, order=3, span=5e-9):
    """Held excursion against the source excursion at the crossing plus a delay.

    `held` and `falls` hold both sides' samples; `source(t)` gives the source voltage of each
    sample's side as a list of callables. For each trial delay the polynomial is a linear fit;
    the delay with the least residual is refined by golden section within +-`span`.
    Returns (delay_s, [s0..s_order], rms residual in volts)."""
    falls = np.asarray(falls, dtype=float)
    held = np.asarray(held, dtype=float)
    if falls.shape != held.shape or falls.size < order + 3 or len(source) != falls.size:
        raise RecordError("sampler samples, crossings and sources differ in length or are too few")

    def fit(delay):
        x = np.array([function(t + delay) for function, t in zip(source, falls)]) - vcm
        basis = np.column_stack([x ** power for power in range(order + 1)])
        coefficients, *_ = np.linalg.lstsq(basis, held - vcm, rcond=None)
        residual = held - vcm - basis @ coefficients
        return float(np.sqrt(np.mean(residual ** 2))), coefficients

    grid = np.linspace(-span, span, 41)
    errors = [fit(delay)[0] for delay in grid]
    best = int(np.argmin(errors))
    if best in (0, grid.size - 1):
        raise RecordError("the sampler's delay lies at the edge of the search")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if fit(left)[0] < fit(right)[0]:
            high = right
        else:
            low = left
    delay = 0.5 * (low + high)
    residual, coefficients = fit(delay)
    return delay, [float(value) for value in coefficients], residual
