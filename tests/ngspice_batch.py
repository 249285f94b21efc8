"""ngspice in batch mode on a deck written into a test's folder."""

import shutil
import subprocess


def run_batch(folder, text, what):
    executable = shutil.which("ngspice")
    if executable is None:
        raise RuntimeError(f"ngspice is not on the PATH, and {what} cannot be checked without it")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr
