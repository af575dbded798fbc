# ----------------------------------------------------------------------------
# build.py   Netlists and layout from a specification
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
import re
from pathlib import Path

from daeslope import layout, magic, render, spec as specs
from daeslope.fine import comparator

PORTS = comparator.PORTS
GROUP = ["xdm1", "xm1a", "xm2a", "xm2b", "xm1b", "xdm2"]

# Left to right: bias and start-up, then the signal path stage by stage
ROW = ["xen1", "xen2", "xd1", "xd2", "xd3", "xs1", "xs2", "xs3", "xs4", "xs5", "xs6", "xb3", "xb4", "xb5", "xb6", "xb1",
       "xb2", "xrb1", "xrb2",
       "xt1", *GROUP, "xr1a", "xr1b", "xh1", "xc1", "xt2", "xm3", "xm4", "xr2a", "xr2b", "xh2", "xc2",
       "xt3", "xm5", "xm6", "xr3a", "xr3b", "xhu", "xhd", "xc3", "xt4", "xm7", "xm8", "xl7", "xl8", "xpd", "xpq", "xhq", "xns", "xi3", "xi4", "xho", "xrf",
       "xi5", "xi6"]


def device_cell(device: comparator.Device, guard: bool) -> tuple[str, dict]:
    params = {"w": device.finger_w, "l": device.l, "nf": device.nf, "guard": int(guard), "full_metal": 1, "botc": 0}
    if guard:
        params["viagl"] = 100
    return f"sky130_fd_pr__{device.model}", params


def resistor_cell(res: comparator.Resistor) -> tuple[str, dict]:
    return f"sky130_fd_pr__{res.model}", {"l": res.l, "guard": 1, "viagl": 100}


def words(params: dict) -> str:
    return " ".join(f"{k} {v}" for k, v in params.items())


def draw(cell: str, spec_path: str, generators: list, drawn: layout.Layout, ports: list[dict], build: Path) -> dict:
    """Render a cell's Magic script, run it, and read back Magic's DRC count."""
    gds = (build / "gds" / f"{cell}.gds").resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    script = render.render("cell.tcl.j2", build / "tcl" / f"{cell}.tcl", spec=spec_path, cell=cell,
                           cells=generators,
                           places=[c for c in drawn.commands if c[0] == "place"],
                           paints=[c for c in drawn.commands if c[0] == "paint"],
                           ports=ports, gds=str(gds))
    log = magic.run(script, build / "magic" / cell)
    count = re.search(r"^DRCCOUNT (\d+)", log, re.M)
    return {"gds": gds, "magic_drc": int(count[1]) if count else None,
            "drc_why": re.findall(r"^DRCWHY (.*)$", log, re.M)}


def comparator_views(spec_path: str, build: Path = Path("build")) -> dict:
    spec = specs.load(spec_path)
    cmp = comparator.size(spec)
    netlist = render.render("ct_comparator.spice.j2", build / "netlist" / "ct_comparator.spice",
                            spec=spec_path, ports=comparator.PORTS, devices=cmp.devices,
                            resistors=cmp.resistors)

    # one generated cell for each distinct device
    wanted: dict[str, tuple[str, dict]] = {}
    keys = {}
    for item in cmp.devices + cmp.resistors:
        if isinstance(item, comparator.Resistor):
            generator, params = resistor_cell(item)
        else:
            generator, params = device_cell(item, item.name not in GROUP)
        key = re.sub(r"[^a-z0-9]+", "_", f"{generator}_{words(params)}".lower())
        wanted[key] = (generator, params)
        keys[item.name] = key
    geometry = magic.probe(wanted, build / "magic" / "probe")

    # row order: bias, input group, stages, output
    slots = {}
    for d in cmp.devices:
        slots[d.name] = layout.Slot(geometry[keys[d.name]], {"d": d.d, "g": d.g, "s": d.s, "b": d.b})
    for r in cmp.resistors:
        slots[r.name] = layout.Slot(geometry[keys[r.name]], {"a": r.a, "b": r.b, "body": r.body}, resistor=True)
    if sorted(ROW) != sorted(slots):
        raise ValueError("the layout row does not hold exactly the comparator's devices")
    row = [slots[name] for name in ROW]
    group = [slots[name] for name in GROUP]
    drawn, frame = layout.build_row(row, [group], "VSS")

    # port labels at the outer end of each port's line out of the channel
    frame["pins"] = layout.port_drops(drawn, frame["tracks"], PORTS)
    ports = []
    for name in PORTS:
        x, y = frame["pins"][name]
        ports.append({"name": name, "x0": layout.snap(x - 0.2), "y0": layout.snap(y - 0.4),
                      "x1": layout.snap(x + 0.2), "y1": y, "layer": "metal3"})
    done = draw("ct_comparator", spec_path, [(g, words(p)) for g, p in wanted.values()], drawn, ports, build)
    size_json = build / "size" / "ct_comparator.json"
    size_json.parent.mkdir(parents=True, exist_ok=True)
    size_json.write_text(json.dumps(cmp.as_dict(), indent=1) + "\n")
    (build / "size" / "ct_comparator.pins.json").write_text(json.dumps(frame["pins"], indent=1) + "\n")
    return done | {"netlist": netlist, "frame": frame, "comparator": cmp}


