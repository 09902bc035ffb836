import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def faults():
    entries = []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        for fault in tomllib.loads(path.read_text()).get("fault", []):
            entries.append((path.name, fault))
    return entries


def touched(text):
    names = set()
    for line in text.splitlines():
        match = re.match(r"(?:---|\+\+\+) [ab]/(\S+)", line)
        if match:
            names.add(match.group(1))
    return sorted(names)


def test_faults_are_listed():
    assert faults(), "no [[fault]] entry in signoff/*.toml"


def test_each_fault_patch_is_marked_and_applies(tmp_path):
    for source, fault in faults():
        assert "patch" in fault, f"{source}: fault {fault.get('name')} names no patch"
        patch = ROOT / fault["patch"]
        assert patch.is_file(), f"{source}: {fault['patch']} is missing"
        text = patch.read_text()
        assert "deliberate test bug" in text.splitlines()[0].lower(), f"{fault['patch']}: first line"

        names = touched(text)
        assert names, f"{fault['patch']} touches no file"
        copy = tmp_path / fault["name"]
        for name in names:
            assert (ROOT / name).is_file(), f"{fault['patch']} touches {name}, which is missing"
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, copy / name)
        if shutil.which("patch") is None:
            pytest.fail("patch is not on PATH")
        run = subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(patch)],
                             cwd=copy, capture_output=True, text=True, timeout=30)
        output = run.stdout + run.stderr
        assert run.returncode == 0, f"{fault['patch']}: {output}"
        assert "fuzz" not in output.lower() and "failed" not in output.lower(), f"{fault['patch']}: {output}"
