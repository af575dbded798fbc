# ----------------------------------------------------------------------------
# test_cli.py   Command line errors and the 1.2 V sizing
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from daeslope import cli, spec as specs

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "specs"
FINE  = ROOT / "specs" / "fine_11b.toml"
PAPER = ROOT / "specs" / "paper_12b.toml"

COMMANDS = ("size", "build", "compare")

# Case file and a word that its error line must hold
ERRORS = [
    ("garbled.toml",        "not valid TOML"),
    ("missing_field.toml",  "supply.vdd_max_v is missing"),
    ("unknown_key.toml",    "supply.vcm_v is not a known key"),
    ("out_of_range.toml",   "temperature.max_c = 175.0 is above 150.0"),
    ("infeasible_snr.toml", "paper.snr_target_db = 80 cannot be met"),
    ("nokit.toml",          "kit.name"),
    ("odd_pairs.toml",      "converter.unit_pairs = 5"),
    ("low_supply.toml",     "no Liberty file within 0.05 V and 25 C of tt 1.2 V 27 C"),
]


# ---- Helpers ---------------------------------------------------------------

@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    """A folder of its own with the sign-off limits, so that no command can write into the tree."""
    folder = tmp_path_factory.mktemp("cli")
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    return folder


def daeslope(workdir, command, path):
    environment = dict(os.environ, PDK="sky130A")
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "daeslope", command, str(path)], cwd=workdir, env=environment,
                          capture_output=True, text=True, timeout=120)


def clean_error(result) -> str:
    assert result.returncode == 2, result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("daeslope: error: ")
    return lines[0]


# ---- Errors ----------------------------------------------------------------

@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("case, words", ERRORS, ids=[case for case, _ in ERRORS])
def test_bad_specification_gives_one_line(workdir, command, case, words):
    line = clean_error(daeslope(workdir, command, CASES / case))
    assert words in line


def test_missing_file_gives_one_line(workdir):
    line = clean_error(daeslope(workdir, "size", CASES / "absent.toml"))
    assert "no such file" in line


@pytest.mark.parametrize("command", ["build", "compare"])
def test_views_need_the_kit(tmp_path, command):
    line = clean_error(daeslope(tmp_path, command, PAPER))
    assert "[kit]" in line
    assert list(tmp_path.iterdir()) == []


def test_error_is_joined_into_one_line(monkeypatch, capsys):
    from daeslope.fine import stage

    def broken(spec):
        raise specs.SizingError("first line\n  second line")

    monkeypatch.setattr(stage, "size", broken)
    assert cli.main(["size", str(FINE)]) == 2
    assert capsys.readouterr().err == "daeslope: error: first line second line\n"


def test_programming_error_keeps_its_traceback(monkeypatch):
    from daeslope.fine import stage

    def broken(spec):
        return 1 / 0

    monkeypatch.setattr(stage, "size", broken)
    with pytest.raises(ZeroDivisionError):
        cli.main(["size", str(FINE)])


# ---- Sizing at 1.2 V -------------------------------------------------------

def corner_lines(stdout: str) -> dict[str, list[str]]:
    lines = stdout.splitlines()
    start = lines.index("Corners") + 2
    rows = {}
    for line in lines[start:]:
        if not line.strip():
            break
        words = line.split()
        rows[words[0]] = words[1:]
    return rows


def test_low_supply_prints_its_own_corners(workdir):
    result = daeslope(workdir, "size", CASES / "low_supply.toml")
    clean_error(result)
    rows = corner_lines(result.stdout)

    # process, passives, VDD, temperature, LSB = VDD / 1060 units
    assert rows["tt"][:5] == ["tt", "typ", "1.20", "27.0", "1.132"]
    assert rows["ss_cold"][:5] == ["ss", "high", "1.10", "-40.0", "1.038"]
    assert rows["ss_hot"][:5] == ["ss", "high", "1.10", "125.0", "1.038"]
    assert rows["ff_cold"][:5] == ["ff", "low", "1.30", "-40.0", "1.226"]
    assert rows["ff_hot"][:5] == ["ff", "low", "1.30", "125.0", "1.226"]
    assert float(rows["tt"][4]) == pytest.approx(1.2 / 1060 * 1e3, abs=5e-4)


def test_fine_11b_prints_the_locked_corners(workdir):
    result = daeslope(workdir, "size", FINE)
    assert result.returncode == 0, result.stderr
    rows = corner_lines(result.stdout)
    assert rows["tt"] == ["tt", "typ", "1.80", "27.0", "1.698", "tt_025C_1v80"]
    assert rows["ss_hot"] == ["ss", "high", "1.60", "125.0", "1.509", "ss_100C_1v60"]
    assert rows["ff_cold"] == ["ff", "low", "1.95", "-40.0", "1.840", "ff_n40C_1v95"]
