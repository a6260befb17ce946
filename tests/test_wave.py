# ---------------------------------------------------------------------------
# test_wave.py : command line figures from a raw file
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from aq import wave

ROOT   = pathlib.Path(__file__).resolve().parents[1]
BINARY = ROOT / "tests" / "cases" / "rawfile_cases_binary.raw"
ASCII  = ROOT / "tests" / "cases" / "rawfile_cases_ascii.raw"


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return {name: float(value) for name, value in pairs}


def run(capsys, *args):
    status = wave.main([str(arg) for arg in args])
    output = capsys.readouterr()
    return status, output.out, output.err


@pytest.mark.parametrize("path", [BINARY, ASCII], ids=["binary", "ascii"])
def test_figures(capsys, path):
    status, out, err = run(capsys, path, "--i", "iout", "--q", "v(qout)", "--from", "0.2u", "--to", "1.5us")
    assert status == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == [
        "f_mhz", "phase_deg", "amp_i_mv", "amp_q_mv", "thd_i_pct"]
    result = figures(out)
    assert result["f_mhz"] == pytest.approx(8.0, rel=1e-4)
    assert result["phase_deg"] == pytest.approx(90.0, abs=0.05)
    assert result["amp_i_mv"] == pytest.approx(200.0, rel=1e-3)
    assert result["amp_q_mv"] == pytest.approx(150.0, rel=1e-3)
    assert result["thd_i_pct"] < 0.05


def test_swapped_outputs(capsys):
    status, out, _ = run(capsys, BINARY, "--i", "qout", "--q", "iout", "--from", "2e-7", "--to", "1.5e-6")
    assert status == 0
    assert figures(out)["phase_deg"] == pytest.approx(-90.0, abs=0.05)


@pytest.mark.parametrize("node, start, stop, message", [
    ("nope", "0.2u", "1.5u", "no vector 'nope'"),
    ("qout", "0.2u", "3u",   "outside the data"),
    ("qout", "1.4u", "1.5u", "whole cycle"),
])
def test_failures(capsys, node, start, stop, message):
    status, out, err = run(capsys, BINARY, "--i", "iout", "--q", node, "--from", start, "--to", stop)
    assert status != 0 and out == ""
    assert message in err


def test_missing_file(capsys, tmp_path):
    status, out, err = run(capsys, tmp_path / "absent.raw", "--i", "a", "--q", "b", "--from", "0", "--to", "1u")
    assert status != 0 and "absent.raw" in err


def test_several_transients_need_plot(capsys, tmp_path):
    data = BINARY.read_bytes()
    first = data[:data.index(b"Title:", 1)]
    path = tmp_path / "two.raw"
    path.write_bytes(first + first)
    args = ["--i", "iout", "--q", "qout", "--from", "0.2u", "--to", "1.5u"]
    status, _, err = run(capsys, path, *args)
    assert status != 0 and "--plot" in err
    status, out, _ = run(capsys, path, *args, "--plot", "2")
    assert status == 0 and figures(out)["f_mhz"] == pytest.approx(8.0, rel=1e-4)


def test_module_entry_point():
    done = subprocess.run([sys.executable, "-m", "aq.wave", str(BINARY), "--i", "iout", "--q", "qout",
                           "--from", "0.2u", "--to", "1.5u"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("f_mhz = ")
    broken = subprocess.run([sys.executable, "-m", "aq.wave", "/nonexistent.raw", "--i", "iout", "--q", "qout",
                             "--from", "0.2u", "--to", "1.5u"], cwd=ROOT, capture_output=True, text=True)
    assert broken.returncode != 0 and "nonexistent.raw" in broken.stderr
