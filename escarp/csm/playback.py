"""The CSM file (<cell>.csm.json) and its ngspice playback subcircuit (<cell>.csm.sp); architecture §3, §5.

One subcircuit an output edge, self-contained (no .include, no side file), ports in the cell's order:

| element            | between           | what                                                        |
|--------------------|-------------------|-------------------------------------------------------------|
| E/R/T/R `dly`      | CLK -> dly_o      | CLK delayed by tau (omitted when tau = 0: F1 reads CLK)      |
| B `f1_*`           | VGND -> x         | Ix = F1(V(CLK, t - tau), V(x)) into x, closed form of the fit |
| B `f2_*`           | VGND -> out       | Iout = F2(V(x), V(out)) into out                            |
| C `cin`, `cx`, `cout` | CLK, x, out to VGND | grounded capacitances (a model without a cmatrix)     |
| C `cm1`, `cm2`     | CLK-x, x-out      | Miller capacitances (a model without a cmatrix)             |
| E/V/C `s<n>`       | node -> VGND      | senses dV/dt of CLK, x, out: i(Vs<n>) = CSENSE_F dV/dt     |
| B `cm_<n>`         | node -> VGND      | sum over k of C_nk(V) dV_k/dt, the capacitance matrix (escarp.csm.cmatrix) |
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
R_SIDE_OHM = 1e12
Z0_OHM = 1e3                 # the delay line's impedance; any value gives the same voltage
GMIN_S = 1e-12               # x and out to VGND: ngspice's own default gmin (module docstring)
LINE_CHARS = 100             # continuation lines of a long B-source are cut near this width
X_NODE = "x"
CSENSE_F = 1e-15             # the dV/dt sense capacitors; the tables are written in fF to match
# Every other point of the 50 mV grids: the dlclkp_2 playback gave the same worst share (1.00 and
# 1.00, probe runs) on both, at half the CPU.
CM_THIN = 2

# Keys of the CSM file, in the order to_dict writes them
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
        if em.cmatrix is not None:
            _check_cmatrix(f"edge {e} cmatrix", em.cmatrix)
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
        tabs = cm[grid]
        if not isinstance(tabs, dict):
            raise CsmError(f"{where} {grid}: an object")
        refuse_unknown(f"{where} {grid}", tabs, CM_NAMES, CsmError)
        for name in CM_NAMES:
            t = tabs.get(name)
            if not isinstance(t, list) or len(t) != len(g) or not all(
                    isinstance(r, list) and len(r) == len(g) and all(_finite(v) for v in r) for r in t):
                raise CsmError(f"{where} {grid} {name}: a {len(g)} x {len(g)} table of numbers (F)")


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


# The capacitance matrix as bilinear terms: (table over its grid, row node, col node, node whose
# dV/dt it multiplies) per node that draws the current.
def cm_terms(cm: dict) -> dict[str, list]:
    g = np.asarray(cm["grid_v"], dtype=float)
    cx = {k: np.asarray(v, dtype=float) for k, v in cm["cx"].items()}
    xo = {k: np.asarray(v, dtype=float) for k, v in cm["xo"].items()}
    # x's self term of the output stage: its change from the fixed Vout of the cx grid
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
    gs = g[idx]
    return Surface(gs, gs, t[np.ix_(idx, idx)])(np.clip(a, gs[0], gs[-1]), np.clip(b, gs[0], gs[-1]))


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
    gs, ts = g[idx], t[np.ix_(idx, idx)] / CSENSE_F
    lo, hi = num(gs[0] - 1.0), num(gs[-1] + 1.0)
    out = []
    for j in range(gs.size):
        hat = [lo, "1" if j == 0 else "0"]
        if j > 0:
            hat += [num(gs[j - 1]), "0"]
        hat += [num(gs[j]), "1"]
        if j < gs.size - 1:
            hat += [num(gs[j + 1]), "0"]
        hat += [hi, "1" if j == gs.size - 1 else "0"]
        col = ",".join(f"{num(gs[i])},{float(ts[i, j]):.7g}" for i in range(gs.size))
        out.append(f"pwl({b},{','.join(hat)}) * pwl({a},{col})")
    return "(" + " + ".join(out) + ")"


# The matrix replaces the five linear capacitors. Each term is bilinear over every CM_THIN-th point
# of its grid and the last, written as hat(column voltage) * pwl(row voltage) summed over the
# columns. Both voltages are clamped to the grid, because ngspice's pwl() goes on along its end
# segments outside its points. dV/dt comes from a CSENSE_F capacitor driven by a unit E source, so
# ngspice integrates it as it does the load.
def cmatrix_lines(cm: dict, nodes: dict, gnd: str, thin: int = CM_THIN) -> list[str]:
    """The sense elements and one B-source a node; nodes: {"clk", "x", "out"} -> subcircuit node."""
    g = np.asarray(cm["grid_v"], dtype=float)
    idx = thinned(g.size, thin)
    lo, hi = num(g[idx][0]), num(g[idx][-1])
    v = {k: f"max({lo},min({hi},v({n},{gnd})))" for k, n in nodes.items()}
    lines = [f"* capacitance matrix: bilinear over {len(idx)} x {len(idx)} points of {g.size} x {g.size}, "
             f"tables in fF; i(Vcs_<node>) = {CSENSE_F:g} F * dV/dt"]
    for k, n in nodes.items():
        lines += [f"Ecs_{k} cs_{k} {gnd} {n} {gnd} 1", f"Vcs_{k} cs_{k} csi_{k} 0",
                  f"Ccs_{k} csi_{k} {gnd} {num(CSENSE_F)}"]
    for k, terms in cm_terms(cm).items():
        expr = " + ".join(f"{_bilinear_text(g, idx, t, v[r], v[c])} * i(Vcs_{d})" for t, r, c, d in terms)
        lines += _wrap(f"Bcm_{k} {nodes[k]} {gnd} I={expr}")
    return lines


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
    if em.cmatrix is not None:
        lines += cmatrix_lines(em.cmatrix, {"clk": clk, "x": X_NODE, "out": out}, gnd)
    else:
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
