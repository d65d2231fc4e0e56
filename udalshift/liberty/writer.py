"""Write one Liberty library per corner: the header read from the kit, then each characterised cell
with its NLDM delay and transition tables, setup, hold and min_pulse_width tables, pin capacitances,
leakage per state and internal power."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from ..cell.model import CellModel
from . import header


def _fmt(x: float) -> str:
    return f"{x:.4f}".rstrip("0").rstrip(".") if abs(x) >= 1e-4 else "0"


def _index(values) -> str:
    return '"' + ", ".join(_fmt(v) for v in values) + '"'


def _values(table: np.ndarray, pad: str) -> str:
    rows = [_index(r) for r in np.atleast_2d(table)]
    return f"values ( \\\n{pad}  " + f", \\\n{pad}  ".join(rows) + f" \\\n{pad});"


def _table(kind: str, template: str, i1, i2, table, pad: str) -> list[str]:
    return [f"{pad}{kind} ({template}) {{",
            f"{pad}  index_1 ({_index(i1)});",
            f"{pad}  index_2 ({_index(i2)});",
            f"{pad}  {_values(table, pad + '  ')}",
            f"{pad}}}"]


def _templates(cells: list[CellModel]) -> tuple[dict, list[str]]:
    """One template per distinct index; names say their size."""
    names, lines = {}, []

    def add(key, name, variables, index):
        if key in names:
            return
        if name in names.values():
            name += f"_{len(names)}"
        names[key] = name
        lines.append(f"  {'power_lut_template' if key[0] == 'power' else 'lu_table_template'} ({name}) {{")
        lines.extend(f"    variable_{n + 1} : {v};" for n, v in enumerate(variables))
        lines.extend(f"    index_{n + 1} ({_index(i)});" for n, i in enumerate(index))
        lines.append("  }")

    for c in cells:
        add(("delay", tuple(c.slews), tuple(c.loads)), f"delay_template_{len(c.slews)}x{len(c.loads)}",
            ("input_net_transition", "total_output_net_capacitance"), (c.slews, c.loads))
        for slews in c.constraint_index.values():
            add(("constraint", tuple(slews), tuple(slews)), f"constraint_template_{len(slews)}x{len(slews)}",
                ("constrained_pin_transition", "related_pin_transition"), (slews, slews))
        for slews in c.pulse_index.values():
            add(("mpw", tuple(slews), ()), f"mpw_constraint_template_{len(slews)}",
                ("constrained_pin_transition",), (slews,))
        add(("power", tuple(c.slews), tuple(c.loads)), f"power_template_{len(c.slews)}x{len(c.loads)}",
            ("input_transition_time", "total_output_net_capacitance"), (c.slews, c.loads))
    return names, lines


def _when(clk: int, d: int, q: int, c: CellModel) -> str:
    """A state as a Liberty condition; the output is the inverse of the stored value."""
    return " & ".join([("" if clk else "!") + c.clock, ("" if d else "!") + c.data,
                       ("!" if q else "") + c.out])


def _table1(kind: str, template: str, i1, values, pad: str) -> list[str]:
    return [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({_index(i1)});",
            f"{pad}  values ({_index(values)});", f"{pad}}}"]


def cell_lines(c: CellModel, templates: dict) -> list[str]:
    delay_template = templates[("delay", tuple(c.slews), tuple(c.loads))]
    power_template = templates[("power", tuple(c.slews), tuple(c.loads))]
    leak = [s["power_pw"] for s in c.leakage]
    out = [f"  cell ({c.name}) {{", f"    area : {c.area:g};",
           f"    cell_leakage_power : {_fmt(sum(leak) / len(leak))};"]
    for s in c.leakage:
        out += ["    leakage_power () {", f'      when : "{_when(s["clk"], s["d"], s["q"], c)}";',
                f"      value : {_fmt(s['power_pw'])};", "    }"]
    out += [
           "    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
           "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }",
           "    ff (IQ, IQN) {", f'      clocked_on : "{c.clock}";', f'      next_state : "{c.data}";', "    }"]
    for pin in (c.clock, c.data):
        cap = c.caps[pin]
        out += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == c.clock:
            out.append("      clock : true;")
        out += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                f"      capacitance : {_fmt(max(cap.values()))};",
                f"      rise_capacitance : {_fmt(cap['rise_capacitance'])};",
                f"      fall_capacitance : {_fmt(cap['fall_capacitance'])};",
                f"      max_transition : {_fmt(max(c.slews))};"]
        if pin == c.clock:
            for when in ("D", "!D"):
                out += ["      timing () {", f'        related_pin : "{c.clock}";',
                        "        timing_type : min_pulse_width;", f'        when : "{when}";',
                        f'        sdf_cond : "{when.replace("!", "~")}";']
                for constraint in ("rise_constraint", "fall_constraint"):
                    slews = c.pulse_index[(constraint, when)]
                    out += _table1(constraint, templates[("mpw", tuple(slews), ())], slews,
                                   c.pulse_width[(constraint, when)], "        ")
                out.append("      }")
        pp = c.pin_power[pin]
        out += ["      internal_power () {",
                f"        rise_power (scalar) {{ values (\"{_fmt(pp['rise_power'])}\"); }}",
                f"        fall_power (scalar) {{ values (\"{_fmt(pp['fall_power'])}\"); }}",
                "      }"]
        if pin == c.data:
            for timing_type in ("setup_rising", "hold_rising"):
                out += ["      timing () {", f'        related_pin : "{c.clock}";',
                        f"        timing_type : {timing_type};"]
                for constraint in ("rise_constraint", "fall_constraint"):
                    slews = c.constraint_index[(timing_type, constraint)]
                    out += _table(constraint, templates[("constraint", tuple(slews), tuple(slews))],
                                  slews, slews, c.constraints[(timing_type, constraint)], "        ")
                out.append("      }")
        out.append("    }")
    out += [f"    pin ({c.out}) {{", "      direction : output;", '      function : "IQN";',
            "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
            f"      max_capacitance : {_fmt(max(c.loads))};",
            "      timing () {", f'        related_pin : "{c.clock}";',
            "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        out += _table(kind, delay_template, c.slews, c.loads, c.delay[kind], "        ")
    out += ["      }", "      internal_power () {", f'        related_pin : "{c.clock}";']
    for kind in ("rise_power", "fall_power"):
        out += _table(kind, power_template, c.slews, c.loads, c.output_power[kind], "        ")
    out += ["      }", "    }", "  }"]
    return out


def library(name: str, comment: list[str], kit_header: dict, corner: str, temp: float, vdd: float,
            cells: list[CellModel]) -> str:
    cond = f"PVT_{str(vdd).replace('.', 'P')}V_{str(int(temp)).replace('-', 'M')}C"
    cap_unit = kit_header["capacitive_load_unit"]
    lines = ["/*"] + [f" * {c}" for c in comment] + [" */", f"library ({name}) {{",
             "  delay_model : table_lookup;",
             f'  time_unit : "{kit_header["time_unit"]}";',
             f'  voltage_unit : "{kit_header["voltage_unit"]}";',
             f'  current_unit : "{kit_header["current_unit"]}";',
             f'  leakage_power_unit : "{kit_header["leakage_power_unit"]}";',
             f'  pulling_resistance_unit : "{kit_header["pulling_resistance_unit"]}";',
             f"  capacitive_load_unit ({_fmt(cap_unit[0])}, {cap_unit[1]});",
             f"  voltage_map (VDD, {_fmt(vdd)});", "  voltage_map (VSS, 0);"]
    for key in header.THRESHOLDS:
        lines.append(f"  {key} : {_fmt(kit_header[key])};")
    lines += ["  nom_process : 1;", f"  nom_temperature : {_fmt(temp)};", f"  nom_voltage : {_fmt(vdd)};",
              f"  operating_conditions ({cond}) {{", "    process : 1;",
              f"    temperature : {_fmt(temp)};", f"    voltage : {_fmt(vdd)};", "  }",
              f"  default_operating_conditions : {cond};"]
    templates, tlines = _templates(cells)
    lines += tlines
    for c in cells:
        lines += cell_lines(c, templates)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
