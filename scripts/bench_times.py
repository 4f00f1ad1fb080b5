"""CPU and wall time of every bench of a sign-off run.

CPU: .ci/run puts a wrapper for ngspice first on PATH that appends one line a simulator run to
a log: user seconds, system seconds, working folder, arguments. A run belongs to the bench whose
folder (build/signoff/NAME/spec/BENCH/... or faults/FAULT/...) it ran in or was given.
Wall: the span from the oldest to the newest file of the bench's run folders."""

import os
import sys
from collections import defaultdict


def owner(words):
    """(config, part, bench) of the first path among `words` under build/signoff, else None."""
    for word in words:
        parts = os.path.normpath(word).split(os.sep)
        for index in range(len(parts) - 4):
            if parts[index:index + 2] == ["build", "signoff"] and parts[index + 3] in ("spec", "faults"):
                return parts[index + 2], parts[index + 3], parts[index + 4]
    return None


def cpu(log_path):
    """{(config, part, bench): CPU seconds} from the wrapper's log. Raises on a garbled line."""
    found = defaultdict(float)
    with open(log_path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            try:
                seconds = float(words[0]) + float(words[1])
            except (IndexError, ValueError):
                raise ValueError(f"{log_path}:{number}: garbled line {line.strip()!r}") from None
            key = owner(words[2:])
            if key is not None:
                found[key] += seconds
    return found


def wall(root):
    """{(part, bench): (first start, last end)} over the files of root/spec and root/faults."""
    found = {}
    for part in ("spec", "faults"):
        top = os.path.join(root, part)
        if not os.path.isdir(top):
            continue
        for folder, _, files in os.walk(top):
            relative = os.path.relpath(folder, top)
            if relative == "." or not files:
                continue
            times = [os.path.getmtime(os.path.join(folder, name)) for name in files]
            key = (part, relative.split(os.sep)[0])
            start, end = found.get(key, (min(times), max(times)))
            found[key] = (min(start, min(times)), max(end, max(times)))
    return found


def table(config, seconds, spans):
    """Rows (bench, CPU minutes, wall minutes), most CPU first; every bench with a run folder."""
    if not spans:
        raise ValueError(f"no run folders for {config}")
    rows = []
    for (part, bench), (start, end) in spans.items():
        name = bench if part == "spec" else f"fault {bench}"
        rows.append((name, seconds.get((config, part, bench), 0.0) / 60, (end - start) / 60))
    return sorted(rows, key=lambda row: -row[1])


def main(log_path, roots):
    seconds = cpu(log_path)
    for root in roots:
        config = os.path.basename(os.path.normpath(root))
        print(f"{config}: bench, CPU minutes, wall minutes")
        for name, cpu_min, wall_min in table(config, seconds, wall(root)):
            print(f"  {name:28s} {cpu_min:8.2f} {wall_min:8.2f}")
    total = sum(seconds.values()) / 60
    print(f"all simulator runs under build/signoff: {total:.1f} CPU minutes")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: bench_times.py CPU_LOG RUN_ROOT...")
    try:
        main(sys.argv[1], sys.argv[2:])
    except (OSError, ValueError) as error:
        sys.exit(f"bench times: {error}")
