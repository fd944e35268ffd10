"""cells/<cell>.toml: pins, groups, arcs with their side states, the CSM node x, the netlist source."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path


# Constraint criteria (architecture §7, DR8).
CRITERIA = ("push-out", "glitch", "pulse", "swing")


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    related_edge: str          # rise or fall of the related pin
    state: dict[str, int]      # pins held at a level before the edge (sets the output edge)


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
    groups: dict = field(default_factory=dict)   # ff / latch / statetable / clock gate attributes
    constraint_setup: dict = field(default_factory=dict)   # [constraints]: output, load_ff, slews
    constraints: list[dict] = field(default_factory=list)  # [[constraint]]: pin, related_pin, timing_type, rise, fall
    pulse_widths: list[dict] = field(default_factory=list)  # [[min_pulse_width]]: pin, data_pin, high, low
    csm_tau: bool = True         # the CSM folds stages between CLK and x into a transport delay
    path: Path | None = None

    @property
    def short(self) -> str:
        return self.name.split("__", 1)[-1]

    def pin(self, name: str) -> dict:
        for p in self.pins:
            if p["name"] == name:
                return p
        raise CellError(f"{self.name}: no pin {name}")


def _edge(cell: str, raw: dict, which: str) -> Edge:
    try:
        e = raw[which]
        edge = Edge(related_edge=e["related_edge"], state={k: int(v) for k, v in e["state"].items()})
    except (KeyError, TypeError, ValueError) as exc:
        raise CellError(f"{cell}: arc {raw.get('related_pin')}->{raw.get('pin')} needs [{which}] "
                        f"with related_edge and state ({exc})") from exc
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
        name = raw["name"]
        if path.stem != name:
            raise CellError(f"{path}: name {name!r} differs from the file name")
        if raw["netlist"] not in ("plain", "extracted"):
            raise CellError(f"{path}: netlist must be plain or extracted")
        pins = list(raw["pin"])
        pin_names = {p["name"] for p in pins}
        arcs = []
        for a in raw["arc"]:
            arc = Arc(related_pin=a["related_pin"], pin=a["pin"], timing_type=a["timing_type"],
                      timing_sense=a["timing_sense"], when=a.get("when", ""),
                      rise=_edge(name, a, "rise"), fall=_edge(name, a, "fall"))
            for p in (arc.related_pin, arc.pin, *arc.rise.state, *arc.fall.state):
                if p not in pin_names:
                    raise CellError(f"{path}: arc names pin {p}, which the cell lacks")
            arcs.append(arc)
        groups = {k: raw[k] for k in ("ff", "latch", "statetable") if k in raw}
        if "clock_gating_integrated_cell" in raw:
            groups["clock_gating_integrated_cell"] = raw["clock_gating_integrated_cell"]
        grid = dict(raw["grid"])
        for k in ("slew_min_ps", "slews", "load_min_ff", "load_max_ff", "loads"):
            if not float(grid[k]) > 0:
                raise CellError(f"{path}: grid.{k} must be positive")
        cons = [dict(c) for c in raw.get("constraint", [])]
        for c in cons:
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
        mpws = [dict(m) for m in raw.get("min_pulse_width", [])]
        for m in mpws:
            for p in (m["pin"], m["data_pin"]):
                if p not in pin_names:
                    raise CellError(f"{path}: min_pulse_width names pin {p}, which the cell lacks")
            for pulse in ("high", "low"):
                for data, crit in m[pulse].items():
                    if data not in ("0", "1") or crit not in CRITERIA:
                        raise CellError(f"{path}: min_pulse_width {pulse}: {data!r} = {crit!r} is not "
                                        f"a data level 0/1 with a criterion of {CRITERIA}")
            float(m["guess_ps"])
        csetup = dict(raw.get("constraints", {}))
        if cons and not {"output", "load_ff", "slews"} <= csetup.keys():
            raise CellError(f"{path}: [constraints] needs output, load_ff and slews")
        return Cell(name=name, kit=raw["kit"], netlist=raw["netlist"], x=raw["x"],
                    csm_clock=raw["csm_clock"], grid=grid, pins=pins, pg_pins=list(raw["pg_pin"]),
                    arcs=arcs, groups=groups, constraint_setup=csetup, constraints=cons,
                    pulse_widths=mpws, csm_tau=bool(raw.get("csm_tau", True)), path=path)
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
