"""CSM file and playback subcircuit"""
from __future__ import annotations

import json
import math

import numpy as np
from dataclasses import dataclass, field
from pathlib import Path

from ..inputs import refuse_unknown
from .dc import Surface
from .fit import Fit, FitError, closed_form, fit_from_dict, num
from ..folder import write_atomic

CSM_KIND = "escarp.csm"
CSM_VERSION = 1
EDGES = ("rise", "fall")
CAPS = ("cin", "cm1", "cx", "cm2", "cout")
X_NODE = "x"
LINE_CHARS = 100             # a long B-source is cut into continuation lines near this width
Z0_OHM = 1e3                 # any impedance of the matched delay line gives the same voltage
CSENSE_F = 1e-15             # dV/dt sense capacitors; the matrix tables are written in fF to match

# Tie side ports to ground, so that a net meeting only such a port has a DC path.
R_SIDE_OHM = 1e12

# Give x and out gmin, whose rows are empty at the first Newton step (all auxiliary nodes at 0).
GMIN_S = 1e-12

# Use every other grid point, which gave dlclkp_2 the same worst share at half the CPU.
CM_THIN = 2

# Name the file's keys
TOP_KEYS = ("kind", "version", "cell", "ports", "clock", "output", "ground", "vdd", "edges", "provenance")
EDGE_KEYS = ("tau_s", "caps_f", "f1", "f2", "cmatrix")
EDGE_NEEDS = ("tau_s", "caps_f", "f1", "f2")       # cmatrix may be absent
CM_GRIDS = ("cx", "xo")
CM_NAMES = tuple(f"c_{m}{n}" for n in "cxo" for m in "cxo")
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
    cmatrix: dict | None = None        # escarp.csm.cmatrix.result()[edge], in place of caps_f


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
                          "f1": m.f1.to_dict(), "f2": m.f2.to_dict()}
                      | ({"cmatrix": m.cmatrix} if m.cmatrix is not None else {})
                      for e, m in self.edges.items()},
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
    for e, edge_model in m.edges.items():
        if not isinstance(edge_model, EdgeModel):
            raise CsmError(f"edge {e}: an EdgeModel")
        if not _finite(edge_model.tau_s) or edge_model.tau_s < 0:
            raise CsmError(f"edge {e}: tau_s {edge_model.tau_s!r} must be >= 0 (s)")
        if not isinstance(edge_model.caps_f, dict) or set(edge_model.caps_f) != set(CAPS):
            raise CsmError(f"edge {e}: caps_f must hold exactly {CAPS}")
        for k, c in edge_model.caps_f.items():
            if not _finite(c) or c < 0:
                raise CsmError(f"edge {e}: {k} {c!r} must be >= 0 (F)")
        if not isinstance(edge_model.f1, Fit) or not isinstance(edge_model.f2, Fit):
            raise CsmError(f"edge {e}: f1 and f2 must be fits")
        if edge_model.cmatrix is not None:
            _check_cmatrix(f"edge {e} cmatrix", edge_model.cmatrix)
    if not isinstance(m.provenance, dict):
        raise CsmError("provenance: a dict")


