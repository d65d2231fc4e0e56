from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..cell.model import CellModel
from . import header


class LibertyError(Exception):
    """A value of a cell or of the library that cannot be written as a Liberty number."""


def _number(value, where: str) -> str:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise LibertyError(f"{where}: {number} is not a finite number")
    if abs(number) < 1e-4:
        return "0"
    return f"{number:.4f}".rstrip("0").rstrip(".")


def as_written(value, where: str) -> float:
    """A value as the Liberty holds it, four decimals at most."""
    return float(_number(value, where))


def _index(values, where: str) -> str:
    return '"' + ", ".join(_number(value, where) for value in values) + '"'


def _values(table: np.ndarray, pad: str, where: str) -> str:
    rows = [_index(row, where) for row in np.atleast_2d(table)]
    return f"values ( \\\n{pad}  " + f", \\\n{pad}  ".join(rows) + f" \\\n{pad});"


def _table(kind: str, template: str, index_1, index_2, table, pad: str, where: str,
           attributes: tuple = ()) -> list[str]:
    where = f"{where} {kind}"
    shape = np.shape(table)
    if shape != (len(index_1), len(index_2)):
        raise LibertyError(f"{where}: values of shape {shape} do not fit the index "
                           f"({len(index_1)}, {len(index_2)})")
    return [f"{pad}{kind} ({template}) {{"] + [f"{pad}  {a};" for a in attributes] + [
            f"{pad}  index_1 ({_index(index_1, where + ' index_1')});",
            f"{pad}  index_2 ({_index(index_2, where + ' index_2')});",
            f"{pad}  {_values(table, pad + '  ', where + ' values')}",
            f"{pad}}}"]


def _vector_table(kind: str, template: str, index_1, values, pad: str, where: str) -> list[str]:
    where = f"{where} {kind}"
    shape = np.shape(values)
    if shape != (len(index_1),):
        raise LibertyError(f"{where}: values of shape {shape} do not fit the index ({len(index_1)},)")
    return [f"{pad}{kind} ({template}) {{",
            f"{pad}  index_1 ({_index(index_1, where + ' index_1')});",
            f"{pad}  values ({_index(values, where + ' values')});",
            f"{pad}}}"]


def _templates(cells: list[CellModel]) -> tuple[dict, list[str]]:
    """One template per distinct index, named by its size."""
    names, lines = {}, []

    def add(key, name, variables, index, where):
        if key in names:
            return
        if name in names.values():
            name += f"_{len(names)}"
        names[key] = name
        group = "power_lut_template" if key[0] == "power" else "lu_table_template"
        lines.append(f"  {group} ({name}) {{")
        lines.extend(f"    variable_{n + 1} : {variable};" for n, variable in enumerate(variables))
        lines.extend(f"    index_{n + 1} ({_index(axis, f'{where} index_{n + 1}')});"
                     for n, axis in enumerate(index))
        lines.append("  }")

    for c in cells:
        where = f"cell {c.name}"
        add(("delay", tuple(c.slews), tuple(c.loads)), f"delay_template_{len(c.slews)}x{len(c.loads)}",
            ("input_net_transition", "total_output_net_capacitance"), (c.slews, c.loads),
            f"{where}, delay")
        for key, (index_1, index_2) in c.constraint_index.items():
            add(("constraint", tuple(index_1), tuple(index_2)),
                f"constraint_template_{len(index_1)}x{len(index_2)}",
                ("constrained_pin_transition", "related_pin_transition"), (index_1, index_2),
                f"{where}, {' '.join(key)}")
        for key, slews in c.pulse_index.items():
            add(("mpw", tuple(slews), ()), f"mpw_constraint_template_{len(slews)}",
                ("constrained_pin_transition",), (slews,), f"{where}, min_pulse_width {' '.join(key)}")
        for key, (index_1, index_2) in c.sigma_index.items():
            if isinstance(key, tuple):
                add(("constraint", tuple(index_1), tuple(index_2)),
                    f"constraint_template_{len(index_1)}x{len(index_2)}",
                    ("constrained_pin_transition", "related_pin_transition"), (index_1, index_2),
                    f"{where}, ocv_sigma {' '.join(key)}")
            else:
                add(("delay", tuple(index_1), tuple(index_2)), f"delay_template_{len(index_1)}x{len(index_2)}",
                    ("input_net_transition", "total_output_net_capacitance"), (index_1, index_2),
                    f"{where}, ocv_sigma {key}")
        add(("power", tuple(c.slews), tuple(c.loads)), f"power_template_{len(c.slews)}x{len(c.loads)}",
            ("input_transition_time", "total_output_net_capacitance"), (c.slews, c.loads),
            f"{where}, internal_power")
    return names, lines


