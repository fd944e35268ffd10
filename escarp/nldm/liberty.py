"""Liberty writer"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..table import Table

TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class LibertyError(Exception):
    pass


@dataclass
class TimingGroup:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    when: str
    tables: dict[str, Table]          # TABLE_KINDS, in s over s and F


@dataclass
class ConstraintGroup:
    pin: str
    related_pin: str
    timing_type: str                  # setup_rising | hold_rising
    rise: Table                       # rise_constraint
    fall: Table                       # fall_constraint


@dataclass
class PulseWidthGroup:
    pin: str
    high: tuple[list[float], list[float]]   # rise_constraint (transition s, width s)
    low: tuple[list[float], list[float]]    # fall_constraint


@dataclass
class CellView:
    name: str
    area_um2: float
    pins: list[dict]
    pg_pins: list[dict]
    groups: dict
    timing: list[TimingGroup] = field(default_factory=list)
    constraints: list[ConstraintGroup] = field(default_factory=list)
    pulse_widths: list[PulseWidthGroup] = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)     # by pin (F)
    leakage: dict | None = None                          # cell and by state (W)
    input_power: dict = field(default_factory=dict)      # by pin, 1-D (J)
    output_power: list = field(default_factory=list)     # (pin, related_pin, tables J)


def _num(x: float) -> str:
    return f"{x:.10f}" if abs(x) >= 1e-4 or x == 0 else f"{x:.6e}"


def _row(values) -> str:
    return '"' + ", ".join(_num(v) for v in values) + '"'


def _quoted(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return _num(float(v))
    return f'"{v}"'


class _Writer:
    def __init__(self) -> None:
        self.lines: list[str] = []
        self.depth = 0

    def line(self, text: str) -> None:
        self.lines.append("  " * self.depth + text)

    def attr(self, name: str, value) -> None:
        self.line(f"{name} : {_quoted(value)} ;")

    def open(self, head: str) -> None:
        self.line(head + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")


def _table(w: _Writer, kind: str, template: str, t: Table, time_unit: float, cap_unit: float) -> None:
    """Write a 2-D time table, index_2 in cap_unit (a load) or time_unit (a constraint)."""
    _values_table(w, kind, template, t, time_unit, cap_unit, time_unit)


def _values_table(w: _Writer, kind: str, template: str, t: Table, time_unit: float, cap_unit: float,
                  value_unit: float) -> None:
    w.open(f"{kind} ({template})")
    w.line(f"index_1 ({_row([s / time_unit for s in t.index_1])}) ;")
    w.line(f"index_2 ({_row([c / cap_unit for c in t.index_2])}) ;")
    rows = [_row([v / value_unit for v in r]) for r in t.values]
    w.line("values ( \\")
    for i, r in enumerate(rows):
        w.line(f"  {r}{', ' if i < len(rows) - 1 else ''}\\")
    w.line(") ;")
    w.close()


def _templates(w: _Writer, group: str, prefix: str, variables: tuple[str, ...],
               shapes: set[tuple[int, ...]]) -> dict[tuple[int, ...], str]:
    """Write one template group per table shape; return shape -> template name."""
    names = {}
    for shape in sorted(shapes, key=lambda d: (len(d), d)):
        name = f"{prefix}_" + "x".join(str(n) for n in shape)
        names[shape] = name
        w.open(f"{group} ({name})")
        for k in range(len(shape)):
            w.attr(f"variable_{k + 1}", variables[k])
        for k, n in enumerate(shape):
            w.line(f'index_{k + 1} ("{", ".join(str(i + 1) for i in range(n))}") ;')
        w.close()
    return names


def write(view: CellView, header, corner: str, process: str, vdd: float, temp: float,
          provenance: list[str]) -> str:
    """Return the Liberty text, the attributes of `header` (an escarp.kit.Header) written back as read."""
    for tg in view.timing:
        missing = [k for k in TABLE_KINDS if k not in tg.tables]
        if missing:
            raise LibertyError(f"{view.name} {tg.related_pin}->{tg.pin}: no {', '.join(missing)}")

    # Write provenance and library header
    tu, cu = header.time_unit_s, header.cap_unit_f
    w = _Writer()
    w.line("/*")
    for p in provenance:
        w.line(f" * {p}")
    w.line(" */")
    w.open(f'library ("{view.name}__{corner}")')
    w.line('technology ("cmos") ;')
    w.attr("delay_model", "table_lookup")
    for text in header.liberty_lines():
        w.line(text)
    w.attr("nom_process", 1.0)
    w.attr("nom_temperature", float(temp))
    w.attr("nom_voltage", float(vdd))

    # Write voltages and conditions
    rails = {"primary_power": vdd, "nwell": vdd, "primary_ground": 0.0, "pwell": 0.0}
    for pg in view.pg_pins:
        w.line(f'voltage_map ("{pg["name"]}", {_num(rails[pg["pg_type"]])}) ;')
    w.open(f'operating_conditions ("{corner}")')
    w.attr("process", 1.0)
    w.attr("temperature", float(temp))
    w.attr("voltage", float(vdd))
    w.close()
    w.attr("default_operating_conditions", corner)

    # Write a template per shape
    def dims(t) -> tuple[int, ...]:
        return (len(t.index_1), len(t.index_2)) if hasattr(t, "index_2") else (len(t.index_1),)

    delay = _templates(w, "lu_table_template", "escarp_delay",
                       ("input_net_transition", "total_output_net_capacitance"),
                       {dims(t) for tg in view.timing for t in tg.tables.values()})
    powers = _templates(w, "power_lut_template", "escarp_power",
                        ("input_transition_time", "total_output_net_capacitance"),
                        {dims(pw[k]) for pw in view.input_power.values() for k in ("rise_power", "fall_power")}
                        | {dims(t) for _, _, tables in view.output_power for t in tables.values()})
    energy_unit = header.voltage_unit_v ** 2 * cu          # voltage_unit^2 x capacitive_load_unit
    checks = _templates(w, "lu_table_template", "escarp_constraint",
                        ("related_pin_transition", "constrained_pin_transition"),
                        {dims(t) for cg in view.constraints for t in (cg.rise, cg.fall)})
    pulses = _templates(w, "lu_table_template", "escarp_pulse", ("related_pin_transition",),
                        {(len(idx),) for pw in view.pulse_widths for idx, _ in (pw.high, pw.low)})


    # Write cell, leakage, pg pins
    w.open(f'cell ("{view.name}")')
    w.attr("area", view.area_um2)
    if "clock_gating_integrated_cell" in view.groups:
        w.attr("clock_gating_integrated_cell", view.groups["clock_gating_integrated_cell"])
    if view.leakage is not None:
        lu = header.leakage_power_unit_w
        w.attr("cell_leakage_power", view.leakage["cell_leakage_power"] / lu)
        for g in view.leakage["leakage_power"]:
            w.open("leakage_power ()")
            w.attr("when", g["when"])
            w.attr("value", g["value"] / lu)
            w.close()
    power = next(p["name"] for p in view.pg_pins if p["pg_type"] == "primary_power")
    ground = next(p["name"] for p in view.pg_pins if p["pg_type"] == "primary_ground")
    for pg in view.pg_pins:
        w.open(f'pg_pin ("{pg["name"]}")')
        w.attr("pg_type", pg["pg_type"])
        w.attr("voltage_name", pg["name"])
        w.close()

    # Write the logic groups
    if "ff" in view.groups:
        ff = view.groups["ff"]
        w.open(f'ff ("{ff["names"][0]}", "{ff["names"][1]}")')
        w.attr("clocked_on", ff["clocked_on"])
        w.attr("next_state", ff["next_state"])
        w.close()
    if "latch" in view.groups:
        la = view.groups["latch"]
        w.open(f'latch ("{la["names"][0]}", "{la["names"][1]}")')
        w.attr("enable", la["enable"])
        w.attr("data_in", la["data_in"])
        w.close()
    if "statetable" in view.groups:
        st = view.groups["statetable"]
        w.open(f'statetable ("{" ".join(st["inputs"])}", "{" ".join(st["internal"])}")')
        w.attr("table", st["table"])
        w.close()

    # Write each pin
    for p in view.pins:
        w.open(f'pin ("{p["name"]}")')
        w.attr("direction", p["direction"])
        for key in ("clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin",
                    "function", "state_function", "internal_node"):
            if key in p:
                w.attr(key, p[key])
        if p["direction"] != "internal":
            w.attr("related_power_pin", power)
            w.attr("related_ground_pin", ground)
        for key, val in view.capacitance.get(p["name"], {}).items():
            if key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                w.attr(key, val / cu)
        if p["name"] in view.input_power:
            pw = view.input_power[p["name"]]
            w.open("internal_power ()")
            for k in ("rise_power", "fall_power"):
                t = pw[k]
                w.open(f"{k} ({powers[(len(t.index_1),)]})")
                w.line(f"index_1 ({_row([x / tu for x in t.index_1])}) ;")
                w.line(f"values ({_row([v / energy_unit for v in t.values])}) ;")
                w.close()
            w.close()
        for pin, related, tables in view.output_power:
            if pin != p["name"]:
                continue
            w.open("internal_power ()")
            w.attr("related_pin", related)
            for k in ("rise_power", "fall_power"):
                t = tables[k]
                _values_table(w, k, powers[(len(t.index_1), len(t.index_2))], t, tu, cu, energy_unit)
            w.close()
        for pw in view.pulse_widths:
            if pw.pin != p["name"]:
                continue
            w.open("timing ()")
            w.attr("related_pin", pw.pin)
            w.attr("timing_type", "min_pulse_width")
            for kind, (idx, vals) in (("rise_constraint", pw.high), ("fall_constraint", pw.low)):
                w.open(f"{kind} ({pulses[(len(idx),)]})")
                w.line(f"index_1 ({_row([x / tu for x in idx])}) ;")
                w.line(f"values ({_row([v / tu for v in vals])}) ;")
                w.close()
            w.close()
        for cg in view.constraints:
            if cg.pin != p["name"]:
                continue
            w.open("timing ()")
            w.attr("related_pin", cg.related_pin)
            w.attr("timing_type", cg.timing_type)
            for kind, t in (("rise_constraint", cg.rise), ("fall_constraint", cg.fall)):
                _table(w, kind, checks[(len(t.index_1), len(t.index_2))], t, tu, tu)
            w.close()
        for tg in view.timing:
            if tg.pin != p["name"]:
                continue
            w.open("timing ()")
            w.attr("related_pin", tg.related_pin)
            w.attr("timing_type", tg.timing_type)
            w.attr("timing_sense", tg.timing_sense)
            if tg.when:
                w.attr("when", tg.when)
            for kind in TABLE_KINDS:
                t = tg.tables[kind]
                _table(w, kind, delay[(len(t.index_1), len(t.index_2))], t, tu, cu)
            w.close()
        w.close()
    w.close()
    w.close()
    return "\n".join(w.lines) + "\n"
