# ----------------------------------------------------------------------------
# delay.py   Delay-line tap: Liberty hand model and ngspice
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from daeslope import kit, ngspice
from daeslope.spec import SizingError

TAP_CELL  = "sky130_fd_sc_hd__buf_1"

# The drawn tap's loads: the next tap, its two SIGN gates, its DONE select
# gate and its capture flip-flop, each with its other inputs held as in a
# conversion with SIGN low.
TAP_LOADS = [
    (TAP_CELL,                    "A",   {}),
    ("sky130_fd_sc_hd__and2b_1",  "B",   {"A_N": "0", "X": "nc"}),
    ("sky130_fd_sc_hd__and2_1",   "A",   {"B": "0", "X": "nc"}),
    ("sky130_fd_sc_hd__nand3_1",  "A",   {"B": "0", "C": "0", "Y": "nc"}),
    ("sky130_fd_sc_hd__dfxtp_1",  "D",   {"CLK": "0", "Q": "nc"}),
]

# The tap wire is fitted, not extracted. With 11 fF the hand tap at tt is
# 0.227 ns, against the 0.23 ns mean of taps 2 to 16 that the taps bench
# measures on the extracted 44-tap line. The extraction itself puts about
# 7.5 fF of wire on a slope tap, so the rest stands for what the tables miss.
TAP_WIRE_FF   = 11.0
INNER_WIRE_FF = 1.0     # between the buffers of one tap

START_TRANSITION_NS = 0.05
SETTLED_NS          = 1e-4
MAX_ITERATIONS      = 50

# Model section, VDD, temperature (C) and nearest Liberty corner
CORNERS = {
    "tt":      ("tt", 1.80,  27.0, "tt_025C_1v80"),
    "ss_cold": ("ss", 1.60, -40.0, "ss_n40C_1v60"),
    "ss_hot":  ("ss", 1.60, 125.0, "ss_100C_1v60"),
    "ff_cold": ("ff", 1.95, -40.0, "ff_n40C_1v95"),
    "ff_hot":  ("ff", 1.95, 125.0, "ff_100C_1v95"),
}

# Farthest Liberty corner that may stand in for a sizing corner. The kit's
# hot files stop at 100 C, so a 125 C corner takes them.
LIBERTY_VDD_V  = 0.05
LIBERTY_TEMP_C = 25.0

SIM_TIMEOUT_S = 300


class LibertyError(SizingError, ValueError):
    pass


class DelayError(SizingError, RuntimeError):
    pass


# ---- Liberty syntax --------------------------------------------------------

TOKEN = re.compile(r'''
      (?P<space>\s+|\\\r?\n)
    | (?P<comment>/\*.*?\*/)
    | "(?P<string>[^"]*)"
    | (?P<punct>[{}():;,])
    | (?P<word>[^\s{}():;,"\\]+)
    | (?P<bad>.)
''', re.S | re.X)


def tokens(text: str, start: int = 0, end: int | None = None):
    for match in TOKEN.finditer(text, start, len(text) if end is None else end):
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        if kind == "bad":
            line = text.count("\n", 0, match.start()) + 1
            raise LibertyError(f"unexpected {match.group()!r} on line {line}")
        yield kind, match.group(kind), match.start()


@dataclass
class Group:
    kind:       str
    args:       list[str]
    attributes: dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def children(self, kind: str) -> list[Group]:
        return [g for g in self.groups if g.kind == kind]

    def child(self, kind: str, name: str) -> Group | None:
        return next((g for g in self.groups if g.kind == kind and g.name == name), None)


