# ----------------------------------------------------------------------------
# ngspice.py   Batch ngspice runs on the kit models
# ----------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from daeslope import kit

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS  = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                     r"Unable to open input file|no such command", re.M)
TIMEOUT = 600


class SimulationError(RuntimeError):
    pass


def header(process: str, temp_c: float, vdd: float, res: str = "typ", seed: int | None = None) -> str:
    """Model section of the combined kit library, with the passive corner swapped in."""
    section = process + ("_mm" if seed is not None else "")
    text = kit.model_lib().read_text()
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if found is None:
        raise SimulationError(f"{kit.model_lib()} has no section {section}")
    lines = []
    for line in found[1].split("\n"):
        if line.startswith(".include "):
            lines.append(f".include {kit.model_lib().parent / line.split()[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    body = "\n".join(lines)
    if res != "typ":
        body = body.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
        body = body.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")
    return f"{body}\n.option seed={seed or 1}\n.temp {temp_c}\n.param vdd={vdd}\n"


def run(deck: str, folder: Path, name: str = "run", timeout: int = TIMEOUT) -> str:
    """Run one deck in its own folder with one thread; any error raises."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=env, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERRORS.search(log)
    if done.returncode != 0 or bad:
        where = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {where}")
    return log


def value(log: str, name: str) -> float:
    """The last 'name = number' that a run printed; a missing or failed one raises."""
    if re.search(rf"^\s*(?:meas\w*\s+\w+\s+)?{name}\b.*failed", log, re.M | re.I):
        raise SimulationError(f"measure {name} failed")
    found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", log, re.M)
    if not found:
        raise SimulationError(f"{name} was not printed")
    return float(found[-1])


def bench_body(path: Path) -> str:
    """A bench deck without its title line, ready to follow a header."""
    lines = path.read_text().split("\n")
    return "\n".join(lines[1:])
