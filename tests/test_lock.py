"""The project's copy of the locked limits equals the lock."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_limits_copy_equals_lock():
    run = subprocess.run(["signoff", "lock"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1] == "LOCK PASS"


def test_configuration_includes_limits():
    text = (ROOT / "signoff/lna.toml").read_text()
    assert 'include = "signoff/lna.limits.toml"' in text.splitlines()