def parse_body(stream, group: Group, closed: bool) -> Group:
    """Statements up to the closing brace, or to the end of the stream when not closed."""
    for kind, text, _ in stream:
        if text == "}" and kind == "punct":
            if closed:
                return group
            raise LibertyError(f"unbalanced '}}' in {group.kind} {group.name}".rstrip())
        if text == ";" and kind == "punct":
            continue
        if kind == "punct":
            raise LibertyError(f"unexpected {text!r} in {group.kind} {group.name}".rstrip())

        name = text
        kind, text, _ = next(stream, ("end", "", 0))
        if text == ":" and kind == "punct":
            kind, value, _ = next(stream, ("end", "", 0))
            if kind not in ("word", "string"):
                raise LibertyError(f"attribute {name} in {group.kind} {group.name} has no value")
            group.attributes[name] = value
        elif text == "(" and kind == "punct":
            args, follow = parse_args(stream, name)
            if follow == "{":
                group.groups.append(parse_body(stream, Group(name, args), closed=True))
            else:
                group.attributes[name] = args
                if follow not in (";", "}"):
                    raise LibertyError(f"expected ';' after {name}(...) in {group.kind} {group.name}")
                if follow == "}":
                    if closed:
                        return group
                    raise LibertyError(f"unbalanced '}}' after {name}")
        else:
            raise LibertyError(f"expected ':' or '(' after {name} in {group.kind} {group.name}")

    if closed:
        raise LibertyError(f"{group.kind} {group.name} is not closed before the end of the file")
    return group


def parse_args(stream, name: str) -> tuple[list[str], str]:
    args, pending = [], None
    for kind, text, _ in stream:
        if kind == "punct" and text in ",)":
            if pending is not None:
                args.append(pending)
            elif text == ",":
                args.append("")
            pending = None
            if text == ")":
                kind, follow, _ = next(stream, ("end", "", 0))
                return args, follow
        elif kind in ("word", "string") and pending is None:
            pending = text
        else:
            raise LibertyError(f"unexpected {text!r} in the arguments of {name}")
    raise LibertyError(f"arguments of {name} are not closed before the end of the file")


# ---- Tables ----------------------------------------------------------------

def numbers(text: str, where: str) -> np.ndarray:
    values = []
    for item in text.split(","):
        try:
            values.append(float(item))
        except ValueError:
            raise LibertyError(f"{where}: {item.strip()!r} is not a number") from None
    return np.array(values)


def bracket(axis: np.ndarray, x: float) -> tuple[int, int, float]:
    """Segment of an axis and the fraction along it, beyond 0..1 outside the axis."""
    if len(axis) == 1:
        return 0, 0, 0.0
    low = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
    return low, low + 1, (x - axis[low]) / (axis[low + 1] - axis[low])


@dataclass
class Table:
    transition_ns: np.ndarray
    load_pf:       np.ndarray
    values_ns:     np.ndarray  # rows by transition, columns by load

    def __call__(self, transition_ns: float, load_pf: float) -> float:
        i0, i1, u = bracket(self.transition_ns, transition_ns)
        j0, j1, v = bracket(self.load_pf, load_pf)
        z = self.values_ns
        return float((1 - u) * (1 - v) * z[i0, j0] + u * (1 - v) * z[i1, j0]
                     + (1 - u) * v * z[i0, j1] + u * v * z[i1, j1])


# ---- Liberty files ---------------------------------------------------------

TIME_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAP_PF  = {"ff": 1e-3, "pf": 1.0}

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


LIBERTY_NAME = re.compile(r"sky130_fd_sc_hd__(?P<corner>(?P<process>[a-z]{2})_(?P<minus>n?)(?P<temp>\d+)C_"
                          r"(?P<volts>\d+)v(?P<hundredths>\d{2}))\.lib")


def liberty_folder() -> Path:
    return kit.pdk_root() / kit.pdk_name() / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def liberty_path(lib_corner: str) -> Path:
    return liberty_folder() / f"sky130_fd_sc_hd__{lib_corner}.lib"


def liberty_corners(folder: Path) -> list[tuple[str, str, float, float]]:
    """Liberty corners in a folder: name, process, VDD and temperature."""
    if not Path(folder).is_dir():
        raise LibertyError(f"no Liberty folder {folder}")
    found = []
    for path in sorted(Path(folder).iterdir()):
        match = LIBERTY_NAME.fullmatch(path.name)
        if match is None:
            continue
        temp = float(match["temp"]) * (-1 if match["minus"] else 1)
        vdd = int(match["volts"]) + int(match["hundredths"]) / 100
        found.append((match["corner"], match["process"], vdd, temp))
    return found