SIGMA_TYPE = "sigma_type : early_and_late"


def _sigma(c: CellModel, key, kind: str, templates: dict, pad: str, where: str) -> list[str]:
    """The LVF table of one NLDM table (ocv_sigma_<kind>), when the cell has its sigma."""
    if key not in c.sigma:
        return []
    index_1, index_2 = c.sigma_index[key]
    family = "constraint" if isinstance(key, tuple) else "delay"
    if np.any(np.asarray(c.sigma[key], dtype=float) < 0):
        raise LibertyError(f"{where} ocv_sigma_{kind}: a sigma below 0")
    return _table(f"ocv_sigma_{kind}", templates[(family, tuple(index_1), tuple(index_2))], index_1,
                  index_2, c.sigma[key], pad, where, (SIGMA_TYPE,))


def _state_when(d: int, stored: int, c: CellModel) -> str:
    """D and the stored value as a Liberty condition. The output pin is the inverse of the stored."""
    return ("" if d else "!") + c.data + " & " + ("!" if stored else "") + c.out


def _when(clk: int, d: int, q: int, c: CellModel) -> str:
    """A state as a Liberty condition, the clock's level first."""
    return ("" if clk else "!") + c.clock + " & " + _state_when(d, q, c)


def _leakage(c: CellModel) -> list[str]:
    if not c.leakage:
        raise LibertyError(f"cell {c.name} has no leakage state")

    # each state first, so that a bad value is named by its state
    states, total = [], 0.0
    for state in c.leakage:
        when = _when(state["clk"], state["d"], state["q"], c)
        value = _number(state["power_pw"], f"cell {c.name}, leakage_power ({when}) value")
        states += ["    leakage_power () {", f'      when : "{when}";', f"      value : {value};", "    }"]
        total += float(state["power_pw"])

    average = _number(total / len(c.leakage), f"cell {c.name}, cell_leakage_power")
    return [f"    cell_leakage_power : {average};"] + states


def _pin_power(c: CellModel, pin: str, where: str) -> list[str]:
    """The pin's internal_power groups, each under the when of its states (udalshift.cell.power):
    the clock's rise_power is measured where D matches the stored value and is 0 where the edge
    stores a new one, because the output's arcs hold the whole energy of an edge that moves the
    output. Exactly one group holds in every state."""
    lines = []
    for group in c.pin_power[pin]:
        energy = {kind: _number(group[kind], f"{where}, internal_power {kind}")
                  for kind in ("rise_power", "fall_power")}
        lines.append("      internal_power () {")
        if group["states"] is not None:
            terms = [_state_when(d, stored, c) for d, stored in group["states"]]
            when = terms[0] if len(terms) == 1 else " | ".join(f"({t})" for t in terms)
            lines.append(f'        when : "{when}";')
        lines += [f'        rise_power (scalar) {{ values ("{energy["rise_power"]}"); }}',
                  f'        fall_power (scalar) {{ values ("{energy["fall_power"]}"); }}', "      }"]
    return lines


def _input_pin(c: CellModel, pin: str, templates: dict) -> list[str]:
    where = f"cell {c.name}, pin {pin}"
    capacitance = c.caps[pin]
    rise = _number(capacitance["rise_capacitance"], f"{where}, rise_capacitance")
    fall = _number(capacitance["fall_capacitance"], f"{where}, fall_capacitance")
    largest = max(capacitance["rise_capacitance"], capacitance["fall_capacitance"])

    # pin attributes
    lines = [f"    pin ({pin}) {{", "      direction : input;"]
    if pin == c.clock:
        lines.append("      clock : true;")
    lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      capacitance : {_number(largest, f'{where}, capacitance')};",
              f"      rise_capacitance : {rise};",
              f"      fall_capacitance : {fall};",
              f"      max_transition : {_number(max(c.slews), f'{where}, max_transition')};"]

    # minimum pulse width, without the tables left out (their check missed after growing)
    if pin == c.clock:
        for when in ("D", "!D"):
            kept = [k for k in ("rise_constraint", "fall_constraint") if (k, when) in c.pulse_width]
            if not kept:
                continue
            lines += ["      timing () {", f'        related_pin : "{c.clock}";',
                      "        timing_type : min_pulse_width;", f'        when : "{when}";',
                      f'        sdf_cond : "{when.replace("!", "~")}";']
            for constraint in kept:
                slews = c.pulse_index[(constraint, when)]
                lines += _vector_table(constraint, templates[("mpw", tuple(slews), ())], slews,
                                       c.pulse_width[(constraint, when)], "        ",
                                       f"{where}, min_pulse_width ({when})")
            lines.append("      }")

    # input pin power
    lines += _pin_power(c, pin, where)

    # setup and hold, without the tables left out
    if pin == c.data:
        for timing_type in ("setup_rising", "hold_rising"):
            kept = [k for k in ("rise_constraint", "fall_constraint") if (timing_type, k) in c.constraints]
            if not kept:
                continue
            lines += ["      timing () {", f'        related_pin : "{c.clock}";',
                      f"        timing_type : {timing_type};"]
            for constraint in kept:
                index_1, index_2 = c.constraint_index[(timing_type, constraint)]
                lines += _table(constraint, templates[("constraint", tuple(index_1), tuple(index_2))],
                                index_1, index_2, c.constraints[(timing_type, constraint)], "        ",
                                f"{where}, {timing_type}")
                lines += _sigma(c, (timing_type, constraint), constraint, templates, "        ",
                                f"{where}, {timing_type}")
            lines.append("      }")

    lines.append("    }")
    return lines


