"""POCV timing of a three-cell chain"""

import itertools
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty

from .project import ROOT

STA_SCRIPT = ROOT / "sta" / "pocv_chain.tcl"
STA_TIMEOUT = 300
QUANTILE = 3.0
STAGES = 3
SIDES = {"max": "late", "min": "early"}
TRANSITIONS = ("rise", "fall")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class ChainError(Exception):
    pass


# Tables

@dataclass
class Table:
    slews: tuple
    loads: tuple
    values: tuple

    def lookup(self, slew, load):
        """Bilinear in both indices, extrapolated along the first or last interval."""
        slew_low, slew_fraction = _interval(self.slews, slew)
        load_low, load_fraction = _interval(self.loads, load)
        slew_high = min(slew_low + 1, len(self.slews) - 1)
        load_high = min(load_low + 1, len(self.loads) - 1)
        rows = self.values
        return ((1 - slew_fraction) * (1 - load_fraction) * rows[slew_low][load_low]
                + (1 - slew_fraction) * load_fraction * rows[slew_low][load_high]
                + slew_fraction * (1 - load_fraction) * rows[slew_high][load_low]
                + slew_fraction * load_fraction * rows[slew_high][load_high])


def _interval(axis, value):
    """Lower point of the interval that holds value, and the fraction across it."""
    if len(axis) == 1:
        return 0, 0.0
    low = 0
    while low < len(axis) - 2 and value >= axis[low + 1]:
        low += 1
    return low, (value - axis[low]) / (axis[low + 1] - axis[low])


def _text(value):
    return str(getattr(value, "value", value)).strip()


def _numbers(text, where):
    numbers = []
    for item in _text(text).split(","):
        if not NUMBER.match(item.strip()):
            raise ChainError(f"{where}: '{item.strip()}' is not a number")
        numbers.append(float(item))
    return numbers


def _axis(group, name, template, where):
    value = group.get(name)
    if value is None and template is not None:
        value = template.get(name)
    if value is None:
        raise ChainError(f"{where}: no {name}")
    items = value if isinstance(value, list) else [value]
    if len(items) != 1:
        raise ChainError(f"{where}: {name} holds {len(items)} strings")
    axis = _numbers(items[0], f"{where} {name}")
    if any(high <= low for low, high in zip(axis, axis[1:])):
        raise ChainError(f"{where}: {name} does not increase")
    return tuple(axis)


def read_table(group, templates, where):
    """A slew by load table of a Liberty group, refused if any row or number is wrong."""
    template = templates.get(_text(group.args[0])) if group.args else None
    if template is not None:
        variables = (_text(template.get("variable_1")), _text(template.get("variable_2")))
        if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
            raise ChainError(f"{where}: template {_text(group.args[0])} is indexed by "
                             f"{variables}, not ({SLEW_VARIABLE}, {LOAD_VARIABLE})")
    slews = _axis(group, "index_1", template, where)
    loads = _axis(group, "index_2", template, where)
    rows = group.get("values")
    if rows is None:
        raise ChainError(f"{where}: no values")
    rows = rows if isinstance(rows, list) else [rows]
    if len(rows) != len(slews):
        raise ChainError(f"{where}: {len(rows)} rows for {len(slews)} slews")
    values = []
    for number, row in enumerate(rows, 1):
        row = _numbers(row, f"{where} row {number}")
        if len(row) != len(loads):
            raise ChainError(f"{where} row {number}: {len(row)} values for {len(loads)} loads")
        values.append(tuple(row))
    return Table(slews, loads, tuple(values))


# Boolean expressions of function and when

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'&*|+^()]))")


def _tokens(expression):
    tokens, position = [], 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise ChainError(f"cannot read '{expression}' at '{text[position:]}'")
        name, constant, symbol = match.groups()
        tokens.append(("name", name) if name else ("constant", constant) if constant
                      else ("symbol", symbol))
        position = match.end()
    return tokens


