"""Running a bench's post script the way signoff does, and reading what it prints."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(script, path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), str(path)],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}
