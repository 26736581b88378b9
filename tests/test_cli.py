# ------------------------------------------------------------------------------
# test_cli.py            subcommands and error lines of amats
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from amats.cli import main

ROOT   = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs" / "ota_fc" / "sizing.toml"


def amats(*argv, env=None):
    return subprocess.run([sys.executable, "-m", "amats.cli", *argv], cwd=ROOT, capture_output=True,
                          text=True, env=env, timeout=300)


def bad_size(path):
    text = SIZING.read_text()
    block = re.search(r"\[device\.M3\]\n(.*?)(?=\n\[|\Z)", text, re.S)
    body = re.sub(r"(?m)^nf\s*=.*$", "nf = 0", block[1])
    path.write_text(text[:block.start(1)] + body + text[block.end(1):])


# ------------------------------------------------------------------------------
# Seed
# ------------------------------------------------------------------------------

def test_seed_of_the_committed_vector(tmp_path, monkeypatch, capsys):
    # The sizing names its vector and constants by the paths given, so the
    # committed relative ones are used.
    monkeypatch.chdir(ROOT)
    out = tmp_path / "sizing.toml"
    assert main(["seed", "designs/ota_fc/vector.toml", str(out)]) == 0
    assert out.read_text() == SIZING.read_text()
    assert "seed: predicted gain" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Error lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("command, case", [
    ("netlist", "missing"),
    ("layout", "missing"),
    ("seed", "garbled"),
    ("netlist", "garbled"),
    ("netlist", "bad size"),
    ("layout", "bad size"),
])
def test_error_is_one_line_naming_the_file(tmp_path, command, case):
    path, out = tmp_path / "input.toml", tmp_path / "output"
    if case == "garbled":
        path.write_text("[device.M1\nw = ")
    elif case == "bad size":
        bad_size(path)
    result = amats(command, str(path), str(out))
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"amats: {path}: "), result.stderr
    assert not out.exists()


def test_bad_size_names_the_device(tmp_path):
    path = tmp_path / "sizing.toml"
    bad_size(path)
    result = amats("netlist", str(path), str(tmp_path / "ota_fc.spice"))
    assert result.stderr == f"amats: {path}: M3: nf must be a positive integer\n"


def test_error_of_no_file_has_no_file():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = amats("study", "temperature", env=env)
    assert result.returncode != 0
    assert result.stderr == "amats: PDK_ROOT is not set\n"


def test_extract_without_runs_is_one_line(tmp_path):
    out = tmp_path / "constants.toml"
    result = amats("extract", str(out), "--jobs", "0")
    assert result.stderr == "amats: runs must be a whole number of 1 or more, not 0\n"
    assert not out.exists()


def test_unwritable_output_is_one_line(tmp_path):
    out = tmp_path / "absent" / "sizing.toml"
    result = amats("seed", "designs/ota_fc/vector.toml", str(out))
    assert result.returncode != 0
    assert result.stderr == f"amats: {out}: No such file or directory\n"