def evaluate(expression, values):
    """Value (0 or 1) of a Liberty boolean expression with the named pins set."""
    tokens = _tokens(expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = exclusive()
        while peek() in (("symbol", "|"), ("symbol", "+")):
            take()
            value |= exclusive()
        return value

    def exclusive():
        value = both()
        while peek() == ("symbol", "^"):
            take()
            value ^= both()
        return value

    def both():
        value = inverted()
        while True:
            kind, text = peek()
            if (kind, text) in (("symbol", "&"), ("symbol", "*")):
                take()
            elif not (kind in ("name", "constant") or text in ("!", "(")):
                return value
            value &= inverted()

    def inverted():
        if peek() == ("symbol", "!"):
            take()
            return 1 - inverted()
        value = single()
        while peek() == ("symbol", "'"):
            take()
            value = 1 - value
        return value

    def single():
        kind, text = take() if position < len(tokens) else (None, None)
        if kind == "name":
            if text not in values:
                raise ChainError(f"'{expression}' names {text}, which has no value")
            return values[text]
        if kind == "constant":
            return int(text)
        if text == "(":
            value = either()
            if peek() != ("symbol", ")"):
                raise ChainError(f"unbalanced parentheses in '{expression}'")
            take()
            return value
        raise ChainError(f"cannot read '{expression}'")

    value = either()
    if position != len(tokens):
        raise ChainError(f"cannot read '{expression}' past token {position}")
    return value


def equivalent(first, second, pins):
    """Whether two expressions agree for every value of the pins."""
    return all(evaluate(first or "1", dict(zip(pins, bits))) == evaluate(second or "1",
                                                                          dict(zip(pins, bits)))
               for bits in itertools.product((0, 1), repeat=len(pins)))


# Library

@dataclass
class Arc:
    input: str
    output: str
    when: str
    tables: dict
    sigmas: dict

    def carries_lvf(self):
        return all(f"cell_{rf}" in self.tables and f"{rf}_transition" in self.tables
                   and (f"ocv_sigma_cell_{rf}", side) in self.sigmas
                   for rf in TRANSITIONS for side in SIDES.values())


@dataclass
class Cell:
    name: str
    inputs: dict
    outputs: dict
    arcs: list = field(default_factory=list)


def read_library(path):
    """Cells, pins and combinational arcs of a Liberty file, read with liberty-parser."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"Liberty file {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, ExceptionWithLineNum, UnicodeDecodeError) as error:
        raise ChainError(f"cannot parse {path}: {error}") from None
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    cells = {}
    for group in library.get_groups("cell"):
        name = _text(group.args[0])
        inputs, outputs, arcs = {}, {}, []
        for pin in group.get_groups("pin"):
            pin_name = _text(pin.args[0])
            direction = _text(pin.get("direction", ""))
            if direction == "input":
                capacitance = pin.get("capacitance", 0)
                inputs[pin_name] = {
                    rf: _numbers(pin.get(f"{rf}_capacitance", capacitance),
                                 f"{name} pin {pin_name} {rf}_capacitance")[0]
                    for rf in TRANSITIONS}
            elif direction == "output":
                outputs[pin_name] = _text(pin.get("function", ""))
                for timing in pin.get_groups("timing"):
                    if _text(timing.get("timing_type", "combinational")) != "combinational":
                        continue
                    where = f"{name} {_text(timing.get('related_pin'))} to {pin_name}"
                    tables, sigmas = {}, {}
                    for table in timing.groups:
                        kind = table.group_name
                        if kind in ("cell_rise", "cell_fall", "rise_transition",
                                    "fall_transition"):
                            tables[kind] = read_table(table, templates, f"{where} {kind}")
                        elif kind.startswith("ocv_sigma_"):
                            side = _text(table.get("sigma_type", "early_and_late"))
                            for one in (("early", "late") if side == "early_and_late"
                                        else (side,)):
                                sigmas[(kind, one)] = read_table(table, templates,
                                                                 f"{where} {kind} {one}")
                    arcs.append(Arc(_text(timing.get("related_pin")), pin_name,
                                    _text(timing.get("when", "")), tables, sigmas))
        cells[name] = Cell(name, inputs, outputs, arcs)
    if not cells:
        raise ChainError(f"{path} holds no cells")
    return cells


def find_arc(cell, input_pin, output_pin, when):
    """The one arc of a library cell between the pins whose when is equivalent to the given one."""
    pins = list(cell.inputs)
    arcs = [arc for arc in cell.arcs
            if arc.input == input_pin and arc.output == output_pin and equivalent(arc.when, when, pins)]
    if len(arcs) != 1:
        raise ChainError(f"{len(arcs)} library arcs of {cell.name} match {input_pin} to {output_pin} "
                         f"when '{when}'")
    return arcs[0]


# Chain

@dataclass
class Stage:
    cell: str
    input: str
    output: str
    ties: dict
    arc: Arc
    alternatives: int


def _stage(cell, pin):
    """The first tie of the other inputs that leaves one enabled arc from pin, or None."""
    if len(cell.outputs) != 1:
        return None
    output, function = next(iter(cell.outputs.items()))
    arcs = [arc for arc in cell.arcs if arc.input == pin and arc.output == output]
    if not arcs or not function:
        return None
    sides = [name for name in cell.inputs if name != pin]
    for bits in itertools.product((1, 0), repeat=len(sides)):
        ties = dict(zip(sides, bits))
        low, high = (evaluate(function, {**ties, pin: value}) for value in (0, 1))
        if low == high:
            continue
        enabled = [arc for arc in arcs
                   if all(evaluate(arc.when or "1", {**ties, pin: value}) for value in (0, 1))]
        if len(enabled) == 1 and enabled[0].carries_lvf():
            return Stage(cell.name, pin, output, ties, enabled[0], len(arcs))
    return None


def choose_stages(cells, count=STAGES):
    """Three stages of cells that carry ocv_sigma tables, a cell repeated if too few do.

    A cell with more than one arc from its chain input goes last. OpenSTA takes
    the slew of a pin as the worst over every arc into it, an arc disabled by
    the tie included, so such a cell early in the chain would change the next
    stage's input slew.
    """
    found = []
    for name in sorted(cells):
        for pin in cells[name].inputs:
            stage = _stage(cells[name], pin)
            if stage is not None:
                found.append(stage)
                break
    if not found:
        raise ChainError("no cell has an arc with early and late ocv_sigma_cell tables")
    ranked = sorted(found, key=lambda stage: (stage.alternatives > 1, stage.cell))
    chosen = [ranked[number % len(ranked)] for number in range(count)]
    return sorted(chosen, key=lambda stage: stage.alternatives > 1)


def write_netlist(stages, path, top="pocv_chain"):
    """Verilog of the chain, each side input tied to a constant."""
    lines = [f"module {top} (chain_in, chain_out);", "  input chain_in;", "  output chain_out;"]
    nets = ["chain_in"] + [f"net{number}" for number in range(1, len(stages))] + ["chain_out"]
    if len(stages) > 1:
        lines.append(f"  wire {', '.join(nets[1:-1])};")
    for number, stage in enumerate(stages, 1):
        connections = [f".{stage.input}({nets[number - 1]})"]
        connections += [f".{pin}(1'b{value})" for pin, value in stage.ties.items()]
        connections.append(f".{stage.output}({nets[number]})")
        lines.append(f"  {stage.cell} stage{number} ({', '.join(connections)});")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")
    return top


# OpenSTA run

RECORDS = {
    "chain": {"top", "input", "output", "input_slew", "output_load", "pocv_mode",
              "pocv_quantile"},
    "stage": {"analysis", "output", "index", "instance", "cell", "from", "to", "from_edge",
              "to_edge", "when", "input_slew", "load", "delay", "sigma", "slew", "slew_sigma",
              "arrival_mean", "arrival_sigma"},
    "path": {"analysis", "output", "stages", "arrival", "arrival_mean", "arrival_sigma"},
}
NUMBERS = {"input_slew", "output_load", "pocv_quantile", "load", "delay", "sigma", "slew",
           "slew_sigma", "arrival", "arrival_mean", "arrival_sigma"}
COUNTS = {"index", "stages"}


def parse_report(text):
    """Records of pocv_chain.tcl, refused on any line that is not one."""
    header, stages, paths, ended = None, {}, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        if ended:
            raise ChainError(f"line {number} follows 'end': {line}")
        if line == "end":
            ended = True
            continue
        kind, _, rest = line.partition(" ")
        if kind not in RECORDS:
            raise ChainError(f"line {number} is not a record: {line}")
        record = {}
        for item in rest.split():
            key, equals, value = item.partition("=")
            if not equals or key in record:
                raise ChainError(f"line {number}: cannot read '{item}'")
            if key in NUMBERS:
                if not NUMBER.match(value):
                    raise ChainError(f"line {number}: {key} '{value}' is not a number")
                value = float(value)
            elif key in COUNTS:
                if not value.isdigit():
                    raise ChainError(f"line {number}: {key} '{value}' is not a count")
                value = int(value)
            record[key] = value
        if set(record) != RECORDS[kind]:
            raise ChainError(f"line {number}: {kind} has keys {sorted(record)}, "
                             f"expected {sorted(RECORDS[kind])}")
        if kind == "chain":
            if header is not None:
                raise ChainError(f"line {number}: a second chain record")
            header = record
            continue
        key = (record["analysis"], record["output"])
        if key not in {(analysis, rf) for analysis in SIDES for rf in TRANSITIONS}:
            raise ChainError(f"line {number}: unknown path {key}")
        if kind == "stage":
            stages.setdefault(key, []).append(record)
        elif key in paths:
            raise ChainError(f"line {number}: a second path record for {key}")
        else:
            paths[key] = record
    if header is None or not ended:
        raise ChainError("the report has no chain record or no 'end' line")
    if header["pocv_mode"] != "normal" or header["pocv_quantile"] != QUANTILE:
        raise ChainError(f"sta ran in POCV mode {header['pocv_mode']} with quantile "
                         f"{header['pocv_quantile']}, not normal with {QUANTILE:g}")
    for analysis in SIDES:
        for rf in TRANSITIONS:
            key = (analysis, rf)
            if key not in paths:
                raise ChainError(f"no path record for {key}")
            indices = [stage["index"] for stage in stages.get(key, [])]
            if indices != list(range(1, paths[key]["stages"] + 1)) or not indices:
                raise ChainError(f"path {key} has stages {indices}")
    return {"chain": header, "stages": stages, "paths": paths}


def run_chain(liberty, netlist, top, input_slew, output_load, folder):
    """Run pocv_chain.tcl on a netlist and return its parsed report."""
    if shutil.which("sta") is None:
        raise ChainError("sta is not on PATH")
    environment = dict(os.environ, LIBERTY_FILE=str(liberty), NETLIST_FILE=str(netlist),
                       TOP_MODULE=top, INPUT_SLEW=repr(float(input_slew)),
                       OUTPUT_LOAD=repr(float(output_load)))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                                cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ChainError(f"sta did not finish within {STA_TIMEOUT} s") from None
    (Path(folder) / "sta.log").write_text(result.stdout + result.stderr)
    complaints = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.startswith(("Warning", "Error"))]
    if result.returncode != 0 or complaints or result.stderr.strip():
        detail = "\n".join(complaints) or "\n".join(result.stderr.splitlines()[-5:])
        raise ChainError(f"sta exited with status {result.returncode}:\n{detail}")
    return parse_report(result.stdout)


# Hand calculation

def _library_arc(cells, record):
    cell = cells.get(record["cell"])
    if cell is None:
        raise ChainError(f"{record['cell']} is not in the library")
    when = "" if record["when"] == "-" else record["when"]
    return find_arc(cell, record["from"], record["to"], when)


def hand_path(cells, records, output_load):
    """Arrival of one path from the tables, at the slews and loads OpenSTA reports.

    Each stage's delay and sigma are looked up at the input slew and load that
    OpenSTA reports for it. The arrival is the sum of the nominal delays plus
    (late) or minus (early) QUANTILE times the root sum of squares of the stage
    sigmas. OpenSTA looks up the next stage at the nominal slew, so no slew sigma
    enters here. The stage's own output slew and load are worked out from the
    library as well, for comparison with the report.
    """
    analysis = records[0]["analysis"]
    side = SIDES[analysis]
    stages, mean, variance = [], 0.0, 0.0
    for position, record in enumerate(records):
        arc = _library_arc(cells, record)
        rf = record["to_edge"]
        slew, load = record["input_slew"], record["load"]
        delay = arc.tables[f"cell_{rf}"].lookup(slew, load)
        sigma = arc.sigmas[(f"ocv_sigma_cell_{rf}", side)].lookup(slew, load)
        if position + 1 < len(records):
            following = records[position + 1]
            expected_load = cells[following["cell"]].inputs[following["from"]][rf]
        else:
            expected_load = output_load
        mean += delay
        variance += sigma ** 2
        stages.append({"delay": delay, "sigma": sigma,
                       "slew": arc.tables[f"{rf}_transition"].lookup(slew, load),
                       "load": expected_load, "arrival_mean": mean,
                       "arrival_sigma": math.sqrt(variance)})
    sign = 1.0 if analysis == "max" else -1.0
    return {"stages": stages, "mean": mean, "sigma": math.sqrt(variance),
            "arrival": mean + sign * QUANTILE * math.sqrt(variance)}


def hand_arrivals(cells, report):
    """Hand arrival of every path in a report, keyed as the report is."""
    output_load = report["chain"]["output_load"]
    return {key: hand_path(cells, records, output_load)
            for key, records in report["stages"].items()}
