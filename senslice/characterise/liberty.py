"""The Liberty view of one corner, written from the characterisation results."""

import math
from pathlib import Path

from senslice.characterise import cells as described
from senslice.characterise.jobs import load
from senslice.characterise.ngspice import SimulationError

LIBRARY = "senslice"
NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12


class LibertyError(Exception):
    pass


def _values(table, scale) -> list:
    rows = []
    for row in table:
        for value in row:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LibertyError(f"a table holds {value!r}, not a number")
        rows.append('"' + ", ".join(f"{value * scale:.6g}" for value in row) + '"')
    return rows


def _number(value, what) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{what} is {value!r}, not a number")
    return value


def _table(kind, template, table, scale, indent):
    pad = " " * indent
    rows = _values(table, scale)
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  values ( \\"]
    for index, row in enumerate(rows):
        lines.append(f"{pad}    {row}{', ' if index < len(rows) - 1 else ''}\\")
    lines[-1] = lines[-1][:-1]
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def _index(values):
    return '"' + ", ".join(f"{v:g}" for v in values) + '"'


def larger(first, second):
    """The larger of two constraint tables, entry by entry."""
    if len(first) != len(second) or any(len(a) != len(b) for a, b in zip(first, second)):
        raise LibertyError("two constraint tables differ in shape")
    return [[max(a, b) for a, b in zip(row_a, row_b)] for row_a, row_b in zip(first, second)]


def pulse_width(jobs, high, name=""):
    """The minimum CK pulse width, high or low, at which a capture of either level holds:
    the larger of the searches with D rising and D falling."""
    kinds = [f"pulse_{'high' if high else 'low'}_{edge}" for edge in ("rise", "fall")]
    return max(_number(jobs[kind]["width"], f"{name}: the {kind.replace('_', ' ')} width") for kind in kinds)


def _leakage(found, indent):
    pad = " " * indent
    lines = []
    values = []
    for state, watts in found:
        _number(watts, f"the leakage in state {state}")
        terms = [name if level else f"!{name}" for name, level in state.items()]
        lines += [f"{pad}leakage_power () {{", f'{pad}  when : "{" & ".join(terms)}";',
                  f"{pad}  value : {watts * PW:.6g};", f"{pad}}}"]
        values.append(watts)
    return [f"{pad}cell_leakage_power : {sum(values) / len(values) * PW:.6g};"] + lines


def _pg(indent):
    pad = " " * indent
    return [f"{pad}pg_pin (VDD) {{", f"{pad}  voltage_name : VDD;", f"{pad}  pg_type : primary_power;", f"{pad}}}",
            f"{pad}pg_pin (VSS) {{", f"{pad}  voltage_name : VSS;", f"{pad}  pg_type : primary_ground;", f"{pad}}}"]


def _capacitance(found, pad):
    rise, fall = _number(found["rise"], "a rise capacitance") * PF, _number(found["fall"], "a fall capacitance") * PF
    return [f"{pad}capacitance : {(rise + fall) / 2:.6g};", f"{pad}rise_capacitance : {rise:.6g};",
            f"{pad}fall_capacitance : {fall:.6g};"]


def _capacitance_range(values, pad):
    """The least and greatest capacitance of each edge over the states in which the
    pin can move, from (edge, farads) pairs. OpenSTA loads a driver with the least in
    a hold check and the greatest in a setup check."""
    lines = []
    for edge in ("rise", "fall"):
        found = [_number(value, f"a {edge} capacitance") * PF for kind, value in values if kind == edge]
        if not found:
            raise LibertyError(f"no {edge} capacitance in any state")
        lines.append(f"{pad}{edge}_capacitance_range ({min(found):.6g}, {max(found):.6g});")
    return lines


def _flip_flop_states(name, pin, states):
    """(edge, farads) of a flip-flop pin in every state of the pin run, which must be
    those of described.pin_states, each at least once."""
    if not isinstance(states, list) or not states:
        raise LibertyError(f"{name}: no capacitance of {pin} by state; run make characterise")
    found = set()
    for state in states:
        try:
            found.add(described.pin_label(dict(state, pin=pin)))
        except (KeyError, TypeError):
            raise LibertyError(f"{name}: a state of {pin} without its levels: {state!r}") from None
    wanted = {label for label in described.pin_states() if label[0] == pin}
    missing, strange = sorted(wanted - found, key=str), sorted(found - wanted, key=str)
    if missing:
        raise LibertyError(f"{name}: no capacitance of {pin} in the state {_state_text(missing[0])}; "
                           f"run make characterise")
    if strange:
        raise LibertyError(f"{name}: a capacitance of {pin} in the state {_state_text(strange[0])}, which the "
                           f"pin run does not reach")
    return [(state["edge"], state["capacitance"]) for state in states]


def _state_text(label):
    return f"{label[0]} {label[1]}, " + ", ".join(f"{key}={value}" for key, value in label[2:])


def _gate_states(name, pin, states, cell):
    """(edge, farads) of a gate's input at every level of the other inputs."""
    wanted = sorted(tuple(sorted(levels.items())) for levels in described.side_states(cell, pin))
    found = []
    for state in states if isinstance(states, list) else []:
        if isinstance(state, dict) and isinstance(state.get("sides"), dict):
            found.append(tuple(sorted(state["sides"].items())))
    if sorted(found) != wanted or len(found) != len(states):
        raise LibertyError(f"{name}: the capacitance of {pin} is not given once at each level of the other "
                           f"inputs; run make characterise")
    return [(edge, state[edge]) for state in states for edge in ("rise", "fall")]


def combinational_cell(name, data, area):
    info = described.describe(name)
    jobs = data["jobs"]
    lines = [f"  cell ({name}) {{", f"    area : {area:.6g};"]
    lines += _pg(4)
    lines += _leakage(jobs["leakage"], 4)
    for pin in info.inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input;", '      related_power_pin : "VDD";',
                  '      related_ground_pin : "VSS";']
        lines += _capacitance(jobs[f"arc_{pin}"]["capacitance"], "      ")
        states = _gate_states(name, pin, jobs[f"arc_{pin}"].get("capacitance_states"), info)
        if len(states) > 2:
            lines += _capacitance_range(states, "      ")
        lines.append("    }")
    lines += [f"    pin ({info.output}) {{", "      direction : output;", f'      function : "{info.function}";',
              '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
              f"      max_capacitance : {described.LOADS_PF[-1]:g};"]
    for pin in info.inputs:
        arc = jobs[f"arc_{pin}"]
        lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {arc['sense']};"]
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += _table(kind, "delay_template", arc[kind], NS, 8)
        lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        lines += _table("rise_power", "energy_template", arc["rise_energy"], PJ, 8)
        lines += _table("fall_power", "energy_template", arc["fall_energy"], PJ, 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def flip_flop_cell(name, data, area):
    jobs = data["jobs"]
    delay, pins = jobs["delay"], jobs["pins"]
    for pin in ("CK", "D"):
        for edge in ("rise_energy", "fall_energy"):
            _number(pins[pin][edge], f"{name}: the {edge.replace('_', ' ')} of {pin}")
    widths = {high: pulse_width(jobs, high, name) for high in (True, False)}
    lines = [f"  cell ({name}) {{", f"    area : {area:.6g};"]
    lines += _pg(4)
    lines += _leakage(jobs["leakage"], 4)
    lines += ["    ff (IQ, IQN) {", '      clocked_on : "CK";', '      next_state : "D";', "    }"]
    lines += ["    pin (CK) {", "      direction : input;", "      clock : true;", '      related_power_pin : "VDD";',
              '      related_ground_pin : "VSS";']
    lines += _capacitance(pins["CK"]["capacitance"], "      ")
    lines += _capacitance_range(_flip_flop_states(name, "CK", pins["CK"].get("states")), "      ")
    lines += [f"      min_pulse_width_high : {widths[True] * NS:.6g};",
              f"      min_pulse_width_low : {widths[False] * NS:.6g};",
              "      internal_power () {",
              f"        rise_power (scalar) {{ values (\"{pins['CK']['rise_energy'] * PJ:.6g}\"); }}",
              f"        fall_power (scalar) {{ values (\"{pins['CK']['fall_energy'] * PJ:.6g}\"); }}",
              "      }", "    }"]
    lines += ["    pin (D) {", "      direction : input;", '      related_power_pin : "VDD";',
              '      related_ground_pin : "VSS";']
    lines += _capacitance(pins["D"]["capacitance"], "      ")
    lines += _capacitance_range(_flip_flop_states(name, "D", pins["D"].get("states")), "      ")
    lines += ["      timing () {", '        related_pin : "CK";', "        timing_type : setup_rising;"]
    lines += _table("rise_constraint", "constraint_template", jobs["setup_rise"]["table"], NS, 8)
    lines += _table("fall_constraint", "constraint_template", jobs["setup_fall"]["table"], NS, 8)
    lines += ["      }", "      timing () {", '        related_pin : "CK";', "        timing_type : hold_rising;"]
    # a hold holds after an edge that captures and after one at which D already equals Q
    lines += _table("rise_constraint", "constraint_template",
                    larger(jobs["hold_rise"]["table"], jobs["still_rise"]["table"]), NS, 8)
    lines += _table("fall_constraint", "constraint_template",
                    larger(jobs["hold_fall"]["table"], jobs["still_fall"]["table"]), NS, 8)
    lines += ["      }", "      internal_power () {",
              f"        rise_power (scalar) {{ values (\"{pins['D']['rise_energy'] * PJ:.6g}\"); }}",
              f"        fall_power (scalar) {{ values (\"{pins['D']['fall_energy'] * PJ:.6g}\"); }}",
              "      }", "    }"]
    lines += ["    pin (Q) {", "      direction : output;", '      function : "IQ";', '      related_power_pin : "VDD";',
              '      related_ground_pin : "VSS";', f"      max_capacitance : {described.LOADS_PF[-1]:g};",
              "      timing () {", '        related_pin : "CK";', "        timing_type : rising_edge;",
              "        timing_sense : non_unate;"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += _table(kind, "delay_template", delay[kind], NS, 8)
    lines += ["      }", "      internal_power () {", '        related_pin : "CK";']
    lines += _table("rise_power", "energy_template", delay["rise_energy"], PJ, 8)
    lines += _table("fall_power", "energy_template", delay["fall_energy"], PJ, 8)
    lines += ["      }", "    }", "  }"]
    return lines


def library(corner_name: str, cell_names, areas: dict, build: Path) -> str:
    found = [load(build, corner_name, cell) for cell in cell_names]
    vdd, temp, process = found[0]["vdd"], found[0]["temp"], found[0]["process"]
    for data in found:
        if (data["vdd"], data["temp"], data["process"]) != (vdd, temp, process):
            raise LibertyError(f"{data['cell']} was characterised at another supply or temperature")
    condition = f"{process}_{vdd:g}V_{temp:g}C".replace(".", "p").replace("-", "m")
    lines = [f"library ({LIBRARY}_{corner_name}) {{",
             '  comment : "Generated by senslice.characterise.liberty from ngspice runs on the netlists '
             'that signoff extract writes; run make characterise. Do not edit.";',
             "  delay_model : table_lookup;", "  in_place_swap_mode : match_footprint;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1pW";',
             "  capacitive_load_unit (1, pf);",
             f"  nom_process : 1;", f"  nom_temperature : {temp:g};", f"  nom_voltage : {vdd:g};",
             f"  voltage_map (VDD, {vdd:g});", "  voltage_map (VSS, 0);",
             f"  operating_conditions ({condition}) {{", "    process : 1;", f"    temperature : {temp:g};",
             f"    voltage : {vdd:g};", "  }", f"  default_operating_conditions : {condition};"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["  slew_derate_from_library : 1;", "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
              "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
              f"  default_max_transition : {described.SLEWS_NS[-1]:g};"]
    lines += ["  lu_table_template (delay_template) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_index(described.SLEWS_NS)});",
              f"    index_2 ({_index(described.LOADS_PF)});", "  }",
              "  power_lut_template (energy_template) {", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_index(described.SLEWS_NS)});",
              f"    index_2 ({_index(described.LOADS_PF)});", "  }",
              "  lu_table_template (constraint_template) {", "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;", f"    index_1 ({_index(described.CONSTRAINT_SLEWS_NS)});",
              f"    index_2 ({_index(described.CONSTRAINT_SLEWS_NS)});", "  }"]
    for data in found:
        name = data["cell"]
        if name not in areas:
            raise LibertyError(f"no area for {name}")
        if isinstance(described.describe(name), described.FlipFlop):
            lines += flip_flop_cell(name, data, areas[name])
        else:
            lines += combinational_cell(name, data, areas[name])
    lines.append("}")
    return "\n".join(lines) + "\n"


def areas_from_lef(lef_dir: Path, cell_names) -> dict:
    """Each cell's area in um2, from the SIZE of its committed LEF."""
    found = {}
    for name in cell_names:
        path = Path(lef_dir) / f"{name}.lef"
        if not path.is_file():
            raise LibertyError(f"{path}: no LEF, so no area for {name}")
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                found[name] = float(words[1]) * float(words[3])
        if name not in found:
            raise LibertyError(f"{path}: no SIZE line")
    return found


def write(corner_name: str, cell_names, lef_dir: Path, build: Path, out: Path) -> Path:
    try:
        text = library(corner_name, cell_names, areas_from_lef(lef_dir, cell_names), build)
    except SimulationError as error:
        raise LibertyError(str(error)) from None
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