# ---- Slope array -----------------------------------------------------------

def slope_array_views(spec_path: str, build: Path = Path("build")) -> dict:
    from daeslope.fine import slope_array, stage

    w, l = stage.UNIT_W_UM, stage.UNIT_L_UM
    netlist = render.render("slope_array.spice.j2", build / "netlist" / "slope_array.spice", spec=spec_path,
                            ports=slope_array.ports(), capacitors=slope_array.capacitors(w, l))
    drawn, labels, info = slope_array.plan(w, l, build / "magic" / "slope_probe")
    ports = [{"name": p["name"], "layer": p["layer"],
              **dict(zip(("x0", "y0", "x1", "y1"), map(layout.snap, p["box"])))} for p in labels]
    done = draw("slope_array", spec_path, [("sky130_fd_pr__cap_mim_m3_1", f"w {w} l {l}")], drawn, ports, build)
    return done | {"netlist": netlist}


# ---- Delay line ------------------------------------------------------------

def delay_line_plan(spec_path: str):
    """The delay line with its plate pins over the slope array's lanes."""
    from daeslope.fine import delay_line, stage, top

    fine = stage.size(specs.load(spec_path))
    return delay_line.plan(delay_line.taps(), fine.tap_stages, top.plate_pins())


def delay_line_views(spec_path: str, build: Path = Path("build")) -> dict:
    from daeslope import stdcell
    from daeslope.fine import delay_line

    schematic, drawn = delay_line_plan(spec_path)
    return stdcell.views(schematic, drawn, spec_path, build, delay_line.ties(drawn)) | {"taps": delay_line.taps()}


# ---- Code capture ----------------------------------------------------------

def code_capture_plan(spec_path: str):
    """The capture as wide as the delay line, its inputs over the line's pins."""
    from daeslope.fine import code_capture, delay_line

    _, line = delay_line_plan(spec_path)
    return code_capture.plan(delay_line.taps(), line)


def code_capture_views(spec_path: str, build: Path = Path("build")) -> dict:
    from daeslope import stdcell

    schematic, drawn = code_capture_plan(spec_path)
    return stdcell.views(schematic, drawn, spec_path, build)


# ---- Top level -------------------------------------------------------------

def fine_quantizer_views(spec_path: str, build: Path = Path("build")) -> dict:
    """Schematic and layout of the whole fine quantizer from the four cells' built views."""
    from daeslope.fine import code_capture, delay_line, slope_array, stage, top

    cell = "fine_quantizer"
    _, line = delay_line_plan(spec_path)
    _, capture = code_capture.plan(delay_line.taps(), line)
    netlist = render.render("fine_quantizer.spice.j2", build / "netlist" / f"{cell}.spice", spec=spec_path,
                            ports=top.PORTS, instances=top.instances(line, capture, PORTS))
    _, _, array = slope_array.plan(stage.UNIT_W_UM, stage.UNIT_L_UM, build / "magic" / "slope_probe")
    gds = {name: (build / "gds" / f"{name}.gds").resolve()
           for name in ("ct_comparator", "slope_array", "delay_line", "code_capture")}
    for name, path in gds.items():
        if not path.exists():
            raise magic.MagicError(f"{path} is not built: build {name} first")
    cmp_box, _ = magic.read_boxes(gds["ct_comparator"], "ct_comparator", magic.MET1)
    frame = json.loads((build / "size" / "ct_comparator.pins.json").read_text())
    drawn = top.plan(line, capture, array, {"pins": {k: tuple(v) for k, v in frame.items()}, "x1": cmp_box.x1})
    index = {name: i for i, name in enumerate(top.PORTS, start=1)}
    ports = [p | {"index": index[p["name"]]} for p in drawn.labels]
    missing = sorted(set(top.PORTS) - {p["name"] for p in ports})
    if missing:
        raise magic.MagicError(f"fine_quantizer ports with no label: {missing}")
    out = (build / "gds" / f"{cell}.gds").resolve()
    script = render.render("top.tcl.j2", build / "tcl" / f"{cell}.tcl", spec=spec_path, cell=cell,
                           cells=[str(p) for p in gds.values()], places=drawn.places,
                           paints=[c for c in drawn.drawn.commands if c[0] == "paint"], ports=ports, gds=str(out))
    log = magic.run(script, build / "magic" / cell)
    count = re.search(r"^DRCCOUNT (\d+)", log, re.M)
    return {"gds": out, "netlist": netlist, "magic_drc": int(count[1]) if count else None,
            "drc_why": re.findall(r"^DRCWHY (.*)$", log, re.M), "top": drawn}
