"""Wall time of every bench of a sign-off run: the span from the oldest to the newest file of
its run folders (build/signoff/NAME/spec/BENCH/... or faults/FAULT/...). CI's whole CPU time
is the `time` of `make check` in its log."""

import os
import sys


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


def table(config, spans):
    """Rows (bench, wall minutes), longest first; every bench with a run folder."""
    if not spans:
        raise ValueError(f"no run folders for {config}")
    rows = [(bench if part == "spec" else f"fault {bench}", (end - start) / 60)
            for (part, bench), (start, end) in spans.items()]
    return sorted(rows, key=lambda row: -row[1])


def main(roots):
    for root in roots:
        config = os.path.basename(os.path.normpath(root))
        print(f"{config}: bench, wall minutes")
        for name, wall_min in table(config, wall(root)):
            print(f"  {name:28s} {wall_min:8.2f}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: bench_times.py RUN_ROOT...")
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"bench times: {error}")
