"""CSM playback bench"""
from __future__ import annotations

import argparse
import dataclasses
import functools
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import build, cells, changes, decks, kit, netlist, waveforms
from ..jobs import BuildError, run_all
from ..measure import FALL, RISE, MeasureError, Thresholds, delay, edge_time, read_wrdata, transition
from ..ngspice import JobError
from ..jobspec import JobSpec, off_dyadic, pwl
from ..limits import spec_limits
from ..nldm.clock_to_q import share
from . import playback, training

FAST_S = 50e-12              # a case whose input slew-threshold time is below this is a fast edge

# Cap the playback's step, since 10 ps steps moved dlclkp_2's 20 % crossing by 1.4 ps.
PLAYBACK_MAXSTEP_S = 5e-12

# Stop a run at this many points a maxstep, since a broken model can step 35 fs at a time.
PLAYBACK_POINTS_PER_STEP = 20

INIT_RAMP_S = 50e-12         # the synthetic edges that set the output's level before the case
SIDE_RAMP_S = 20e-12
PLAYBACK_LEAD_S = 100e-12    # a playback instance's case starts this long after t = 0
SETTLE_BASE_S = 1.0e-9
SETTLE_PER_F = 25e3          # s/F, as the NLDM decks

CORNER_VARS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")


class BenchError(Exception):
    pass


def corner_of(change: changes.ChangeSet, environ) -> changes.ChangeSet:
    """The change set at signoff's corner when signoff runs the bench, else the change set whole."""
    have = [v for v in CORNER_VARS if v in environ]
    if not have:
        return change
    missing = [v for v in CORNER_VARS if v not in environ]
    if missing:
        raise BenchError(f"signoff's corner is incomplete: {', '.join(missing)} unset beside {', '.join(have)}")
    process = environ["SIGNOFF_PROCESS"]
    if process not in changes.PROCESSES:
        raise BenchError(f"SIGNOFF_PROCESS={process!r} is not one of {changes.PROCESSES}")
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except ValueError as exc:
        raise BenchError(f"signoff's corner: {exc}") from exc
    at = dataclasses.replace(change, process=process, vdd=vdd, temp=temp)
    if at.corner != environ["SIGNOFF_CORNER"]:
        raise BenchError(f"SIGNOFF_CORNER={environ['SIGNOFF_CORNER']} does not name process {process}, "
                         f"{temp:g} C, {vdd:g} V ({at.corner})")
    return at


def header_of(cell: cells.Cell, at: changes.ChangeSet) -> tuple[kit.Header, Thresholds]:
    """The shipped header and its thresholds at the bench's corner."""
    header = kit.header_for(cell.kit, at.process, at.vdd, at.temp)
    return header, Thresholds.from_header(header, at.vdd)


@dataclass(frozen=True)
class Inst:
    k: int
    recipe: waveforms.Recipe
    points: tuple                # the case, (s, V), from t = 0
    out_edge: str                # rise | fall of the output
    related_edge: str            # rise | fall of the case

    @property
    def label(self) -> str:
        return f"{self.recipe.name} -> {self.out_edge}"


def instances(cell: cells.Cell, recipes: list, pwls: dict) -> list[Inst]:
    arc = cell.arcs[0]
    out = []
    for r in recipes:
        for out_edge in ("rise", "fall"):
            rel = getattr(arc, out_edge).related_edge
            if r.edge == rel:
                out.append(Inst(len(out), r, tuple(pwls[r.name]), out_edge, rel))
    return out


def _load_lines(i: Inst, node: str) -> list[str]:
    ld = i.recipe.load
    if ld.kind == "c":
        return [f"Cl{i.k} {node} 0 {ld.values['c_ff'] * 1e-15:.6e}"]
    return [f"Cl{i.k}a {node} 0 {ld.values['c1_ff'] * 1e-15:.6e}",
            f"Rl{i.k} {node} far{i.k} {ld.values['r_ohm']:.6g}",
            f"Cl{i.k}b far{i.k} 0 {ld.values['c2_ff'] * 1e-15:.6e}"]


@dataclass(frozen=True)
class Frame:
    h: float
    t_case: float
    tstop: float


