"""Shared pieces of the review cases: the study's module, run folders and ngspice."""

import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
RUNS = ROOT / "build" / "review_slice"
sys.path.insert(0, str(ROOT))

_spec = importlib.util.spec_from_file_location("slice_ripple", ROOT / "study" / "slice_ripple.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

# supplies of the corners the study does not name
study.VDD.update({"ff": 1.95, "fs": 1.8, "sf": 1.8})


def ngspice(folder, text):
    """Run one deck in its own folder with one thread; any failure stops the case."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "aborted" in result.stdout + result.stderr:
        raise SystemExit(f"ngspice failed in {folder.relative_to(ROOT)}, see run.log")



def header(title, process, temp, maker):
    lines = study.header(title, process, temp)
    lines[0] = lines[0].replace("study/slice_ripple.py", maker)
    return lines
