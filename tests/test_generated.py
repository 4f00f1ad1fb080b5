import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("generator, output", [
    ("scripts/gen_cdac_array.py", "cells/cdac_array.spice"),
    ("benches/gen_recovery.py", "benches/recovery.sp"),
])
def test_committed_output_matches_generator(generator, output):
    typed = subprocess.run([sys.executable, generator], cwd=ROOT, capture_output=True, text=True, check=True)
    assert typed.stdout == (ROOT / output).read_text()
