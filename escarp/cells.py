"""Cell files"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .inputs import refuse_unknown

CRITERIA = ("push-out", "glitch", "pulse", "swing")
CSM_KINDS = ("none", "tables", "model")

# Accept these keys by table
TOP_KEYS = ("name", "kit", "netlist", "x", "csm", "csm_clock", "csm_tau", "csm_held", "csm_stages",
            "clock_gating_integrated_cell",
            "grid", "ff", "latch", "statetable", "pin", "pg_pin", "arc", "constraints", "constraint", "min_pulse_width")
GRID_KEYS = ("slew_min_ps", "slews", "load_min_ff", "load_max_ff", "loads")
GROUP_KEYS = {
    "ff": ("names", "clocked_on", "next_state", "clear", "preset"),
    "latch": ("names", "enable", "data_in"),
    "statetable": ("inputs", "internal", "table"),
}
PIN_KEYS = ("name", "direction", "function", "state_function", "internal_node", "clock", "clock_gate_clock_pin",
            "clock_gate_enable_pin", "clock_gate_out_pin", "side_state")
PG_PIN_KEYS = ("name", "pg_type")
ARC_KEYS = ("related_pin", "pin", "timing_type", "timing_sense", "when", "rise", "fall")
EDGE_KEYS = ("related_edge", "state")
CONSTRAINTS_KEYS = ("output", "load_ff", "slews")
CONSTRAINT_KEYS = ("pin", "related_pin", "timing_type", "guess_ps", "rise", "fall")
PULSE_WIDTH_KEYS = ("pin", "data_pin", "guess_ps", "high", "low")


DIRECTIONS = ("input", "output", "internal")


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    related_edge: str          # rise or fall
    state: dict[str, int]      # levels held before the edge


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    when: str
    rise: Edge                 # output rise
    fall: Edge                 # output fall

    @property
    def label(self) -> str:
        return f"{self.related_pin}->{self.pin}"


@dataclass(frozen=True)
class Cell:
    name: str
    kit: str
    netlist: str               # plain | extracted
    x: str
    csm_clock: str
    grid: dict
    pins: list[dict]
    pg_pins: list[dict]
    arcs: list[Arc]
    groups: dict = field(default_factory=dict)              # ff, latch, statetable, clock gate
    constraint_setup: dict = field(default_factory=dict)    # [constraints]
    constraints: list[dict] = field(default_factory=list)   # [[constraint]]
    pulse_widths: list[dict] = field(default_factory=list)  # [[min_pulse_width]]
    csm_tau: bool = True         # fold CLK-to-x stages into tau
    csm_held: str | None = None  # net held during the F1 sweeps
    csm: str = "none"            # none, tables or model
    csm_stages: tuple = ()       # clock buffer outputs, in signal order
    path: Path | None = None

    @property
    def short(self) -> str:
        return self.name.split("__", 1)[-1]

    def pin(self, name: str) -> dict:
        for p in self.pins:
            if p["name"] == name:
                return p
        raise CellError(f"{self.name}: no pin {name}")


def _tables(where: str, raw: object, accepted: tuple[str, ...]) -> list[dict]:
    if not isinstance(raw, list):
        raise CellError(f"{where}: {raw!r} is not an array of tables")
    for number, entry in enumerate(raw, start=1):
        refuse_unknown(f"{where} {number}", entry, accepted, CellError)
    return list(raw)


def _edge(cell: str, raw: dict, which: str, where: str) -> Edge:
    try:
        e = raw[which]
        edge = Edge(related_edge=e["related_edge"], state={k: int(v) for k, v in e["state"].items()})
    except (KeyError, TypeError, ValueError) as exc:
        raise CellError(f"{cell}: arc {raw.get('related_pin')}->{raw.get('pin')} needs [{which}] "
                        f"with related_edge and state ({exc})") from exc
    refuse_unknown(f"{where} [arc.{which}]", e, EDGE_KEYS, CellError)
    if edge.related_edge not in ("rise", "fall"):
        raise CellError(f"{cell}: related_edge must be rise or fall, not {edge.related_edge!r}")
    if any(v not in (0, 1) for v in edge.state.values()):
        raise CellError(f"{cell}: a state level must be 0 or 1")
    return edge


def load(path: Path) -> Cell:
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no cell file {path}")
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise CellError(f"{path}: {exc}") from exc
    try:
        refuse_unknown(str(path), raw, TOP_KEYS, CellError)
        name = raw["name"]
        if path.stem != name:
            raise CellError(f"{path}: name {name!r} differs from the file name")
        if raw["netlist"] not in ("plain", "extracted"):
            raise CellError(f"{path}: netlist must be plain or extracted")

        # Check the pins
        pins = _tables(f"{path} [[pin]]", raw["pin"], PIN_KEYS)
        for number, p in enumerate(pins, start=1):
            for key in ("name", "direction"):
                if key not in p:
                    raise CellError(f"{path}: [[pin]] number {number} has no {key}")
            if p["direction"] not in DIRECTIONS:
                raise CellError(f"{path}: pin {p['name']}: direction {p['direction']!r} is not one of {DIRECTIONS}")
        pin_names = {p["name"] for p in pins}

        # Check the side states
        inputs = [p["name"] for p in pins if p.get("direction") == "input"]
        for number, p in enumerate(pins, start=1):
            if "side_state" in p:
                refuse_unknown(f"{path} [[pin]] {number} side_state", p["side_state"],
                               [q for q in inputs if q != p["name"]], CellError)

        # Read the arcs
        arcs = []
        for number, a in enumerate(_tables(f"{path} [[arc]]", raw["arc"], ARC_KEYS), start=1):
            where = f"{path} [[arc]] {number}"
            arc = Arc(related_pin=a["related_pin"], pin=a["pin"], timing_type=a["timing_type"],
                      timing_sense=a["timing_sense"], when=a.get("when", ""),
                      rise=_edge(name, a, "rise", where), fall=_edge(name, a, "fall", where))
            for p in (arc.related_pin, arc.pin, *arc.rise.state, *arc.fall.state):
                if p not in pin_names:
                    raise CellError(f"{path}: arc names pin {p}, which the cell lacks")
            arcs.append(arc)

        # Read the logic groups
        groups = {k: raw[k] for k in ("ff", "latch", "statetable") if k in raw}
        for k, group in groups.items():
            refuse_unknown(f"{path} [{k}]", group, GROUP_KEYS[k], CellError)
        if "clock_gating_integrated_cell" in raw:
            if not isinstance(raw["clock_gating_integrated_cell"], str):
                raise CellError(f"{path}: clock_gating_integrated_cell must be a string (latch_posedge)")
            groups["clock_gating_integrated_cell"] = raw["clock_gating_integrated_cell"]


        # Check the grid
        refuse_unknown(f"{path} [grid]", raw["grid"], GRID_KEYS, CellError)
        grid = dict(raw["grid"])
        for k in ("slew_min_ps", "slews", "load_min_ff", "load_max_ff", "loads"):
            if not float(grid[k]) > 0:
                raise CellError(f"{path}: grid.{k} must be positive")

        # Check constraints and pulse widths
        constraints = [dict(c) for c in _tables(f"{path} [[constraint]]", raw.get("constraint", []),
                                                CONSTRAINT_KEYS)]
        for c in constraints:
            if c["timing_type"] not in ("setup_rising", "hold_rising"):
                raise CellError(f"{path}: constraint timing_type {c['timing_type']!r} is not setup_rising or hold_rising")
            for edge in ("rise", "fall"):
                if c[edge] not in CRITERIA:
                    raise CellError(f"{path}: constraint {c['pin']} {c['timing_type']} {edge}: criterion "
                                    f"{c[edge]!r} is not one of {CRITERIA}")
            for p in (c["pin"], c["related_pin"]):
                if p not in pin_names:
                    raise CellError(f"{path}: constraint names pin {p}, which the cell lacks")
            float(c["guess_ps"])
        pulse_widths = [dict(m) for m in _tables(f"{path} [[min_pulse_width]]",
                                                 raw.get("min_pulse_width", []), PULSE_WIDTH_KEYS)]
        for m in pulse_widths:
            for p in (m["pin"], m["data_pin"]):
                if p not in pin_names:
                    raise CellError(f"{path}: min_pulse_width names pin {p}, which the cell lacks")
            for pulse in ("high", "low"):
                for data, criterion in m[pulse].items():
                    if data not in ("0", "1") or criterion not in CRITERIA:
                        raise CellError(f"{path}: min_pulse_width {pulse}: {data!r} = {criterion!r} is not "
                                        f"a data level 0/1 with a criterion of {CRITERIA}")
            float(m["guess_ps"])
        refuse_unknown(f"{path} [constraints]", raw.get("constraints", {}), CONSTRAINTS_KEYS, CellError)
        constraint_setup = dict(raw.get("constraints", {}))
        if constraints and not {"output", "load_ff", "slews"} <= constraint_setup.keys():
            raise CellError(f"{path}: [constraints] needs output, load_ff and slews")

        # Check the CSM keys
        csm = raw.get("csm", "none")
        if csm not in CSM_KINDS:
            raise CellError(f"{path}: csm = {csm!r} is not one of {CSM_KINDS}")
        held = raw.get("csm_held")
        if held is not None and not (isinstance(held, str) and held):
            raise CellError(f"{path}: csm_held must be a net name, not {held!r}")
        stages = raw.get("csm_stages", [])
        if not isinstance(stages, list) or not all(isinstance(n, str) and n for n in stages) \
                or len(set(stages)) != len(stages) or {raw["x"], held} & set(stages):
            raise CellError(f"{path}: csm_stages must list distinct net names other than x and csm_held, "
                            f"not {stages!r}")
        return Cell(name=name, kit=raw["kit"], netlist=raw["netlist"], x=raw["x"],
                    csm_clock=raw["csm_clock"], grid=grid, pins=pins,
                    pg_pins=_tables(f"{path} [[pg_pin]]", raw["pg_pin"], PG_PIN_KEYS),
                    arcs=arcs, groups=groups, constraint_setup=constraint_setup, constraints=constraints,
                    pulse_widths=pulse_widths, csm_tau=bool(raw.get("csm_tau", True)), csm_held=held, csm=csm,
                    csm_stages=tuple(stages), path=path)
    except KeyError as exc:
        raise CellError(f"{path}: missing {exc}") from exc


def load_all(root: Path, names: list[str] | None = None) -> list[Cell]:
    files = sorted(Path(root).glob("*.toml"))
    cells = [load(f) for f in files]
    if names:
        by = {c.name: c for c in cells} | {c.short: c for c in cells}
        missing = [n for n in names if n not in by]
        if missing:
            raise CellError(f"no cell file for {', '.join(missing)} in {root}")
        return [by[n] for n in names]
    return cells
