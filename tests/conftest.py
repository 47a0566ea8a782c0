import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))


def run_ngspice(deck_text, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    return subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
