# ----------------------------------------------------------------------------
# test_faults.py   planted fault patches still apply
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    names = {path.stem for path in PATCHES}
    text = (ROOT / "signoff" / "tracking_frontend.toml").read_text()
    for name in names:
        assert f'"tests/faults/{name}.patch"' in text, f"{name} has no [[fault]] entry"


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_to_the_tree(path):
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "offset" not in done.stdout, done.stdout + done.stderr