def _check_cmatrix(where: str, cm) -> None:
    if not isinstance(cm, dict):
        raise CsmError(f"{where}: an object")
    refuse_unknown(where, cm, ("grid_v", "vclk_ref", "vout_ref") + CM_GRIDS, CsmError)
    missing = sorted({"grid_v", "vclk_ref", "vout_ref", *CM_GRIDS} - set(cm))
    if missing:
        raise CsmError(f"{where}: keys missing {missing}")
    g = cm["grid_v"]
    if not isinstance(g, list) or len(g) < 2 or not all(_finite(v) for v in g) \
            or not all(b > a for a, b in zip(g, g[1:])):
        raise CsmError(f"{where}: grid_v must be a rising list of numbers (V)")
    for k in ("vclk_ref", "vout_ref"):
        if not _finite(cm[k]) or not g[0] <= cm[k] <= g[-1]:
            raise CsmError(f"{where}: {k} {cm[k]!r} must lie on the grid's span")
    for grid in CM_GRIDS:
        tables = cm[grid]
        if not isinstance(tables, dict):
            raise CsmError(f"{where} {grid}: an object")
        refuse_unknown(f"{where} {grid}", tables, CM_NAMES, CsmError)
        for name in CM_NAMES:
            t = tables.get(name)
            if not isinstance(t, list) or len(t) != len(g) or not all(
                    isinstance(r, list) and len(r) == len(g) and all(_finite(v) for v in r) for r in t):
                raise CsmError(f"{where} {grid} {name}: a {len(g)} x {len(g)} table of numbers (F)")


def _no_constant(name: str):
    raise ValueError(f"{name} is not a number JSON may hold")


def _refuse_unknown_fit(where: str, raw) -> None:
    # Refuse unknown keys here too, because fit_from_dict's message does not list the accepted ones.
    if isinstance(raw, dict):
        refuse_unknown(where, raw, FIT_KEYS, CsmError)
        for axis in ("vin", "vout"):
            if isinstance(raw.get(axis), dict):
                refuse_unknown(f"{where} {axis}", raw[axis], AXIS_KEYS, CsmError)


def model_from_dict(d) -> CsmModel:
    if not isinstance(d, dict):
        raise CsmError(f"a JSON object, not {type(d).__name__}")

    # Check the top level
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

    # Read each edge
    refuse_unknown("edges", d["edges"], EDGES, CsmError)
    edges = {}
    for e, raw in d["edges"].items():
        if isinstance(raw, dict):
            refuse_unknown(f"edge {e!r}", raw, EDGE_KEYS, CsmError)
        if not isinstance(raw, dict) or not set(EDGE_NEEDS) <= set(raw):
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
                             f1, f2, raw.get("cmatrix"))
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


def _wrap(line: str, width: int = LINE_CHARS) -> list[str]:
    """Cut a long element line at spaces into SPICE continuation lines (ngspice joins them with a space)."""
    out, current = [], ""
    for word in line.split(" "):
        if current and len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return out


def cm_terms(cm: dict) -> dict[str, list]:
    """The matrix's bilinear terms per node that draws the current, each as (table over its grid,
    row node, column node, node whose dV/dt it multiplies)."""
    g = np.asarray(cm["grid_v"], dtype=float)
    cx = {k: np.asarray(v, dtype=float) for k, v in cm["cx"].items()}
    xo = {k: np.asarray(v, dtype=float) for k, v in cm["xo"].items()}

    # Keep only the change of x's self term along Vout, since c_xx of cx holds it at vout_ref.
    at_ref = np.array([np.interp(cm["vout_ref"], g, row) for row in xo["c_xx"]])
    d_xx = xo["c_xx"] - at_ref[:, None]
    return {
        "clk": [(cx["c_cc"], "clk", "x", "clk"), (cx["c_cx"], "clk", "x", "x"), (xo["c_co"], "x", "out", "out")],
        "x": [(cx["c_xx"], "clk", "x", "x"), (d_xx, "x", "out", "x"), (cx["c_xc"], "clk", "x", "clk"),
              (xo["c_xo"], "x", "out", "out")],
        "out": [(xo["c_oo"], "x", "out", "out"), (xo["c_ox"], "x", "out", "x"), (cx["c_oc"], "clk", "x", "clk")],
    }


def thinned(n: int, thin: int = CM_THIN) -> list[int]:
    idx = list(range(0, n, thin))
    return idx if idx[-1] == n - 1 else idx + [n - 1]


def _bilinear(g: np.ndarray, idx: list[int], t: np.ndarray, a: np.ndarray, b: np.ndarray) -> np.ndarray:
    kept = g[idx]
    return Surface(kept, kept, t[np.ix_(idx, idx)])(np.clip(a, kept[0], kept[-1]), np.clip(b, kept[0], kept[-1]))


