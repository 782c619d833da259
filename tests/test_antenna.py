import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def antenna(tree):
    run = subprocess.run(["make", "-s", "antenna"], cwd=tree, capture_output=True, text=True, timeout=600,
                         env=dict(os.environ))
    counts = {cell: int(number) for cell, number in re.findall(r"^antenna (\w+): (\d+) violations", run.stdout, re.M)}
    return run, counts


def test_long_gate_bus_fails(tmp_path):
    """A copy with the CMFB's reset gate buses drawn across the whole band must fail the check."""
    tree = tmp_path / "project"
    tree.mkdir()
    shutil.copy(ROOT / "Makefile", tree)
    shutil.copytree(ROOT / "layout", tree / "layout")
    patch = ROOT / "tests" / "faults" / "cmfb_gate_bus_long.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True, capture_output=True)

    run, counts = antenna(tree)
    assert run.returncode != 0
    assert counts["ota"] == 0
    assert counts["cmfb"] > 0
    feedback = (tree / "build" / "antenna" / "cmfb.feedback").read_text()
    assert "Antenna error at plane metal2" in feedback
