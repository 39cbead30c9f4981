# ============================================================================
# test_commands.py    Command table of the post scripts
# ============================================================================

import importlib
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "bridgeadc"
sys.path.insert(0, str(ROOT / "tools"))

from bridgeadc.__main__ import COMMANDS  # noqa: E402


def post_commands():
    config = tomllib.loads((ROOT / "signoff" / "modulator.toml").read_text())
    names = set()
    for bench in config["bench"]:
        words = bench.get("post", "").split()
        if words[:2] == ["python3", "tools/bridgeadc"]:
            names.add(words[2])
    return names


def test_every_post_command_is_in_the_table():
    names = post_commands()
    assert names >= {"transfer", "calibration", "startup", "levels", "settling", "offset", "stress"}
    assert names <= set(COMMANDS)


@pytest.mark.parametrize("name", sorted(COMMANDS))
def test_each_module_has_main(name):
    assert callable(importlib.import_module(COMMANDS[name]).main)


def run(*arguments):
    environment = {"PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(TOOL), *arguments], env=environment,
                          capture_output=True, text=True, cwd="/")


@pytest.mark.parametrize("arguments", [(), ("nosuchbench",)], ids=["none", "unknown"])
def test_bad_command_fails(arguments):
    result = run(*arguments)
    assert result.returncode == 2
    assert "bridgeadc: error" in result.stderr


def test_missing_folder_fails_before_measuring():
    result = run("levels")
    assert result.returncode == 2
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_help_lists_the_table():
    result = run("--help")
    assert result.returncode == 0
    for name, module in COMMANDS.items():
        assert f"{name:<12} {module}" in result.stdout
