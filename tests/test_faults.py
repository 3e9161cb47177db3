# ===========================================================================
# test_faults.py    Reach of the planted fault patches
# ===========================================================================

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), os.pardir)
FAULTS = os.path.join(ROOT, "tests", "faults")


def build(folder):
    subprocess.run([sys.executable, "-m", "miramp.build", "--out", "build",
                    "comparator", "comparator_bias"], cwd=folder, check=True,
                   capture_output=True)
    spice = {}
    for name in ("comparator", "comparator_bias"):
        with open(os.path.join(folder, "build", "spice", f"{name}.spice")) as handle:
            spice[name] = handle.read().splitlines()
    return spice


def copy(folder, patch=None):
    for part in ("miramp", "signoff"):
        shutil.copytree(os.path.join(ROOT, part), folder / part,
                        ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        with open(os.path.join(FAULTS, patch)) as handle:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=handle, check=True)
    return build(folder)


def test_half_width_reaches_the_column_input_only(tmp_path):
    clean = copy(tmp_path / "clean")
    faulty = copy(tmp_path / "faulty", "half_width_input.patch")

    assert faulty["comparator_bias"] == clean["comparator_bias"]
    changed = [(before, after) for before, after in zip(clean["comparator"],
                                                         faulty["comparator"])
               if before != after]
    assert len(faulty["comparator"]) == len(clean["comparator"])
    assert changed and all(before.startswith("XM1_") for before, _ in changed)
    for before, after in changed:
        width = float(re.search(r"\bw=([\d.]+)u", before).group(1))
        assert re.search(r"\bw=([\d.]+)u", after).group(1) == f"{width / 2:g}"
    inside = [line for line in clean["comparator"] if line.startswith("XM1_")]
    assert len(changed) == len(inside)


def test_every_patch_says_it_is_a_deliberate_bug():
    for name in os.listdir(FAULTS):
        with open(os.path.join(FAULTS, name)) as handle:
            assert handle.readline().startswith("deliberate test bug"), name
