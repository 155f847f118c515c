"""Running a measurement script as sign-off does, and reading its figures."""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_script(script, *arguments, folder=None):
    """Run scripts/SCRIPT from the project root with the interpreter that runs the tests, with
    SIGNOFF_DIR set to folder if given."""
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, f"scripts/{script}", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(result):
    """Figures of a run that passed; every other line must be a '# ' comment."""
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("# ")]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}
