"""The planted-fault patches of signoff/nequa.toml still apply to the tree (a patch that no longer applies would
make signoff's faults check fail for a reason that says nothing of the check it plants into)."""
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_every_fault_patch_applies_and_says_it_is_a_test_bug():
    conf = tomllib.loads((ROOT / "signoff" / "nequa.toml").read_text())
    patches = [f["patch"] for f in conf.get("fault", []) if "patch" in f]
    assert len(patches) == 7
    for rel in patches:
        path = ROOT / rel
        assert path.read_text().splitlines()[0].startswith("Deliberate test bug"), rel
        proc = subprocess.run(["git", "apply", "--check", str(path)], cwd=ROOT, capture_output=True, text=True)
        assert proc.returncode == 0, f"{rel}: {proc.stderr}"
