# ===========================================================================
# test_cace.py      CACE templates against the benches
# ===========================================================================

import os
import shutil
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), os.pardir)


def check(root):
    return subprocess.run([sys.executable, os.path.join(root, "cace", "templates.py"),
                           "--check"], cwd=root, capture_output=True, text=True)


def test_templates_match_the_benches():
    result = check(ROOT)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_changed_bench_is_seen(tmp_path):
    for folder in ("cace", "benches"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder,
                        ignore=shutil.ignore_patterns("runs", "netlist"))
    bench = tmp_path / "benches" / "delay.sp"
    bench.write_text(bench.read_text().replace("let window = 32m", "let window = 31m"))
    assert check(str(tmp_path)).returncode != 0
