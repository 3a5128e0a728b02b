import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def patched(patch, folder):
    """Copies the product files that a test patch names into folder, applies the patch there and returns the
    first of them, so that a planted case always starts from the current file."""
    targets = re.findall(r"^\+\+\+ b/(\S+)", Path(patch).read_text(), re.M)
    if not targets:
        raise ValueError(f"{patch} names no file to patch")
    for target in targets:
        copy = Path(folder) / target
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, copy)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--silent", "-d", str(folder), "-i", str(Path(patch).resolve())],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ValueError(f"{patch} does not apply to the current {', '.join(targets)}: {done.stdout}{done.stderr}")
    return Path(folder) / targets[0]
