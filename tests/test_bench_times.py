import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from bench_times import cpu, owner, table, wall  # noqa: E402


def make_files(root, path, start, end):
    folder = os.path.join(root, *path)
    os.makedirs(folder, exist_ok=True)
    for name, when in (("deck.sp", start), ("run.log", end)):
        file = os.path.join(folder, name)
        with open(file, "w") as handle:
            handle.write("x\n")
        os.utime(file, (when, when))


def test_owner_from_folder_or_argument():
    assert owner(["/ci/build/signoff/eucsar/spec/convert/tt/segment0", "-b", "segment0.cir"]) == (
        "eucsar", "spec", "convert")
    assert owner(["/ci", "-b", "/ci/build/signoff/eucsar/faults/bias_startup_gate/tt/run.sp"]) == (
        "eucsar", "faults", "bias_startup_gate")
    assert owner(["/ci/build/cosim", "vlnggen"]) is None


def test_cpu_sums_user_and_system(tmp_path):
    log = tmp_path / "cpu.log"
    log.write_text(
        "60.0 0.5 /ci/build/signoff/eucsar/spec/convert/tt/segment0 -b segment0.cir\n"
        "119.5 0.0 /ci/build/signoff/eucsar/spec/convert/slow/segment1 -b segment1.cir\n"
        "30.0 0.0 /ci/build/signoff/eucsar/spec/noise/tt -b run.sp\n"
        "5.0 0.0 /ci/build/cosim vlnggen\n")
    seconds = cpu(str(log))
    assert seconds[("eucsar", "spec", "convert")] == pytest.approx(180.0)
    assert seconds[("eucsar", "spec", "noise")] == pytest.approx(30.0)
    assert len(seconds) == 2


def test_garbled_line_fails(tmp_path):
    log = tmp_path / "cpu.log"
    log.write_text("60.0 0.5 /ci/build/signoff/eucsar/spec/noise/tt\nnot a time\n")
    with pytest.raises(ValueError):
        cpu(str(log))


def test_wall_spans_and_most_cpu_first(tmp_path):
    root = str(tmp_path / "eucsar")
    make_files(root, ("spec", "convert", "tt", "segment0"), 1000, 1600)
    make_files(root, ("spec", "convert", "slow", "segment1"), 1060, 1300)
    make_files(root, ("spec", "noise", "tt"), 1100, 1160)
    spans = wall(root)
    assert spans[("spec", "convert")] == (pytest.approx(1000), pytest.approx(1600))
    for first, second in ((600.0, 60.0), (60.0, 600.0)):
        seconds = {("eucsar", "spec", "convert"): first, ("eucsar", "spec", "noise"): second}
        rows = table("eucsar", seconds, spans)
        assert rows[0][0] == ("convert" if first > second else "noise")
        assert dict((name, wall_min) for name, _, wall_min in rows)["convert"] == pytest.approx(10.0)


def test_no_run_folders_fails(tmp_path):
    with pytest.raises(ValueError):
        table("eucsar", {}, wall(str(tmp_path)))
