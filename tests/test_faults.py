# ----------------------------------------------------------------------------
# test_faults.py   Planted sizing faults: headers and shared plans
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
SIZING = ["sizing_half_width_pair", "sizing_swapped_taps", "sizing_dropped_unit"]



def planted(tmp_path: Path, name: str) -> Path:
    """A copy of the package, specs and sign-off files with one fault applied."""
    copy = tmp_path / name
    skip = shutil.ignore_patterns("__pycache__")
    for folder in ("daeslope", "specs", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=skip)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / f"{name}.patch")], cwd=copy, check=True)
    return copy


def figures(folder: Path, code: str) -> dict:
    """Runs code in a fresh interpreter inside folder and reads the JSON that it prints."""
    env = os.environ | {"PYTHONPATH": str(folder)}
    done = subprocess.run([sys.executable, "-c", textwrap.dedent(code)], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.splitlines()[-1])


# ---- Patch files -----------------------------------------------------------

@pytest.mark.parametrize("name", SIZING)
def test_each_fault_says_it_is_a_test_bug(name):
    text = (FAULTS / f"{name}.patch").read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    assert "copy of the project" in text.split("\n---", 1)[0].replace("\n", " ")


@pytest.mark.parametrize("name", SIZING)
def test_each_fault_applies_to_the_product(name):
    done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(FAULTS / f"{name}.patch")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# ---- Both views follow the fault -------------------------------------------

PAIR = """
    import json
    from daeslope import build, spec
    from daeslope.fine import comparator
    cmp = comparator.size(spec.load("specs/fine_11b.toml"))
    pair = [d for d in cmp.devices if d.role == "pair"]
    print(json.dumps({"w": [d.w for d in pair], "nf": [d.nf for d in pair],
                      "drawn_nf": [build.device_cell(d, False)[1]["nf"] for d in pair]}))
"""

CHAIN = """
    import json
    from daeslope.fine import delay_line
    schematic, drawn = delay_line.plan(32)
    pins = lambda b: {i.name: i.pins for i in b.devices()}
    print(json.dumps({"agree": pins(schematic) == pins(drawn),
                      "inputs": {k: pins(schematic)[f"tap{k}_1"]["A"] for k in (5, 6, 7)}}))
"""

UNITS = """
    import json
    from daeslope.fine import slope_array
    caps = slope_array.capacitors(2.0, 2.0)
    print(json.dumps({"names": [c.name for c in caps if not c.dummy], "lanes": sorted(slope_array.exits())}))
"""


def test_half_width_pair_reaches_netlist_and_layout(tmp_path):
    product = figures(ROOT, PAIR)
    fault = figures(planted(tmp_path, "sizing_half_width_pair"), PAIR)
    assert fault["w"] == [w / 2 for w in product["w"]]
    assert fault["nf"] == fault["drawn_nf"] == [nf // 2 for nf in product["nf"]]


def test_swapped_taps_reach_schematic_and_drawn_block(tmp_path):
    product = figures(ROOT, CHAIN)
    fault = figures(planted(tmp_path, "sizing_swapped_taps"), CHAIN)
    assert product["agree"] and fault["agree"]
    assert product["inputs"] == {"5": "T4", "6": "T5", "7": "T6"}
    assert fault["inputs"] == {"5": "T6", "6": "T4", "7": "T5"}


def test_dropped_unit_leaves_the_netlist_and_keeps_its_lane(tmp_path):
    product = figures(ROOT, UNITS)
    fault = figures(planted(tmp_path, "sizing_dropped_unit"), UNITS)
    assert len(product["names"]) == 24 and "xcp3" in product["names"]
    assert fault["names"] == [n for n in product["names"] if n != "xcp3"]
    assert fault["lanes"] == product["lanes"]