def nearest_liberty(process: str, vdd: float, temp: float, folder: Path | None = None) -> str:
    """The Liberty corner of this process closest in VDD, then in temperature, within the limits."""
    folder = liberty_folder() if folder is None else Path(folder)
    mine = [row for row in liberty_corners(folder) if row[1] == process]
    where = f"{process} {vdd:g} V {temp:g} C"
    if not mine:
        raise LibertyError(f"no {process} Liberty file in {folder} for {where}")

    # Supply moves a cell's delay far more than temperature does, so it is matched first
    distance = lambda row: (round(abs(row[2] - vdd), 6), abs(row[3] - temp), row[0])
    name, _, lib_vdd, lib_temp = min(mine, key=distance)
    near = [row for row in mine
            if abs(row[2] - vdd) <= LIBERTY_VDD_V + 1e-9 and abs(row[3] - temp) <= LIBERTY_TEMP_C + 1e-9]
    if not near:
        raise LibertyError(f"no Liberty file within {LIBERTY_VDD_V:g} V and {LIBERTY_TEMP_C:g} C of {where} "
                           f"in {folder}, the nearest is {name} ({lib_vdd:g} V {lib_temp:g} C)")
    return min(near, key=distance)[0]


class Liberty:
    """One Liberty file. The header is parsed at once, each cell block on demand."""

    def __init__(self, path: Path):
        self.path = Path(path)
        if not self.path.is_file():
            raise LibertyError(f"no Liberty file {self.path}")
        self.text = self.path.read_text(encoding="latin-1")

        first = re.search(r"^\s*cell\s*\(", self.text, re.M)
        opening = re.search(r"\blibrary\s*\([^)]*\)\s*\{", self.text)
        if opening is None or first is None or opening.end() > first.start():
            raise LibertyError(f"{self.path.name} has no library group with cells")
        self.header = parse_body(tokens(self.text, opening.end(), first.start()), Group("library", []), closed=False)
        self.time_ns = self.time_unit()
        self.cap_pf = self.cap_unit()
        self.cells: dict[str, Group] = {}

    def time_unit(self) -> float:
        declared = self.header.attributes.get("time_unit")
        if declared is None:
            raise LibertyError(f"{self.path.name} declares no time_unit")
        found = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", declared)
        if not found or found.group(2).lower() not in TIME_NS:
            raise LibertyError(f"{self.path.name}: time_unit {declared!r} cannot be converted to ns")
        return float(found.group(1)) * TIME_NS[found.group(2).lower()]

    def cap_unit(self) -> float:
        declared = self.header.attributes.get("capacitive_load_unit")
        if declared is None:
            raise LibertyError(f"{self.path.name} declares no capacitive_load_unit")
        if len(declared) != 2 or declared[1].strip().lower() not in CAP_PF:
            raise LibertyError(f"{self.path.name}: capacitive_load_unit {declared} cannot be converted to pF")
        try:
            scale = float(declared[0])
        except ValueError:
            raise LibertyError(f"{self.path.name}: capacitive_load_unit {declared} cannot be converted to pF") from None
        return scale * CAP_PF[declared[1].strip().lower()]

    def cell(self, name: str) -> Group:
        if name not in self.cells:
            start = self.cell_start(name)
            self.cells[name] = parse_body(tokens(self.text, start), Group("cell", [name]), closed=True)
        return self.cells[name]

    def cell_start(self, name: str) -> int:
        # A regular expression over the whole file takes a fifth of a second, so
        # the name is found with str.find and only its surroundings are matched.
        before = re.compile(r'\bcell\s*\(\s*"?$')
        after = re.compile(r'"?\s*\)\s*\{')
        at = self.text.find(name)
        while at >= 0:
            head = before.search(self.text, max(0, at - 40), at)
            tail = after.match(self.text, at + len(name))
            if head and tail:
                return tail.end()
            at = self.text.find(name, at + len(name))
        raise LibertyError(f"no cell {name} in {self.path.name}")

    def pin(self, cell: str, pin: str) -> Group:
        group = self.cell(cell).child("pin", pin)
        if group is None:
            raise LibertyError(f"no pin {pin} on {cell} in {self.path.name}")
        return group

    def capacitance(self, cell: str, pin: str) -> float:
        """Pin capacitance in pF."""
        value = self.pin(cell, pin).attributes.get("capacitance")
        if value is None:
            raise LibertyError(f"no capacitance on {cell} pin {pin} in {self.path.name}")
        return float(numbers(value, f"{cell} pin {pin} capacitance")[0]) * self.cap_pf

    def arc(self, cell: str, pin: str, related: str) -> dict[str, Table]:
        """Delay and transition tables of the first timing arc from a related pin."""
        for timing in self.pin(cell, pin).children("timing"):
            if related in timing.attributes.get("related_pin", "").split():
                return {kind: self.table(timing, kind, f"{cell} {related}->{pin} {kind}") for kind in TABLE_KINDS}
        raise LibertyError(f"no timing arc from {related} to {pin} on {cell} in {self.path.name}")

    def table(self, timing: Group, kind: str, where: str) -> Table:
        groups = timing.children(kind)
        if not groups:
            raise LibertyError(f"no {where} table in {self.path.name}")
        group = groups[0]
        template = self.header.child("lu_table_template", group.name)
        indexes = {}
        for index in ("index_1", "index_2"):
            source = group.attributes.get(index)
            if source is None and template is not None:
                source = template.attributes.get(index)
            if not source:
                raise LibertyError(f"no {index} in the {where} table of {self.path.name}")
            axis = numbers(",".join(source), f"{where} {index}")
            if len(axis) > 1 and np.any(np.diff(axis) <= 0):
                raise LibertyError(f"{where} {index} is not increasing")
            indexes[index] = axis

        rows = group.attributes.get("values")
        if not rows:
            raise LibertyError(f"no values in the {where} table of {self.path.name}")
        values = [numbers(row, f"{where} values") for row in rows]
        if any(len(row) != len(indexes["index_2"]) for row in values) or len(values) != len(indexes["index_1"]):
            raise LibertyError(f"{where} values do not match the {len(indexes['index_1'])} x "
                               f"{len(indexes['index_2'])} index")
        values = np.array(values)

        # A template may name the load first. Such a table is transposed so that
        # rows always follow the input transition.
        order = (template.attributes.get("variable_1"), template.attributes.get("variable_2")) if template else None
        transition, load = indexes["index_1"], indexes["index_2"]
        if order == ("total_output_net_capacitance", "input_net_transition"):
            transition, load, values = load, transition, values.T
        elif order is not None and order != ("input_net_transition", "total_output_net_capacitance"):
            raise LibertyError(f"{where} template {group.name} has variables {order}")
        return Table(transition * self.time_ns, load * self.cap_pf, values * self.time_ns)


