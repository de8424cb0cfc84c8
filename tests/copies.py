import io
import subprocess
import tarfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def patched_copy(folder, patch=None):
    """The committed project in folder, with a planted fault's patch applied."""
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", "HEAD"], capture_output=True,
                             check=True).stdout
    with tarfile.open(fileobj=io.BytesIO(archive)) as tar:
        tar.extractall(folder, filter="data")
    if patch:
        with open(FAULTS / patch) as text:
            subprocess.run(["patch", "-p1"], cwd=folder, stdin=text, check=True, capture_output=True)
    return folder