def frame(insts: list[Inst]) -> Frame:
    dur = max(p[-1][0] for p in (i.points for i in insts))
    load = max(i.recipe.load.total_f for i in insts)
    h = SETTLE_BASE_S + SETTLE_PER_F * load + dur
    t_case = 3 * h
    return Frame(h, t_case, t_case + h)


def sources(cell: cells.Cell, i: Inst, fr: Frame, vdd: float, init: bool) -> dict[str, list]:
    """PWL points of the related pin and the side pins of one instance (V, s)."""
    arc = cell.arcs[0]
    this = getattr(arc, i.out_edge)
    other = getattr(arc, "fall" if i.out_edge == "rise" else "rise")
    l0 = 0.0 if i.related_edge == "rise" else vdd          # the case's starting level
    l1 = vdd - l0
    rel = [(0.0, l0)]
    sides = {p: [(0.0, (other.state if init else this.state)[p] * vdd)] for p in this.state}
    if init:
        # Capture the output's level first
        rel += [(fr.h, l0), (fr.h + INIT_RAMP_S, l1), (2 * fr.h, l1), (2 * fr.h + INIT_RAMP_S, l0)]
        for p, level in this.state.items():
            if level != other.state[p]:
                sides[p] += [(2.5 * fr.h, other.state[p] * vdd), (2.5 * fr.h + SIDE_RAMP_S, level * vdd)]
    rel += [(fr.t_case + t, v) for t, v in i.points]
    return {"rel": rel, **{f"side_{p}": points for p, points in sides.items()}}


