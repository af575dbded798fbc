# ----------------------------------------------------------------------------
# ngspice.py   Batch ngspice runs on the kit models
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from daeslope import kit

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS  = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                     r"Unable to open input file|no such command|No \.measure possible", re.M)
CONTROL = re.compile(r"^\s*\.control\b", re.M | re.I)
DOT_RUN = re.compile(r"^\s*\.(tran|ac|dc|op|noise|tf|sens|pz|disto|meas\w*)\b", re.M | re.I)
TIMEOUT = 600

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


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
    """Run one deck in its own folder with one thread and return what ngspice printed; any error raises."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice reads the .spiceinit of its working folder ahead of SPICE_USERINIT_DIR
    # and HOME. The thread count must be set there, because -D num_threads=1 on the
    # command line leaves BSIM4 on two OpenMP threads.
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    log, console = path.with_suffix(".log"), path.with_suffix(".exe.log")
    for stale in (log, console, path.with_suffix(".raw")):
        stale.unlink(missing_ok=True)

    try:
        if CONTROL.search(deck) and not DOT_RUN.search(deck):
            code = spicelib_run(exe, path, timeout)
        else:
            code = batch_run(exe, path, timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {timeout} s on {path}") from None

    if not log.exists() or not console.exists():
        raise SimulationError(f"ngspice left no log of {path} (exit code {code})")
    text = log.read_text(errors="replace") + console.read_text(errors="replace")
    bad = ERRORS.search(text)
    if code != 0 or bad:
        where = bad[0].strip() if bad else f"exit code {code}"
        raise SimulationError(f"ngspice failed on {path}: {where}")
    return text


def spicelib_run(exe: str, path: Path, timeout: int) -> int:
    """ngspice -D ngbehavior=hsa -b -o NAME.log -r NAME.raw NAME.sp, the console in NAME.exe.log."""
    try:
        from spicelib.simulators.ngspice_simulator import NGspiceSimulator
    except ImportError:
        raise SimulationError("spicelib is not installed") from None

    # A subclass keeps the executable and the mode out of spicelib's shared class
    class Simulator(NGspiceSimulator):
        pass

    Simulator.create_from(exe)
    Simulator.set_compatibility_mode("hsa")
    return Simulator.run(path, [], timeout, cwd=path.parent, exe_log=True)


def batch_run(exe: str, path: Path, timeout: int) -> int:
    """The same run without -r, for decks with dot analyses or .meas lines.

    Once a raw file is named, batch ngspice refuses every .measure and streams
    dot analyses to the file. spicelib always names one, so these decks stay here."""
    with path.with_suffix(".exe.log").open("w") as console:
        done = subprocess.run([exe, "-D", "ngbehavior=hsa", "-b", "-o", path.with_suffix(".log").name, path.name],
                              cwd=path.parent, stdout=console, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=timeout)
    return done.returncode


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
