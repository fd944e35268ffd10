"""The CSM file (<cell>.csm.json) and its ngspice playback subcircuit (<cell>.csm.sp); architecture §3, §5.

One subcircuit an output edge, self-contained (no .include, no side file), ports in the cell's order:

| element            | between           | what                                                        |
|--------------------|-------------------|-------------------------------------------------------------|
| E/R/T/R `dly`      | CLK -> dly_o      | CLK delayed by tau (omitted when tau = 0: F1 reads CLK)      |
| B `f1_*`           | VGND -> x         | Ix = F1(V(CLK, t - tau), V(x)) into x, closed form of the fit |
| B `f2_*`           | VGND -> out       | Iout = F2(V(x), V(out)) into out                            |
| C `cin`, `cx`, `cout` | CLK, x, out to VGND | grounded capacitances                                   |
| C `cm1`, `cm2`     | CLK-x, x-out      | Miller capacitances                                         |
| R `side_<port>`    | port -> VGND      | every other port (D, VNB, VPB, VPWR): R_SIDE_OHM, no model current |
| R `gmin_x`, `gmin_out` | x, out -> VGND | GMIN_S                                                     |

Every node voltage and source is referred to the VGND port, never to node 0. A subcircuit is named
<cell>__csm_<edge>; <cell>.csm.sp holds one a modelled edge (playback_text).

Cost, measured once here (tests/cases/csmfit_tables.py, latch F1 on 25 mV = 2160 terms, square-law
F2 on 50 mV = 1104 terms; 242 B-sources, 174 kB): `tran 1p 1.5n` takes 12.5 s CPU, 3159 iterations.

Delay: a matched lossless line. An E source senses V(CLK, VGND) with gain 2 (no load on CLK) and drives
the line through Z0; the far end is closed in Z0 to VGND, so neither end reflects and the far end is
V(CLK, VGND) delayed by TD = tau, exactly, at any frequency. The E/R/T/R loop closes on VGND inside
the subcircuit, so no current of it leaves through the VGND port.

Side ports are tied through R_SIDE_OHM (1 TOhm) rather than left open: an outer net that meets only
such a port would otherwise have no element and no DC path. At 1.95 V each draws 1.95 pA from its net.

gmin on x and out: the closed form is a chain of auxiliary nodes ending in products (a B-spline of
vout times a column sum in vin); at ngspice's first Newton iteration every auxiliary node is 0, so
each product has zero derivatives and the rows of x and out are empty ("singular matrix: check node
x", then gmin stepping). 1e-12 S, ngspice's default gmin, gives each row its diagonal: 1.8 pA at 1.8 V.

The fits of F1 and F2 are escarp.csm.fit.Fit; their closed form is escarp.csm.fit.closed_form, and
escarp.csm.invariants reads the same text back.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from ..inputs import refuse_unknown
from .fit import Fit, FitError, closed_form, fit_from_dict, num
from ..folder import write_atomic

CSM_KIND = "escarp.csm"
CSM_VERSION = 1
EDGES = ("rise", "fall")
CAPS = ("cin", "cm1", "cx", "cm2", "cout")
R_SIDE_OHM = 1e12
Z0_OHM = 1e3                 # the delay line's impedance; any value gives the same voltage
GMIN_S = 1e-12               # x and out to VGND: ngspice's own default gmin (module docstring)
LINE_CHARS = 100             # continuation lines of a long B-source are cut near this width
X_NODE = "x"

# Keys of the CSM file, in the order to_dict writes them
TOP_KEYS = ("kind", "version", "cell", "ports", "clock", "output", "ground", "vdd", "edges", "provenance")
EDGE_KEYS = ("tau_s", "caps_f", "f1", "f2")
FIT_KEYS = ("kind", "version", "basis", "vin", "vout", "sign", "monotone_vout", "coef", "zeros", "terms",
            "restore_s", "band", "report")
AXIS_KEYS = ("lo", "hi", "intervals", "shoulder_v", "points")


class CsmError(ValueError):
    """A CSM file that cannot be read, or a model that cannot be written."""


@dataclass(frozen=True)
class EdgeModel:
    tau_s: float                       # transport delay of CLK into F1 (s)
    caps_f: dict                       # cin, cm1, cx, cm2, cout (F)
    f1: Fit                            # Ix(VCLK, Vx) into x
    f2: Fit                            # Iout(Vx, Vout) into out


@dataclass(frozen=True)
class CsmModel:
    cell: str
    ports: tuple                       # the cell's port order
    clock: str
    output: str
    ground: str
    vdd: float
    edges: dict                        # {"rise"|"fall": EdgeModel}
    provenance: dict = field(default_factory=dict)

    def __post_init__(self):
        _check_model(self)

    def to_dict(self) -> dict:
        return {
            "kind": CSM_KIND,
            "version": CSM_VERSION,
            "cell": self.cell,
            "ports": list(self.ports),
            "clock": self.clock,
            "output": self.output,
            "ground": self.ground,
            "vdd": self.vdd,
            "edges": {e: {"tau_s": m.tau_s, "caps_f": {k: m.caps_f[k] for k in CAPS},
                          "f1": m.f1.to_dict(), "f2": m.f2.to_dict()} for e, m in self.edges.items()},
            "provenance": self.provenance,
        }


def _finite(x) -> bool:
    return not isinstance(x, bool) and isinstance(x, (int, float)) and math.isfinite(x)


def _check_model(m: CsmModel) -> None:
    if not isinstance(m.cell, str) or not m.cell:
        raise CsmError("cell: a name")
    ports = list(m.ports)
    if not ports or not all(isinstance(p, str) and p and p.isidentifier() for p in ports):
        raise CsmError(f"ports {ports!r}: names")
    if len({p.lower() for p in ports}) != len(ports):
        raise CsmError(f"ports {ports!r}: a name twice")
    for role in ("clock", "output", "ground"):
        if getattr(m, role) not in ports:
            raise CsmError(f"{role} {getattr(m, role)!r} is not a port of {ports}")
    if len({m.clock, m.output, m.ground}) != 3:
        raise CsmError("clock, output and ground must be three ports")
    if X_NODE in {p.lower() for p in ports}:
        raise CsmError(f"a port named {X_NODE!r} would meet the internal node")
    if not _finite(m.vdd) or m.vdd <= 0:
        raise CsmError(f"vdd {m.vdd!r}: a positive number (V)")
    if not isinstance(m.edges, dict) or not m.edges or not set(m.edges) <= set(EDGES):
        raise CsmError(f"edges {sorted(m.edges) if isinstance(m.edges, dict) else m.edges!r}: rise and/or fall")
    for e, em in m.edges.items():
        if not isinstance(em, EdgeModel):
            raise CsmError(f"edge {e}: an EdgeModel")
        if not _finite(em.tau_s) or em.tau_s < 0:
            raise CsmError(f"edge {e}: tau_s {em.tau_s!r} must be >= 0 (s)")
        if not isinstance(em.caps_f, dict) or set(em.caps_f) != set(CAPS):
            raise CsmError(f"edge {e}: caps_f must hold exactly {CAPS}")
        for k, c in em.caps_f.items():
            if not _finite(c) or c < 0:
                raise CsmError(f"edge {e}: {k} {c!r} must be >= 0 (F)")
        if not isinstance(em.f1, Fit) or not isinstance(em.f2, Fit):
            raise CsmError(f"edge {e}: f1 and f2 must be fits")
    if not isinstance(m.provenance, dict):
        raise CsmError("provenance: a dict")


def _no_constant(name: str):
    raise ValueError(f"{name} is not a number JSON may hold")


def _refuse_unknown_fit(where: str, raw) -> None:
    # fit_from_dict refuses these keys too, but its message does not list the accepted ones
    if isinstance(raw, dict):
        refuse_unknown(where, raw, FIT_KEYS, CsmError)
        for axis in ("vin", "vout"):
            if isinstance(raw.get(axis), dict):
                refuse_unknown(f"{where} {axis}", raw[axis], AXIS_KEYS, CsmError)


def model_from_dict(d) -> CsmModel:
    if not isinstance(d, dict):
        raise CsmError(f"a JSON object, not {type(d).__name__}")
    refuse_unknown("", d, TOP_KEYS, CsmError)
    missing = sorted(set(TOP_KEYS) - set(d))
    if missing:
        raise CsmError(f"keys missing {missing}")
    if d["kind"] != CSM_KIND or d["version"] != CSM_VERSION:
        raise CsmError(f"kind/version {d['kind']!r}/{d['version']!r}, not {CSM_KIND!r}/{CSM_VERSION}")
    if not isinstance(d["ports"], list):
        raise CsmError("ports: a list")
    if not isinstance(d["edges"], dict):
        raise CsmError("edges: an object")
    refuse_unknown("edges", d["edges"], EDGES, CsmError)
    edges = {}
    for e, raw in d["edges"].items():
        if isinstance(raw, dict):
            refuse_unknown(f"edge {e!r}", raw, EDGE_KEYS, CsmError)
        if not isinstance(raw, dict) or set(raw) != set(EDGE_KEYS):
            raise CsmError(f"edge {e!r}: tau_s, caps_f, f1, f2")
        if isinstance(raw["caps_f"], dict):
            refuse_unknown(f"edge {e!r} caps_f", raw["caps_f"], CAPS, CsmError)
        for tag in ("f1", "f2"):
            _refuse_unknown_fit(f"edge {e!r} {tag}", raw[tag])
        try:
            f1, f2 = fit_from_dict(raw["f1"]), fit_from_dict(raw["f2"])
        except FitError as exc:
            raise CsmError(f"edge {e!r}: {exc}") from exc
        edges[e] = EdgeModel(raw["tau_s"], dict(raw["caps_f"]) if isinstance(raw["caps_f"], dict) else raw["caps_f"],
                             f1, f2)
    return CsmModel(d["cell"], tuple(d["ports"]), d["clock"], d["output"], d["ground"], d["vdd"], edges,
                    d["provenance"])


def load_model(path) -> CsmModel:
    """Read <cell>.csm.json; a missing, unreadable or garbled file raises CsmError naming it."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CsmError(f"{path}: CSM file missing") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise CsmError(f"{path}: CSM file unreadable: {exc}") from exc
    try:
        raw = json.loads(text, parse_constant=_no_constant)
    except ValueError as exc:
        raise CsmError(f"{path}: not JSON: {exc}") from exc
    try:
        return model_from_dict(raw)
    except (CsmError, FitError, TypeError) as exc:
        raise CsmError(f"{path}: {exc}") from exc