# ---- Hand model ------------------------------------------------------------

def corner_libs(table: dict | None = None) -> dict[str, str]:
    """Liberty corner of each sizing corner, the fixed CORNERS when no table is given."""
    if table is None:
        return {corner: row[3] for corner, row in CORNERS.items()}
    return {name: nearest_liberty(process, vdd, temp) for name, (process, _, vdd, temp) in table.items()}


def check_thresholds(lib: Liberty) -> None:
    # The unit delay is taken at VDD/2, so the tables must be too
    for side in ("input", "output"):
        for edge in ("rise", "fall"):
            value = lib.header.attributes.get(f"{side}_threshold_pct_{edge}")
            if value is not None and abs(float(value) - 50.0) > 1e-6:
                raise LibertyError(f"{lib.path.name}: {side}_threshold_pct_{edge} is {value}, not 50")


def unit_delay_hand(lib_corner: str, wire_ff: float = TAP_WIRE_FF, stages: int = 1) -> dict:
    """One tap of `stages` buffers in series, the last one carrying the tap loads."""
    if stages < 1:
        raise DelayError(f"a tap needs at least one buffer, not {stages}")
    lib = Liberty(liberty_path(lib_corner))
    check_thresholds(lib)
    tap_pf = sum(lib.capacitance(cell, pin) for cell, pin, _ in TAP_LOADS) + wire_ff * 1e-3
    inner_pf = lib.capacitance(TAP_CELL, "A") + INNER_WIRE_FF * 1e-3
    loads = [inner_pf] * (stages - 1) + [tap_pf]
    arc = lib.arc(TAP_CELL, "X", "A")

    # Settle the transitions along the chain
    rise_tr = fall_tr = START_TRANSITION_NS
    for iteration in range(1, MAX_ITERATIONS + 1):
        rise = fall = 0.0
        next_rise, next_fall = rise_tr, fall_tr
        for load_pf in loads:
            rise += arc["cell_rise"](next_rise, load_pf)
            fall += arc["cell_fall"](next_fall, load_pf)
            next_rise = arc["rise_transition"](next_rise, load_pf)
            next_fall = arc["fall_transition"](next_fall, load_pf)
        change = max(abs(next_rise - rise_tr), abs(next_fall - fall_tr))
        rise_tr, fall_tr = next_rise, next_fall
        if change < SETTLED_NS:
            break
    else:
        raise DelayError(f"tap transitions at {lib_corner} did not settle in {MAX_ITERATIONS} iterations")

    return {
        "lib_corner":         lib_corner,
        "wire_ff":            wire_ff,
        "stages":             stages,
        "load_ff":            tap_pf * 1e3,
        "rise_ns":            rise,
        "fall_ns":            fall,
        "rise_transition_ns": rise_tr,
        "fall_transition_ns": fall_tr,
        "unit_ns":            (rise + fall) / 2,
        "iterations":         iteration,
    }