def cmatrix_current(cm: dict, v: dict, dvdt: dict, thin: int = CM_THIN) -> dict:
    """Current (A) each node draws into the capacitance matrix at voltages v and slopes dvdt
    ({"clk", "x", "out"}: V and V/s), as the subcircuit writes it."""
    g = np.asarray(cm["grid_v"], dtype=float)
    idx = thinned(g.size, thin)
    return {node: sum(_bilinear(g, idx, t, np.asarray(v[r], float), np.asarray(v[c], float)) * dvdt[d]
                      for t, r, c, d in terms)
            for node, terms in cm_terms(cm).items()}


def _bilinear_text(g: np.ndarray, idx: list[int], t: np.ndarray, a: str, b: str) -> str:
    """Sum over the columns of hat(b) * pwl(a, column), the table in fF; a and b clamped V expressions."""
    kept, table_ff = g[idx], t[np.ix_(idx, idx)] / CSENSE_F
    lo, hi = num(kept[0] - 1.0), num(kept[-1] + 1.0)
    out = []
    for j in range(kept.size):
        hat = [lo, "1" if j == 0 else "0"]
        if j > 0:
            hat += [num(kept[j - 1]), "0"]
        hat += [num(kept[j]), "1"]
        if j < kept.size - 1:
            hat += [num(kept[j + 1]), "0"]
        hat += [hi, "1" if j == kept.size - 1 else "0"]
        column = ",".join(f"{num(kept[i])},{float(table_ff[i, j]):.7g}" for i in range(kept.size))
        out.append(f"pwl({b},{','.join(hat)}) * pwl({a},{column})")
    return "(" + " + ".join(out) + ")"


def cmatrix_lines(cm: dict, nodes: dict, gnd: str, thin: int = CM_THIN) -> list[str]:
    """The sense elements and one B-source a node, in place of the five linear capacitors; nodes maps
    "clk", "x" and "out" to subcircuit nodes."""
    g = np.asarray(cm["grid_v"], dtype=float)
    idx = thinned(g.size, thin)

    # Clamp the voltages to the grid, since ngspice's pwl() extrapolates its end segments.
    lo, hi = num(g[idx][0]), num(g[idx][-1])
    v = {k: f"max({lo},min({hi},v({n},{gnd})))" for k, n in nodes.items()}

    # Sense dV/dt in a capacitor on a unit E source, so that ngspice integrates it as the load.
    lines = [f"* capacitance matrix: bilinear over {len(idx)} x {len(idx)} points of {g.size} x {g.size}, "
             f"tables in fF; i(Vcs_<node>) = {CSENSE_F:g} F * dV/dt"]
    for k, n in nodes.items():
        lines += [f"Ecs_{k} cs_{k} {gnd} {n} {gnd} 1", f"Vcs_{k} cs_{k} csi_{k} 0",
                  f"Ccs_{k} csi_{k} {gnd} {num(CSENSE_F)}"]

    # Draw each node's current
    for k, terms in cm_terms(cm).items():
        expr = " + ".join(f"{_bilinear_text(g, idx, t, v[r], v[c])} * i(Vcs_{d})" for t, r, c, d in terms)
        lines += _wrap(f"Bcm_{k} {nodes[k]} {gnd} I={expr}")
    return lines


def subckt_name(model: CsmModel, edge: str) -> str:
    return f"{model.cell}__csm_{edge}"


