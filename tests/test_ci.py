import subprocess
from pathlib import Path

import pytest

from hawkwake.kit import KitError, pdk_root

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("setting,message", [
    (None, "PDK_ROOT is not set"),
    ("", "PDK_ROOT is not set"),
    ("/nonexistent", "no sky130A under PDK_ROOT=/nonexistent"),
])
def test_ci_refuses_a_missing_kit_folder(tmp_path, setting, message):
    # a bare PATH, so that a run that went past the check would stop at once
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    if setting is not None:
        environment["PDK_ROOT"] = setting
    result = subprocess.run(["bash", str(ROOT / ".ci" / "run")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr


def test_kit_folder_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        pdk_root("sky130A")