def save_model(model: CsmModel, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps(model.to_dict(), indent=1, allow_nan=False) + "\n")
    return path


# ---------------------------------------------------------------------------------------------
# The subcircuit.

def _wrap(line: str, width: int = LINE_CHARS) -> list[str]:
    """Cut a long element line at spaces into SPICE continuation lines (ngspice joins them with a space)."""
    out, cur = [], ""
    for word in line.split(" "):
        if cur and len(cur) + 1 + len(word) > width:
            out.append(cur)
            cur = "+ " + word
        else:
            cur = f"{cur} {word}" if cur else word
    out.append(cur)
    return out


def subckt_name(model: CsmModel, edge: str) -> str:
    return f"{model.cell}__csm_{edge}"


def subcircuit(model: CsmModel, edge: str, name: str | None = None, expose_x: bool = False) -> str:
    """The playback subcircuit of one output edge. expose_x adds x as a last port (the forced Miller
    case of architecture §5 needs it); the cell's own ports keep their order."""
    if edge not in model.edges:
        raise CsmError(f"{model.cell}: no {edge} edge in the model (has {sorted(model.edges)})")
    em = model.edges[edge]
    name = name or subckt_name(model, edge)
    gnd, clk, out = model.ground, model.clock, model.output
    ports = list(model.ports) + ([X_NODE] if expose_x else [])
    side = [p for p in model.ports if p not in (gnd, clk, out)]
    f1r, f2r = em.f1.report, em.f2.report
    lines = [
        f"* escarp CSM playback: {model.cell} {clk}->{out} {edge}; written by escarp.csm.playback",
        f"* vdd {model.vdd:g} V, tau {em.tau_s:.6g} s; "
        + ", ".join(f"{k} {em.caps_f[k]:.6g} F" for k in CAPS),
        f"* F1: {em.f1.terms} terms, residual {f1r.get('max_abs_residual_a', float('nan')):.3g} A "
        f"({100 * f1r.get('residual_share', float('nan')):.3g}%); "
        f"F2: {em.f2.terms} terms, residual {f2r.get('max_abs_residual_a', float('nan')):.3g} A "
        f"({100 * f2r.get('residual_share', float('nan')):.3g}%)",
        f"* side ports tied to {gnd} through {R_SIDE_OHM:g} ohm: {' '.join(side) or 'none'}",
        f".subckt {name} {' '.join(ports)}",
    ]
    for p in side:
        lines.append(f"Rside_{p} {p} {gnd} {num(R_SIDE_OHM)}")
    if em.tau_s > 0:
        lines += [
            f"* {clk} delayed by tau: gain-2 sense into a lossless line matched at both ends",
            f"Edly dly_s {gnd} {clk} {gnd} 2",
            f"Rdly_s dly_s dly_i {num(Z0_OHM)}",
            f"Tdly dly_i {gnd} dly_o {gnd} Z0={num(Z0_OHM)} TD={num(em.tau_s)}",
            f"Rdly_l dly_o {gnd} {num(Z0_OHM)}",
        ]
        f1_in = "dly_o"
    else:
        f1_in = clk
    lines += [f"Rgmin_x {X_NODE} {gnd} {num(1 / GMIN_S)}", f"Rgmin_out {out} {gnd} {num(1 / GMIN_S)}"]
    for cname, a, b in (("cin", clk, gnd), ("cm1", clk, X_NODE), ("cx", X_NODE, gnd),
                        ("cm2", X_NODE, out), ("cout", out, gnd)):
        if em.caps_f[cname] > 0:
            lines.append(f"C{cname} {a} {b} {num(em.caps_f[cname])}")
    for tag, fit, vin, vout, target in (("f1", em.f1, f1_in, X_NODE, X_NODE), ("f2", em.f2, X_NODE, out, out)):
        lines.append(f"* {tag}: current into {target} from {vin} and {vout}, referred to {gnd}")
        for s in closed_form(fit, vin, vout, gnd, target, f"{tag}_"):
            lines += _wrap(f"B{s.name} {s.plus} {s.minus} {s.kind}={s.expr}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def playback_text(model: CsmModel) -> str:
    """<cell>.csm.sp: the subcircuit of every edge of the model, one after the other."""
    head = (f"* {model.cell}.csm.sp: CSM playback of {model.clock}->{model.output}, "
            f"edges {' '.join(sorted(model.edges))}; written by escarp.csm.playback\n")
    return head + "".join(subcircuit(model, e) for e in EDGES if e in model.edges)


def write_playback(model: CsmModel, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, playback_text(model))
    return path
