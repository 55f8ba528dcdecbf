import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def _run(tmp_path, failing):
    """Run .ci/run with every tool stubbed; signoff fails on the configurations in failing."""
    tools = tmp_path / "bin"
    tools.mkdir()
    log = tmp_path / "calls"
    for tool in ("magic", "netgen", "ngspice", "klayout", "xschem", "make"):
        (tools / tool).write_text(f"#!/bin/sh\necho {tool} \"$@\" >> {log}\n")
    cases = "\n".join(f"    *{name}*) exit 1 ;;" for name in failing)
    (tools / "signoff").write_text(
        f"#!/bin/sh\necho signoff \"$@\" >> {log}\ncase \"$2\" in\n{cases}\nesac\nexit 0\n")
    for path in tools.iterdir():
        path.chmod(0o755)
    kits = tmp_path / "pdk"
    for kit in ("sky130A", "ihp-sg13g2"):
        (kits / kit).mkdir(parents=True)
    environment = {"PATH": f"{tools}:/usr/bin:/bin", "HOME": str(tmp_path),
                   "PDK_ROOT": str(kits)}
    result = subprocess.run(["bash", str(ROOT / ".ci" / "run")], env=environment,
                            capture_output=True, text=True, timeout=60)
    calls = [line.split() for line in log.read_text().splitlines() if line.startswith("signoff")]
    return result.returncode, calls


@pytest.mark.parametrize("failing", [(), ("sky130",), ("sg13g2",), ("sky130", "sg13g2")])
def test_ci_signs_off_both_kits_and_fails_when_either_fails(tmp_path, failing):
    status, calls = _run(tmp_path, [f"wakeosc_{kit}" for kit in failing])
    assert calls == [["signoff", "run", "signoff/wakeosc_sky130.toml"],
                     ["signoff", "run", "signoff/wakeosc_sg13g2.toml"]]
    assert (status != 0) == bool(failing)


def test_ci_signs_off_every_configuration():
    configurations = sorted(path.name for path in (ROOT / "signoff").glob("wakeosc_*.toml")
                            if not path.name.endswith(".limits.toml"))
    assert configurations == ["wakeosc_sg13g2.toml", "wakeosc_sky130.toml"]
