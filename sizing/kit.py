import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np


def kit_folder(tool):
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit(f"{tool}: PDK_ROOT is not set")
    folder = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        sys.exit(f"{tool}: no ngspice setup in {folder}")
    return folder


def run_deck(tool, text, results, what):
    """Runs one deck in a scratch folder with the kit's .spiceinit and loads its result files."""
    folder = kit_folder(tool)
    with tempfile.TemporaryDirectory(prefix=f"{tool}_") as work:
        work = pathlib.Path(work)
        shutil.copy(folder / ".spiceinit", work / ".spiceinit")
        (work / "deck.sp").write_text(text)
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env, capture_output=True, text=True)
        if run.returncode != 0 or not all((work / name).is_file() for name in results):
            sys.exit(f"{tool}: ngspice failed for {what}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        return [np.loadtxt(work / name) for name in results]
