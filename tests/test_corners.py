# ---------------------------------------------------------------------------
# test_corners.py : supply and temperature of the hand-run headers
# ---------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

from aq import trim

ROOT = pathlib.Path(__file__).resolve().parents[1]

# options given, then the .temp and vdd that the tt header must carry
CASES = [
    ({"vdd": "1.62"}, (27.0, 1.62)),
    ({"temp": "-40"}, (-40.0, 1.80)),
    ({"temp": "85", "vdd": "1.98"}, (85.0, 1.98)),
    ({}, (27.0, 1.80)),
]


def conditions(header):
    text = header.read_text()
    temp = re.search(r"^\.temp (\S+)$", text, re.MULTILINE)
    vdd = re.search(r"^\.param vdd=(\S+)$", text, re.MULTILINE)
    assert temp and vdd, f"{header} has no .temp or no vdd line"
    return float(temp.group(1)), float(vdd.group(1))


def only_header(folder):
    headers = list(folder.glob("*/header.spice"))
    assert len(headers) == 1, f"expected one header under {folder}, found {headers}"
    return headers[0]


@pytest.fixture
def project(tmp_path):
    """A copy of sim/ with no netlists beside it, so each run stops right
    after writing its header."""
    shutil.copytree(ROOT / "sim", tmp_path / "sim")
    return tmp_path


@pytest.mark.parametrize("given, expected", CASES)
def test_trim_header(project, monkeypatch, given, expected):
    monkeypatch.setattr(trim, "ROOT", project)
    monkeypatch.setattr(trim, "EXTRACTED_CORE", project / "build" / "merged" / "aq_core.spice")
    monkeypatch.setattr(trim, "EXTRACTED_LEAVES", ())
    with pytest.raises(SystemExit, match="missing"):
        trim.workspace("trim", False, "tt", given.get("temp"), given.get("vdd"))
    assert conditions(only_header(project / "build" / "trim")) == expected


@pytest.mark.parametrize("given, expected", CASES)
def test_make_sim_header(project, given, expected):
    options = [f"{name.upper()}={value}" for name, value in given.items()]
    plan = subprocess.run(["make", "-n", "sim", "BENCH=osc", "CORNER=tt", *options],
                          cwd=ROOT, capture_output=True, text=True, check=True).stdout
    commands = [line for line in plan.splitlines() if line.startswith("tclsh sim/run.tcl")]
    assert len(commands) == 1, plan

    # stops at the missing extraction, after the header
    run = subprocess.run(commands[0], shell=True, cwd=project, capture_output=True, text=True)
    assert run.returncode != 0 and "make pex" in run.stderr
    assert conditions(only_header(project / "build" / "sim" / "osc")) == expected


def test_unknown_option_is_refused(tmp_path):
    run = subprocess.run(["tclsh", str(ROOT / "sim" / "corners.tcl"), str(tmp_path / "h.spice"),
                          "tt", "-supply", "1.62"], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "h.spice").exists()