def deck(cell: cells.Cell, insts: list[Inst], fr: Frame, vdd: float, maxstep: float, *,
         transistor: bool, header: str, netlist_inc: str, subckts: dict, ports: list[str]) -> str:
    """The bench deck of the transistor netlist or of the playback, one instance a case and edge."""
    arc = cell.arcs[0]
    lines = [f"* escarp CSM bench: {cell.name}, {'transistor netlist' if transistor else 'playback'}",
             f"* Written by escarp.csm.bench; {len(insts)} instances, one per case and output edge"]
    lines += header
    lines.append(f".include {netlist_inc}")
    lines += [f"Vvpwr VPWR 0 {vdd:g}", "Vvgnd VGND 0 0", f"Vvpb VPB 0 {vdd:g}", "Vvnb VNB 0 0"]
    saves, nodesets = [], []
    tstop = fr.tstop
    for i in insts:
        waves = sources(cell, i, fr, vdd, init=transistor)
        waves, t_end = off_dyadic(waves, fr.tstop, maxstep)
        tstop = max(tstop, t_end)
        rel_node, out_node = f"r{i.k}", f"o{i.k}"
        lines.append(f"Vr{i.k} {rel_node} 0 {pwl(waves['rel'])}")
        nodes = {arc.related_pin: rel_node, arc.pin: out_node,
                 "VPWR": "VPWR", "VGND": "VGND", "VPB": "VPB", "VNB": "VNB"}
        for key, points in waves.items():
            if key.startswith("side_"):
                p = key[5:]
                nodes[p] = f"s{i.k}_{p}"
                lines.append(f"Vs{i.k}_{p} {nodes[p]} 0 {pwl(points)}")
        for p in ports:
            if p not in nodes:
                raise BenchError(f"{cell.name}: port {p} has no node in the bench")
        name = cell.name if transistor else subckts[i.out_edge]
        lines.append(f"X{i.k} {' '.join(nodes[p] for p in ports)} {name}")
        lines += _load_lines(i, out_node)
        saves += [f"v({rel_node})", f"v({out_node})"]

        # Start at the pre-edge level
        if not transistor:
            pre_out = 0.0 if i.out_edge == "rise" else vdd
            nodesets += [f"v({out_node})={pre_out:g}", f"v(x{i.k}.{playback.X_NODE})={vdd - pre_out:g}"]
    if nodesets:
        lines.append(".nodeset " + " ".join(nodesets))

    # Write the control block
    limit = [] if transistor else [f"stop after {math.ceil(PLAYBACK_POINTS_PER_STEP * tstop / maxstep)}"]
    lines += [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves)] + limit + [
              f"tran 1p {tstop:.12e} 0 {maxstep:.6e}",
              "let n = length(time)",
              "wrdata bench.dat " + " ".join(saves),
              "echo ESCARP_END bench $&n", "destroy all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _waves(run_dir: Path, insts: list[Inst]) -> dict:
    names = ["time"] + [n for i in insts for n in (f"v(r{i.k})", f"v(o{i.k})")]
    return read_wrdata(run_dir / "bench.dat", names)


def _figures(w: dict, i: Inst, fr: Frame, thr: Thresholds) -> dict:
    t, vin, vout = w["time"], w[f"v(r{i.k})"], w[f"v(o{i.k})"]
    idir = RISE if i.related_edge == "rise" else FALL
    odir = RISE if i.out_edge == "rise" else FALL
    return {"delay": delay(t, vin, vout, idir, odir, thr, fr.t_case, fr.tstop, in_name=f"r{i.k}", out_name=f"o{i.k}"),
            "transition": transition(t, vout, odir, thr, fr.t_case, fr.tstop, name=f"o{i.k}")}


def measure(run_dir: Path, insts: list[Inst], fr: Frame, thr: Thresholds) -> dict[int, dict]:
    w = _waves(run_dir, insts)
    return {i.k: _figures(w, i, fr, thr) for i in insts}


def playback_frame(i: Inst) -> Frame:
    """One playback instance's own window: it starts at its pre-edge levels (nodesets), so the case
    begins after PLAYBACK_LEAD_S and runs as long as the transistor frame gives it."""
    one = frame([i])
    return Frame(one.h, PLAYBACK_LEAD_S, PLAYBACK_LEAD_S + one.h)


def measure_missed(run_dir: Path, insts: list[Inst], fr: Frame, thr: Thresholds) -> dict[int, dict]:
    """As measure(), but a missed output edge or a run stopped at its point limit counts the rest of the
    window after the input's crossing as its delay and transition, flagged `missed`."""
    w = _waves(run_dir, insts)
    out = {}
    for i in insts:
        # Take the input's crossing from the stimulus, as a stopped run may end before it.
        idir = RISE if i.related_edge == "rise" else FALL
        ts, vs = zip(*i.points)
        t_in = fr.t_case + edge_time(np.array(ts), np.array(vs), thr.input_level(idir), idir, name=f"r{i.k}")
        rest = fr.tstop - t_in
        if w["time"][-1] < fr.tstop - 1e-15:
            out[i.k] = {"delay": rest, "transition": rest,
                        "missed": f"the run stopped at {w['time'][-1]:.4g} s of {fr.tstop:.4g} s (its point limit)"}
            continue
        try:
            out[i.k] = _figures(w, i, fr, thr) | {"missed": ""}
        except MeasureError as exc:
            out[i.k] = {"delay": rest, "transition": rest, "missed": str(exc)}
    return out


def transistor_job(cell, insts, fr, vdd, maxstep, head, net, ports, thr) -> JobSpec:
    """The transistor side of the bench as one cached job: its deck names nothing of the model."""
    d = deck(cell, insts, fr, vdd, maxstep, transistor=True, header=head, netlist_inc=net,
             subckts={}, ports=ports)
    m = functools.partial(measure_job, insts=tuple(insts), fr=fr, thr=thr)
    return JobSpec(f"{cell.short}__csm_bench", d, {"bench": None}, m, ())


def measure_job(run_dir: Path, *, insts, fr: Frame, thr: Thresholds) -> dict:
    got = measure(run_dir, list(insts), fr, thr)
    return {str(k): v for k, v in got.items()}


def playback_job(cell, i: Inst, vdd, maxstep, change, sp: Path, subckts, ports, thr) -> JobSpec:
    """One instance on the playback subcircuit as a cached job: the deck includes the subcircuit by
    path and the cache key reads it, so a changed model is a new job."""
    fr = playback_frame(i)
    d = deck(cell, [i], fr, vdd, min(maxstep, PLAYBACK_MAXSTEP_S), transistor=False,
             header=[decks.option_line(change.reltol, change.method)],
             netlist_inc=str(sp.resolve()), subckts=subckts, ports=ports)
    m = functools.partial(measure_missed_job, inst=i, fr=fr, thr=thr)
    return JobSpec(f"{cell.short}__csm_play_{i.k:02d}", d, {"bench": None}, m, ())


def measure_missed_job(run_dir: Path, *, inst: Inst, fr: Frame, thr: Thresholds) -> dict:
    return measure_missed(run_dir, [inst], fr, thr)[inst.k]


def is_fast(i: Inst, vdd: float, thr: Thresholds) -> bool:
    """The case's input crosses the header's slew thresholds (not typed in) in less than FAST_S."""
    direction = RISE if i.related_edge == "rise" else FALL
    lo, hi = thr.slew_pct(direction)
    return waveforms.share_time(list(i.points), vdd, direction, lo / 100.0, hi / 100.0) < FAST_S


def order(insts: list[Inst], vdd: float, thr: Thresholds) -> list[Inst]:
    """Fast cases first, then by window length: a bench that stops at its first miss has then run
    every fast case before any other."""
    return sorted(insts, key=lambda i: (not is_fast(i, vdd, thr), playback_frame(i).tstop, i.k))


def run_playback(cell, insts, vdd, maxstep, change, sp: Path, subckts, ports, thr, build_dir: Path,
                 jobs: int, tr: dict | None = None, limits: dict | None = None) -> tuple[dict, float, int]:
    """The figures, CPU seconds and count of the playback cases run, fast cases first. With tr and
    limits they run in batches of `jobs` and stop after the first batch with a case past the bound."""
    played, cpu = {}, 0.0
    todo = order(insts, vdd, thr)
    step = jobs if tr is not None and limits is not None else len(todo)
    for b in range(0, len(todo), step):
        # Run a batch
        batch = todo[b:b + step]
        specs = [playback_job(cell, i, vdd, maxstep, change, sp, subckts, ports, thr) for i in batch]
        outs = run_all(specs, build_dir, jobs, label=f"{cell.short} CSM bench, playback")
        for i, o in zip(batch, outs):
            played[i.k] = o.measures
            cpu += o.recorded_cpu_s

        # Stop past the bound
        if tr is not None and limits is not None:
            rows = compare(batch, tr, played, vdd, limits, thr)
            if any(r["share"] > 1.0 for r in rows):
                break
    return played, cpu, len(played)


def compare(insts: list[Inst], tr: dict, pb: dict, vdd: float, limits: dict, thr: Thresholds) -> list[dict]:
    rows = []
    for i in insts:
        fast = is_fast(i, vdd, thr)
        for fig in ("delay", "transition"):
            ref, got = tr[i.k][fig], pb[i.k][fig]
            rows.append({"case": i.label, "figure": fig, "fast": fast, "transistor_s": ref, "playback_s": got,
                         "err_s": got - ref, "pct": 100.0 * (got - ref) / ref,
                         "share": share(got - ref, ref, limits["arc_error_pct"], limits["arc_error_ps"]),
                         "missed": pb[i.k].get("missed", "")})
    return rows


def run(root: Path, cell_name: str, build_dir: Path, change_file: Path,
        header_file: str | None, netlist_file: str | None, jobs: int | None = None,
        stop_at_miss: bool = False) -> tuple[list[dict], float, float, int]:
    """The rows of compare() for every case run, the transistor and playback CPU seconds, and the
    number of cases. With stop_at_miss the playback stops after the first batch past the bound."""
    cell = cells.load(root / "cells" / f"{cell_name}.toml")
    change = corner_of(changes.load(change_file), os.environ)
    vdd, corner = change.vdd, change.corner
    _, thr = header_of(cell, change)
    limits = spec_limits(root)

    # Load the model
    out_dir = build_dir / "out" / corner
    model = playback.load_model(out_dir / f"{cell.name}.csm.json")
    if not isinstance(model.provenance.get("training_hashes"), dict) or not model.provenance["training_hashes"]:
        raise BenchError(f"{out_dir / f'{cell.name}.csm.json'}: no training_hashes in its provenance")
    sp = out_dir / f"{cell.name}.csm.sp"
    if not sp.is_file():
        raise BenchError(f"no playback subcircuit {sp}")

    # Load the cases
    cases_dir = root / "tests" / "cases" / corner
    recipes = waveforms.load_all(root / "tests" / "cases")
    if not all((cases_dir / f"{r.name}.pwl").is_file() for r in recipes):
        waveforms.write_cases(recipes, change, root / "tests" / "cases", build_dir)
    pwls = {r.name: waveforms.read_pwl(cases_dir / f"{r.name}.pwl") for r in recipes}
    trained = set(model.provenance["training_hashes"].values()) | set(training.hashes(vdd, thr).values())
    for r in recipes:
        if waveforms.digest(waveforms.pwl_text(pwls[r.name])) in trained:
            raise BenchError(f"case {r.name} is a training waveform: refused")
    insts = instances(cell, recipes, pwls)
    if not insts:
        raise BenchError(f"{cell.name}: no case applies")
    fr = frame(insts)

    # Set up header and netlist
    maxstep = change.maxstep_ps * 1e-12
    ports = netlist.kit_ports(cell.kit, cell.name)
    if header_file:
        head = [f".include {header_file}", decks.option_line(change.reltol, change.method)]
    else:
        head = [f".lib {build.models_path()} {change.process}", f".temp {change.temp:g}",
                decks.option_line(change.reltol, change.method)]
    net = netlist_file or str((build_dir / "netlists" / f"{cell.name}.spice").resolve())
    subckts = {e: playback.subckt_name(model, e) for e in ("rise", "fall")}

    # Run transistors, then playback
    spec = transistor_job(cell, insts, fr, vdd, maxstep, head, net, ports, thr)
    (o,) = run_all([spec], build_dir, 1, label=f"{cell.short} CSM bench, transistors")
    tr = {int(k): v for k, v in o.measures.items()}
    played, cpu_playback, _ = run_playback(cell, insts, vdd, maxstep, change, sp, subckts, ports, thr, build_dir,
                                jobs or os.cpu_count() or 1, tr if stop_at_miss else None, limits)
    rows = compare([i for i in insts if i.k in played], tr, played, vdd, limits, thr)
    return rows, o.recorded_cpu_s, cpu_playback, len(insts)


def by_kind(rows: list[dict]) -> dict:
    """Worst share per case kind (ramp, rc, clkbuf, plateau), load (light, heavy) and figure."""
    out: dict = {}
    for r in rows:
        name = r["case"].split(" ->")[0]
        parts = name.split("_")
        key = f"{parts[1]} {parts[-1]} {r['figure']}"
        out[key] = max(out.get(key, 0.0), r["share"])
    return dict(sorted(out.items()))


def report(rows: list[dict], cpu_t: float, cpu_p: float, cases: int) -> str:
    worst = max(rows, key=lambda r: r["share"])
    ran = len({r["case"] for r in rows})
    fast = [r for r in rows if r["fast"]]
    lines = [f"csm_playback = {worst['share']:.6g}",
             f"csm_fast_edges = {max(r['share'] for r in fast):.6g}" if fast else "",
             f"csm_worst_ps = {worst['err_s'] * 1e12:.6g}",
             f"csm_worst_pct = {worst['pct']:.6g}",
             f"csm_cpu_transistor_s = {cpu_t:.6g}",
             f"csm_cpu_playback_s = {cpu_p:.6g}",
             f"* worst case: {worst['case']} {worst['figure']}: transistor {worst['transistor_s'] * 1e12:.2f} ps, "
             f"playback {worst['playback_s'] * 1e12:.2f} ps",
             f"* cases run: {ran} of {cases}" + ("" if ran == cases else
                                                  ", stopped after the first batch past the bound (fast cases first)")]
    return "\n".join(x for x in lines if x)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m escarp.csm.bench", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--root", type=Path, default=Path("."))
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--change", type=Path, default=Path("changes/reference.toml"))
    ap.add_argument("--rows", type=Path, default=None, help="write every case's figures here (JSON)")
    args = ap.parse_args(argv)
    try:
        rows, ct, cp, cases = run(args.root, args.cell, args.build, args.change,
                           os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
                           stop_at_miss=True)
    except (BenchError, BuildError, JobError, MeasureError, playback.CsmError, waveforms.WaveformError,
            cells.CellError, changes.ChangeError, kit.KitError) as exc:
        print(f"csm bench: {exc}", file=sys.stderr)
        return 1
    if args.rows:
        args.rows.write_text(json.dumps(rows, indent=1) + "\n")
    print(report(rows, ct, cp, cases))
    return 0


if __name__ == "__main__":
    sys.exit(main())
