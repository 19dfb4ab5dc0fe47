"""Mapping and timing of a small design"""

import json
import math
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty
from liberty.types import EscapedString

from .kits import Kit, KitError, get_kit
from .nominal import grid_of

ROOT = Path(__file__).resolve().parent.parent
YOSYS_SCRIPT = ROOT / "yosys" / "map.tcl"
STA_SCRIPT = ROOT / "sta" / "map_check.tcl"
ADDER = ROOT / "tests" / "cases" / "adder4.v"
TOOL_TIMEOUT = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MappingError(Exception):
    pass


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{what} {path} is missing")
    return path


def _run(command, log, env=None, cwd=None):
    if shutil.which(command[0]) is None:
        raise MappingError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{command[0]} did not finish within {TOOL_TIMEOUT} s") from None
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise MappingError(f"{command[0]} exited with status {result.returncode} (log {log}):\n{tail}")
    return text


def tool_versions():
    versions = {}
    for name, command in (("yosys", ["yosys", "-V"]), ("sta", ["sta", "-version"])):
        if shutil.which(name) is None:
            raise MappingError(f"{name} is not on PATH")
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
        version = result.stdout.strip()
        if result.returncode != 0 or not version:
            raise MappingError(f"'{' '.join(command)}' gave no version")
        versions[name] = version
    return versions


# Library

def library_cells(liberty):
    """Names of the cells of a Liberty file, read with liberty-parser."""
    liberty = _existing(liberty, "Liberty file")
    try:
        library = parse_liberty(liberty.read_text())
    except ExceptionWithLineNum as error:
        # liberty-parser counts lines from 0
        raise MappingError(f"cannot parse {liberty} at line {error.line_num + 1}: "
                           f"{error.e!r}") from None
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise MappingError(f"cannot parse {liberty}: {error}") from None
    if library.group_name != "library":
        raise MappingError(f"{liberty} holds a {library.group_name} group, not a library")
    cells = set()
    for cell in library.get_groups("cell"):
        if len(cell.args) != 1:
            raise MappingError(f"{liberty}: a cell group has {len(cell.args)} names")
        name = cell.args[0]
        cells.add(name.value if isinstance(name, EscapedString) else str(name))
    if not cells:
        raise MappingError(f"{liberty} holds no cells")
    return cells