def _output_pin(c: CellModel, templates: dict) -> list[str]:
    where = f"cell {c.name}, pin {c.out}"
    delay_template = templates[("delay", tuple(c.slews), tuple(c.loads))]
    power_template = templates[("power", tuple(c.slews), tuple(c.loads))]

    # pin attributes
    lines = [f"    pin ({c.out}) {{", "      direction : output;", '      function : "IQN";',
             "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
             f"      max_capacitance : {_number(max(c.loads), f'{where}, max_capacitance')};"]

    # clock to output
    lines += ["      timing () {", f'        related_pin : "{c.clock}";',
              "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += _table(kind, delay_template, c.slews, c.loads, c.delay[kind], "        ",
                        f"{where}, rising_edge")
        lines += _sigma(c, kind, kind, templates, "        ", f"{where}, rising_edge")
    lines.append("      }")

    # output power
    lines += ["      internal_power () {", f'        related_pin : "{c.clock}";']
    for kind in ("rise_power", "fall_power"):
        lines += _table(kind, power_template, c.slews, c.loads, c.output_power[kind], "        ",
                        f"{where}, internal_power")
    lines += ["      }", "    }"]
    return lines


def cell_lines(c: CellModel, templates: dict) -> list[str]:
    _number(c.area, f"cell {c.name}, area")
    lines = [f"  cell ({c.name}) {{", f"    area : {c.area:g};"]
    lines += _leakage(c)

    # supplies and state
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }",
              "    ff (IQ, IQN) {", f'      clocked_on : "{c.clock}";', f'      next_state : "{c.data}";',
              "    }"]

    # pins
    for pin in (c.clock, c.data):
        lines += _input_pin(c, pin, templates)
    lines += _output_pin(c, templates)
    lines.append("  }")
    return lines


def library(name: str, comment: list[str], kit_header: dict, corner: str, temp: float, vdd: float,
            cells: list[CellModel]) -> str:
    where = f"library {name}"
    temperature = _number(temp, f"{where}, temperature")
    voltage = _number(vdd, f"{where}, voltage")
    conditions = f"PVT_{str(vdd).replace('.', 'P')}V_{str(int(temp)).replace('-', 'M')}C"

    # units
    lines = ["/*"] + [f" * {line}" for line in comment] + [" */", f"library ({name}) {{",
                                                            "  delay_model : table_lookup;"]
    lines += [f'  {key} : "{kit_header[key]}";' for key in header.UNITS]
    load_unit = kit_header["capacitive_load_unit"]
    lines += [f"  capacitive_load_unit ({_number(load_unit[0], f'{where}, capacitive_load_unit')}, "
              f"{load_unit[1]});",
              f"  voltage_map (VDD, {voltage});", "  voltage_map (VSS, 0);"]

    # thresholds and operating conditions
    lines += [f"  {key} : {_number(kit_header[key], f'{where}, {key}')};" for key in header.THRESHOLDS]
    lines += ["  nom_process : 1;", f"  nom_temperature : {temperature};", f"  nom_voltage : {voltage};",
              f"  operating_conditions ({conditions}) {{", "    process : 1;",
              f"    temperature : {temperature};", f"    voltage : {voltage};", "  }",
              f"  default_operating_conditions : {conditions};"]

    # templates and cells
    templates, template_lines = _templates(cells)
    lines += template_lines
    for c in cells:
        lines += cell_lines(c, templates)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