def subcircuit(model: CsmModel, edge: str, name: str | None = None, expose_x: bool = False) -> str:
    """The playback subcircuit of one output edge, in the cell's port order; expose_x adds x as a
    last port, for a testbench that forces it."""
    if edge not in model.edges:
        raise CsmError(f"{model.cell}: no {edge} edge in the model (has {sorted(model.edges)})")
    edge_model = model.edges[edge]
    name = name or subckt_name(model, edge)
    gnd, clk, out = model.ground, model.clock, model.output
    ports = list(model.ports) + ([X_NODE] if expose_x else [])
    side = [p for p in model.ports if p not in (gnd, clk, out)]

    # Write the header
    report_f1, report_f2 = edge_model.f1.report, edge_model.f2.report
    lines = [
        f"* escarp CSM playback: {model.cell} {clk}->{out} {edge}; written by escarp.csm.playback",
        f"* vdd {model.vdd:g} V, tau {edge_model.tau_s:.6g} s; "
        + ", ".join(f"{k} {edge_model.caps_f[k]:.6g} F" for k in CAPS),
        f"* F1: {edge_model.f1.terms} terms, residual {report_f1.get('max_abs_residual_a', float('nan')):.3g} A "
        f"({100 * report_f1.get('residual_share', float('nan')):.3g}%); "
        f"F2: {edge_model.f2.terms} terms, residual {report_f2.get('max_abs_residual_a', float('nan')):.3g} A "
        f"({100 * report_f2.get('residual_share', float('nan')):.3g}%)",
        f"* side ports tied to {gnd} through {R_SIDE_OHM:g} ohm: {' '.join(side) or 'none'}",
        f".subckt {name} {' '.join(ports)}",
    ]
    for p in side:
        lines.append(f"Rside_{p} {p} {gnd} {num(R_SIDE_OHM)}")

    # Delay CLK on a matched line, whose loop closes on ground inside the subcircuit.
    if edge_model.tau_s > 0:
        lines += [
            f"* {clk} delayed by tau: gain-2 sense into a lossless line matched at both ends",
            f"Edly dly_s {gnd} {clk} {gnd} 2",
            f"Rdly_s dly_s dly_i {num(Z0_OHM)}",
            f"Tdly dly_i {gnd} dly_o {gnd} Z0={num(Z0_OHM)} TD={num(edge_model.tau_s)}",
            f"Rdly_l dly_o {gnd} {num(Z0_OHM)}",
        ]
        f1_in = "dly_o"
    else:
        f1_in = clk

    # Place gmin and the capacitances
    lines += [f"Rgmin_x {X_NODE} {gnd} {num(1 / GMIN_S)}", f"Rgmin_out {out} {gnd} {num(1 / GMIN_S)}"]
    if edge_model.cmatrix is not None:
        lines += cmatrix_lines(edge_model.cmatrix, {"clk": clk, "x": X_NODE, "out": out}, gnd)
    else:
        for cap, a, b in (("cin", clk, gnd), ("cm1", clk, X_NODE), ("cx", X_NODE, gnd),
                          ("cm2", X_NODE, out), ("cout", out, gnd)):
            if edge_model.caps_f[cap] > 0:
                lines.append(f"C{cap} {a} {b} {num(edge_model.caps_f[cap])}")

    # Write F1 and F2
    f1, f2 = edge_model.f1, edge_model.f2
    for tag, fit, vin, vout, target in (("f1", f1, f1_in, X_NODE, X_NODE), ("f2", f2, X_NODE, out, out)):
        lines.append(f"* {tag}: current into {target} from {vin} and {vout}, referred to {gnd}")
        for s in closed_form(fit, vin, vout, gnd, target, f"{tag}_"):
            lines += _wrap(f"B{s.name} {s.plus} {s.minus} {s.kind}={s.expr}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def playback_text(model: CsmModel) -> str:
    """Every edge's subcircuit, one after the other, under a header line."""
    head = (f"* {model.cell}.csm.sp: CSM playback of {model.clock}->{model.output}, "
            f"edges {' '.join(sorted(model.edges))}; written by escarp.csm.playback\n")
    return head + "".join(subcircuit(model, e) for e in EDGES if e in model.edges)


def write_playback(model: CsmModel, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, playback_text(model))
    return path