def stated_conditions(kit):
    """Input slew (ns) and output load (pF) at the middle of the kit's grid."""
    grid = grid_of(kit)
    slew = grid["slew"][(len(grid["slew"]) - 1) // 2] * 1e9
    load = grid["load"][(len(grid["load"]) - 1) // 2] * 1e12
    return slew, load


# Mapped netlist

def netlist_cells(text, top):
    """Count of every cell type instantiated in a flat Yosys netlist."""
    counts = Counter()
    modules = []
    escaped = re.compile(r"\\\S+\s")
    instance = re.compile(r"^(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\($")
    in_instance = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or (line.startswith("/*") and line.endswith("*/")):
            continue

        # Check the ports of the open instance
        if in_instance:
            if line == ");":
                in_instance = False
            elif not re.fullmatch(r"\.\w+\(.*\),?", line):
                raise MappingError(f"netlist line {number}: cannot parse '{line}'")
            continue

        # Skip declarations and plain connections
        match = re.fullmatch(r"module\s+(\S+?)\s*\(.*\);", line)
        if match:
            modules.append(match.group(1))
            continue
        if line == "endmodule" or re.fullmatch(r"(input|output|inout|wire)\s.*;", line):
            continue
        if line.startswith("assign "):
            if not line.endswith(";"):
                raise MappingError(f"netlist line {number}: cannot parse '{line}'")
            bare = escaped.sub(" ", line[len("assign "):-1])
            if re.search(r"[&|^~!?+*/%<>-]", bare):
                raise MappingError(f"netlist line {number}: unmapped logic '{line}'")
            continue

        # Count cell instances
        match = instance.fullmatch(line)
        if not match:
            raise MappingError(f"netlist line {number}: cannot parse '{line}'")
        counts[match.group(1).lstrip("\\")] += 1
        in_instance = True

    if in_instance:
        raise MappingError("netlist ends inside an instance")
    if modules != [top]:
        raise MappingError(f"netlist holds modules {modules}, expected only {top}")
    if not counts:
        raise MappingError("netlist holds no cells")
    return dict(sorted(counts.items()))


def check_cells(counts, cells, kit):
    internal = sorted(name for name in counts if name.startswith("$"))
    if internal:
        raise MappingError(f"Yosys left unmapped internal cells {internal}")
    foreign = sorted(set(counts) - set(cells))
    if foreign:
        raise MappingError(f"mapped netlist uses cells that are not in the library: {foreign}")
    other_kit = sorted(name for name in counts if not name.startswith(kit.prefix))
    if other_kit:
        raise MappingError(f"cells {other_kit} do not belong to kit {kit.short}")


def yosys_counts(stat_file, top):
    try:
        stat = json.loads(Path(stat_file).read_text())
        counts = stat["modules"]["\\" + top]["num_cells_by_type"]
    except (OSError, ValueError, KeyError) as error:
        raise MappingError(f"cannot read Yosys statistics {stat_file}: {error}") from None
    return dict(sorted(counts.items()))


# Timing report

def _path_name(line, label):
    match = re.fullmatch(rf"{label}:\s+(\S+)(?:\s+\((.+)\))?", line.strip())
    if not match:
        raise MappingError(f"cannot parse '{line.strip()}'")
    return match.group(1), match.group(2) or ""


def parse_timing(text):
    """Paths of an OpenSTA report_checks listing, with the one of largest arrival."""
    lines = text.splitlines()
    problems = [line for line in lines if "Warning" in line or "Error" in line]
    if problems:
        raise MappingError("OpenSTA reported:\n" + "\n".join(problems))

    # Split the listing at each start point
    blocks = []
    for line in lines:
        if line.strip().startswith("Startpoint:"):
            blocks.append([])
        if blocks:
            blocks[-1].append(line)
    if not blocks:
        raise MappingError("OpenSTA reported no path and no data arrival time")

    paths = []
    for block in blocks:
        start, start_kind = _path_name(block[0], "Startpoint")
        ends = [line for line in block if line.strip().startswith("Endpoint:")]
        if len(ends) != 1:
            raise MappingError(f"path from {start} has {len(ends)} end points")
        end, end_kind = _path_name(ends[0], "Endpoint")

        # Take the first arrival. The slack section repeats it negated.
        arrivals = []
        for line in block:
            if "data arrival time" not in line:
                continue
            match = re.fullmatch(rf"\s*({NUMBER})\s+data arrival time\s*", line)
            if not match:
                raise MappingError(f"cannot parse arrival line '{line.strip()}'")
            arrivals.append(float(match.group(1)))
        if not arrivals:
            raise MappingError(f"path {start} to {end} has no data arrival time")
        arrival = arrivals[0]
        if not (math.isfinite(arrival) and arrival > 0.0):
            raise MappingError(f"path {start} to {end} arrives at {arrival}, not a positive time")
        if any(abs(abs(value) - arrival) > 1e-9 for value in arrivals[1:]):
            raise MappingError(f"path {start} to {end} lists arrival times {arrivals}")
        paths.append({"start": start, "start_kind": start_kind, "end": end,
                      "end_kind": end_kind, "arrival_ns": arrival})

    worst = max(paths, key=lambda path: path["arrival_ns"])
    return {"paths": paths, "worst": worst}


# Flow

def _shown(path):
    path = Path(path)
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def _kit(kit):
    if isinstance(kit, Kit):
        return kit
    try:
        return get_kit(kit)
    except KitError as error:
        raise MappingError(str(error)) from None


def map_design(kit, liberty, verilog, top, folder):
    """Map a design onto a Liberty file with Yosys, time it with OpenSTA, write mapping.json."""
    kit = _kit(kit)
    liberty = _existing(liberty, "Liberty file").resolve()
    verilog = _existing(verilog, "Verilog file").resolve()
    for script in (YOSYS_SCRIPT, STA_SCRIPT):
        _existing(script, "script")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    versions = tool_versions()
    slew, load = stated_conditions(kit)

    # Remove the results of an earlier run
    netlist = (folder / f"{top}_mapped.v").resolve()
    stat_file = (folder / f"{top}_stat.json").resolve()
    for stale in (netlist, stat_file, folder / "mapping.json", folder / "yosys.log",
                  folder / "sta.log"):
        stale.unlink(missing_ok=True)

    # Read the cell names
    cells = library_cells(liberty)

    # Map with Yosys. ABC hangs on a long TMPDIR when there is no terminal, so it gets /tmp.
    environment = dict(os.environ, TMPDIR="/tmp", LIBERTY_FILE=str(liberty),
                       VERILOG_FILE=str(verilog), TOP_MODULE=top,
                       NETLIST_FILE=str(netlist), STAT_FILE=str(stat_file))
    print(f"{kit.short}: mapping {top} onto {liberty.name} with Yosys", flush=True)
    began = time.monotonic()
    output = _run(["yosys", "-c", YOSYS_SCRIPT], folder / "yosys.log", environment, folder)
    mapping_seconds = time.monotonic() - began

    # Refuse Yosys's own warnings. ABC's lines start with "ABC:", and its note that the
    # network is combinational is expected.
    warnings = [line for line in output.splitlines()
                if line.startswith("Warning:") or line.startswith("ERROR:")]
    if warnings:
        raise MappingError("Yosys reported:\n" + "\n".join(warnings))

    # Check the mapped cells
    counts = netlist_cells(_existing(netlist, "mapped netlist").read_text(), top)
    check_cells(counts, cells, kit)
    stat_counts = yosys_counts(stat_file, top)
    if stat_counts != counts:
        raise MappingError(f"Yosys counted {stat_counts}, the netlist holds {counts}")

    # Time with OpenSTA
    print(f"{kit.short}: {sum(counts.values())} cells in {mapping_seconds:.1f} s, timing with "
          f"OpenSTA at {slew:g} ns input slew and {load:g} pF output load", flush=True)
    environment = dict(os.environ, LIBERTY_FILE=str(liberty), NETLIST_FILE=str(netlist),
                       TOP_MODULE=top, INPUT_SLEW=repr(slew), OUTPUT_LOAD=repr(load))
    began = time.monotonic()
    report = _run(["sta", "-no_init", "-no_splash", "-exit", STA_SCRIPT],
                  folder / "sta.log", environment, folder)
    timing_seconds = time.monotonic() - began
    timing = parse_timing(report)

    result = {
        "kit": kit.short,
        "liberty": str(liberty),
        "verilog": str(verilog),
        "top": top,
        "netlist": str(netlist),
        "cells": counts,
        "instances": sum(counts.values()),
        "input_slew_ns": slew,
        "output_load_pf": load,
        "worst_path": timing["worst"],
        "paths": timing["paths"],
        "mapping_seconds": round(mapping_seconds, 3),
        "timing_seconds": round(timing_seconds, 3),
        "versions": versions,
    }
    worst = timing["worst"]
    print(f"{kit.short}: worst path {worst['start']} to {worst['end']} arrives at "
          f"{worst['arrival_ns']:.4f} ns, timed in {timing_seconds:.1f} s", flush=True)
    (folder / "mapping.json").write_text(json.dumps(result, indent=2) + "\n")
    print(f"wrote {folder / 'mapping.json'}", flush=True)
    return result


# Report lines

def mapping_lines(build, kits):
    """Markdown lines on the mapped adder of each kit."""
    lines = ["## Mapped 4-bit adder", "",
             "Yosys maps `tests/cases/adder4.v` onto each written library and OpenSTA times "
             "the mapped netlist with the same library, every port at 0 ns from a virtual "
             "clock.", ""]
    for name in kits:
        kit = _kit(name)
        path = Path(build) / kit.short / "paths" / "mapping.json"
        if not path.is_file():
            raise MappingError(f"{path} missing: run the mapping first")
        result = json.loads(path.read_text())
        worst = result["worst_path"]
        lines += [f"### {kit.library}", "",
                  f"Library read: `{_shown(result['liberty'])}`. The worst path runs from "
                  f"{worst['start']} to {worst['end']} and arrives at "
                  f"{worst['arrival_ns']:.4f} ns, with an input slew of "
                  f"{result['input_slew_ns']:g} ns and an output load of "
                  f"{result['output_load_pf']:g} pF.", "",
                  "| Cell | Count |", "|---|---|"]
        for cell, count in result["cells"].items():
            lines.append(f"| {cell} | {count} |")
        lines += [f"| total | {result['instances']} |", ""]
    return lines