# ---- ngspice ---------------------------------------------------------------

def cell_spice() -> Path:
    return kit.pdk_root() / kit.pdk_name() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def subckt_ports(path: Path, cell: str) -> list[str]:
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if found is None:
        raise DelayError(f"no subcircuit {cell} in {path}")
    return [word for word in found.group(1).replace("\n+", " ").split() if "=" not in word]


def instance(name: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    if sorted(ports) != sorted(nets):
        raise DelayError(f"{cell} has ports {ports}, the testbench connects {sorted(nets)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def chain_deck(corner: str, wire_ff: float, taps: int, stages: int = 1) -> str:
    process, vdd, temp, _ = CORNERS[corner]
    return chain_deck_at(process, vdd, temp, wire_ff, taps, stages, corner)


def chain_deck_at(process: str, vdd: float, temp: float, wire_ff: float, taps: int, stages: int = 1,
                  name: str = "") -> str:
    """The tap chain at any model section, supply and temperature."""
    corner = name or f"{process} {vdd:g} V {temp:g} C"
    spice = cell_spice()
    ports = {cell: subckt_ports(spice, cell) for cell, _, _ in TAP_LOADS}
    supply = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    half = vdd / 2
    width_ns = 2.0 + 0.5 * taps * stages

    lines = [
        f"* Delay-line tap chain, {taps} taps at {corner}, {wire_ff:g} fF wire",
        f".lib {kit.model_lib()} {process}",
        f".include {spice}",
        f".temp {temp:g}",
        "",
        f"vdd vdd 0 {vdd:g}",
        f"vin in 0 pulse(0 {vdd:g} 1n 50p 50p {width_ns:g}n {4 * width_ns:g}n)",
        instance("xd1", TAP_CELL, ports[TAP_CELL], {"A": "in", "X": "d1", **supply}),
        instance("xd2", TAP_CELL, ports[TAP_CELL], {"A": "d1", "X": "t0", **supply}),
    ]

    # Taps and their loads
    for k in range(1, taps + 1):
        inner = f"t{k - 1}"
        for stage in range(1, stages):
            lines += [instance(f"xt{k}s{stage}", TAP_CELL, ports[TAP_CELL], {"A": inner, "X": f"t{k}s{stage}", **supply}),
                      f"cw{k}s{stage} t{k}s{stage} 0 {INNER_WIRE_FF:g}f"]
            inner = f"t{k}s{stage}"
        lines += [instance(f"xt{k}", TAP_CELL, ports[TAP_CELL], {"A": inner, "X": f"t{k}", **supply}),
                  f"cw{k} t{k} 0 {wire_ff:g}f"]
        # the next tap is the chain itself; the other loads hang on t{k}
        for n, (cell, pin, others) in enumerate(TAP_LOADS[1:], start=1):
            tied = {p: (f"nc{k}_{n}" if v == "nc" else v) for p, v in others.items()}
            lines.append(instance(f"xl{k}_{n}", cell, ports[cell], {pin: f"t{k}", **tied, **supply}))

    # The measures interpolate between time points. A tight reltol with trtol=1
    # keeps them within 0.03 ps of a run limited to 1 ps steps, in a third of the time.
    lines += ["", ".option reltol=1e-5 trtol=1", f".tran 1p {1.0 + 2 * width_ns:g}n 0 100p"]

    # Delays of the middle taps only, as the first two see the driver edge and the last has no next tap
    for k in middle_taps(taps):
        lines += [
            f".meas tran rise{k} trig v(t{k - 1}) val={half:g} rise=1 targ v(t{k}) val={half:g} rise=1",
            f".meas tran fall{k} trig v(t{k - 1}) val={half:g} fall=1 targ v(t{k}) val={half:g} fall=1",
        ]
    lines += [".end", ""]
    return "\n".join(lines)


def middle_taps(taps: int) -> range:
    return range(3, taps)


def run_deck(deck: Path) -> str:
    """Run a deck in batch on one thread and return its output, also kept as a log."""
    try:
        return ngspice.run(deck.read_text(), deck.parent, deck.stem)
    except ngspice.SimulationError as error:
        raise DelayError(str(error)) from None


def read_measures(log: str, names: list[str]) -> dict[str, float]:
    """Measured values in seconds. A failed, missing or unreadable measure raises."""
    failed = re.findall(r"^\s*Error:\s*measure\s+(\S+)", log, re.M)
    failed += re.findall(r"^\s*\.meas\w*\s+\w+\s+(\S+)\s.*\bfailed!", log, re.M | re.I)
    if failed:
        raise DelayError(f"measure {failed[0]} failed")
    errors = re.findall(r"^.*\berror\b.*$", log, re.M | re.I)
    if errors:
        raise DelayError(f"ngspice reported {errors[0].strip()!r}")

    values = {}
    for name in names:
        found = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        if found is None:
            raise DelayError(f"measure {name} was not printed")
        try:
            values[name] = float(found.group(1))
        except ValueError:
            raise DelayError(f"measure {name} printed {found.group(1)!r}") from None
    return values


def unit_delay_ngspice(corner: str = "tt", wire_ff: float = TAP_WIRE_FF, taps: int = 10,
                       folder: Path = Path("build/delay"), stages: int = 1) -> dict:
    if corner not in CORNERS:
        raise DelayError(f"unknown corner {corner}, expected one of {', '.join(CORNERS)}")
    process, vdd, temp, _ = CORNERS[corner]
    return unit_delay_at(process, vdd, temp, wire_ff, taps, folder, stages, corner)


def unit_delay_at(process: str, vdd: float, temp: float, wire_ff: float = TAP_WIRE_FF, taps: int = 10,
                  folder: Path = Path("build/delay"), stages: int = 1, corner: str = "") -> dict:
    """Tap delay of a chain of kit cells in ngspice at any model section, supply and temperature."""
    corner = corner or f"{process}_{vdd:g}V_{temp:g}C"
    if taps < 4:
        raise DelayError(f"{taps} taps leave no middle tap to measure")
    if shutil.which("ngspice") is None:
        raise DelayError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"tap_chain_{corner}.sp"
    deck.write_text(chain_deck_at(process, vdd, temp, wire_ff, taps, stages, corner))
    log = run_deck(deck)

    delays = {}
    for edge in ("rise", "fall"):
        names = [f"{edge}{k}" for k in middle_taps(taps)]
        try:
            measured = read_measures(log, names)
        except DelayError as error:
            raise DelayError(f"{error} in {deck}: see {deck.with_suffix('.log')}") from None
        for name, seconds in measured.items():
            if not seconds > 0:
                raise DelayError(f"measure {name} gave {seconds:g} s in {deck}")
        delays[edge] = [measured[name] * 1e9 for name in names]

    rise = float(np.mean(delays["rise"]))
    fall = float(np.mean(delays["fall"]))
    return {
        "corner":   corner,
        "wire_ff":  wire_ff,
        "taps":     taps,
        "rise_ns":  rise,
        "fall_ns":  fall,
        "unit_ns":  (rise + fall) / 2,
        "rise_all": delays["rise"],
        "fall_all": delays["fall"],
        "deck":     str(deck),
    }
