# ---------------------------------------------------------------------------
# conftest.py  ngspice and post runners for the tests
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@dataclass
class PostResult:
    returncode: int
    stdout:     str
    stderr:     str
    figures:    dict = field(default_factory=dict)


@pytest.fixture
def simulate(tmp_path):
    """Run a small deck with ngspice -b in a folder (tmp_path by default)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck, name="deck.sp", folder=None):
        folder = Path(folder or tmp_path)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(deck)
        done = subprocess.run(["ngspice", "-b", name], cwd=folder,
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        return folder

    return run


@pytest.fixture
def post(tmp_path):
    """Run python3 -m elbamp.post from the project root, as signoff does."""

    def run(bench, *options, folder=None):
        environment = dict(os.environ)
        environment["SIGNOFF_DIR"]    = str(folder or tmp_path)
        environment["SIGNOFF_VDD"]    = "3.3"
        environment["SIGNOFF_CORNER"] = "tt"
        environment.setdefault("OPENBLAS_NUM_THREADS", "1")
        done = subprocess.run([sys.executable, "-m", "elbamp.post", bench, *options],
                              cwd=ROOT, env=environment, capture_output=True,
                              text=True, timeout=120)

        figures = {}
        for line in done.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return PostResult(done.returncode, done.stdout, done.stderr, figures)

    return run

