# ----------------------------------------------------------------------------
# magic.py   Magic runs and device-generator geometry
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from daeslope import kit

MET1 = (68, 20)


class MagicError(RuntimeError):
    pass


def run(script: Path, folder: Path) -> str:
    """Run one Magic Tcl script in batch under the kit's magicrc."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script.resolve())],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{script.stem}.log").write_text(log)
    if done.returncode != 0 or "DONE" not in log:
        raise MagicError(f"magic failed on {script}: see {folder / (script.stem + '.log')}")
    return log


# ---- Device geometry -------------------------------------------------------

@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0



@dataclass
class Geometry:
    """Metal 1 of one generated device, in the cell's own coordinates."""
    cell:    str
    bbox:    Box
    strips:  list[Box] = field(default_factory=list)   # source and drain, left to right
    pads:    list[Box] = field(default_factory=list)   # gate or resistor end contacts, top side
    bottom:  list[Box] = field(default_factory=list)   # same, bottom side
    ring:    Box | None = None                         # left side of the guard ring



def read_boxes(gds: Path, cell: str, layer: tuple[int, int]) -> tuple[Box, list[Box]]:
    """A cell's bounding box and the boxes of one layer, in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise MagicError(f"{gds} holds no cell {cell}")
    index = layout.find_layer(*layer)
    shapes = []
    if index is not None:
        found = top.begin_shapes_rec(index)
        while not found.at_end():
            b = found.shape().dbbox().transformed(found.dtrans())
            shapes.append(Box(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
            found.next()
    whole = top.dbbox()
    return Box(whole.left, whole.bottom, whole.right, whole.top), shapes


def read_geometry(gds: Path, cell: str, guard: bool, resistor: bool) -> Geometry:
    bbox, shapes = read_boxes(gds, cell, MET1)
    geo = Geometry(cell, bbox)
    if not shapes:
        raise MagicError(f"{cell} has no metal 1")
    tall = [s for s in shapes if s.height > s.width]
    if guard:
        geo.ring = min(shapes, key=lambda s: s.x0)
        tall.remove(geo.ring)
    if resistor:
        geo.pads = [s for s in tall if s.cy > 0]
        geo.bottom = [s for s in tall if s.cy < 0]
        if len(geo.pads) != 1 or len(geo.bottom) != 1:
            raise MagicError(f"{cell}: expected one contact at each end")
        return geo
    body = max((s.height for s in tall), default=0.0)
    geo.strips = sorted((s for s in tall if s.height >= body - 1e-6 and abs(s.cy) < body), key=lambda s: s.x0)
    flat = [s for s in shapes if s not in tall and s is not geo.ring]
    geo.pads = sorted((s for s in flat if s.cy > 0), key=lambda s: s.x0)
    geo.bottom = sorted((s for s in flat if s.cy < 0), key=lambda s: s.x0)
    return geo


def generate(cells: dict[str, tuple[str, dict]], folder: Path) -> dict[str, str]:
    """Generate every device cell once into its own GDS; returns each key's cell name."""
    lines = ["# probe.tcl   Device cells for geometry, written by daeslope", ""]
    for key, (generator, params) in cells.items():
        words = " ".join(f"{k} {v}" for k, v in params.items())
        lines += [f"set name [magic::gencell_makecell sky130::{generator} {words}]",
                  "load $name", f"gds write {key}.gds", f'puts "CELL {key} $name"']
    lines += ['puts "DONE"', "quit -noprompt"]
    script = folder / "probe.tcl"
    folder.mkdir(parents=True, exist_ok=True)
    script.write_text("\n".join(lines) + "\n")
    log = run(script, folder)
    return dict(re.findall(r"^CELL (\S+) (\S+)$", log, re.M))


def probe(cells: dict[str, tuple[str, dict]], folder: Path) -> dict[str, Geometry]:
    """Generate every device cell once and read back its metal 1."""
    names = generate(cells, folder)
    return {key: read_geometry(folder / f"{key}.gds", names[key], bool(params.get("guard")),
                               generator.startswith("sky130_fd_pr__res"))
            for key, (generator, params) in cells.items()}
