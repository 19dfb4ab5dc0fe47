"""Variation audit"""

import argparse
import json
import math
import re
import statistics
import sys
import time
from pathlib import Path

from . import decks
from .cells import read_cell
from .kits import ALIASES, get_kit
from .project import source_revision
from .runner import Job, run_jobs, workers_from_environment

# Statistical sections of each kit, read from its shipped library
KITS = {
    "sky130hd": {
        "library": "sky130A/libs.tech/combined/sky130.lib.spice",
        "sections": {"tt_mm": "mismatch", "mc": "process"},
    },
    "sg13g2": {
        "library": "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        "sections": {"mos_tt_mismatch": "mismatch", "mos_tt_stat": "process"},
    },
}

# Each kit device is a subcircuit around one inner transistor, and show and
# showmod need the full path of that transistor.
INNER_DEVICES = {
    "sky130_fd_pr__nfet_01v8": "msky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt": "msky130_fd_pr__pfet_01v8_hvt",
    "sg13_lv_nmos": "nsg13_lv_nmos",
    "sg13_lv_pmos": "nsg13_lv_pmos",
}

SEEDS = tuple(range(1, 17))

# show and showmod print six significant digits
DIGITS = 6

PROBE_FILE = "probe.txt"

# Cases that the report names, as (subject, device filter, names)
R4_CASES = {
    ("sky130hd", "mc"): (
        ("the threshold offset delvto", "", ("delvto",)),
        ("the junction capacitances", "", ("cjs", "cjd", "cjsws", "cjswd", "cjswgs", "cjswgd")),
        ("the length and width offsets", "", ("lint", "wint")),
    ),
    ("sg13g2", "mos_tt_stat"): (
        ("PMOS muew", "pmos", ("muew",)),
        ("PMOS dphiblw", "pmos", ("dphiblw",)),
    ),
}

MARKER = re.compile(r"^probe (\S+) (\S+) (instance|model)$")
HEADER = re.compile(r"^ \S+(?:: .+| models \(.+\))$")
TITLE = re.compile(r"^ +(device|model) +(\S+)$")
ROW = re.compile(r"^ *([A-Za-z_]\w*) +(<<[^>]*>>|\S+)$")


class AuditError(Exception):
    pass


def kit_entry(kit_name, sections=None):
    """The kit, its library entry and the sections asked for."""
    short = ALIASES.get(kit_name, kit_name)
    if short not in KITS:
        raise AuditError(f"unknown kit '{kit_name}' for the audit (known: {', '.join(KITS)})")
    kit = get_kit(short)
    entry = KITS[short]
    sections = list(entry["sections"]) if sections is None else list(sections)
    for section in sections:
        if section not in entry["sections"]:
            known = ", ".join(entry["sections"])
            raise AuditError(f"kit {short} has no audited section '{section}' (known: {known})")
    return kit, entry, sections


# Probe decks

def instance_path(cell_short, device):
    inner = INNER_DEVICES.get(device.model)
    if inner is None:
        raise AuditError(f"{cell_short} {device.name}: no inner device known for model {device.model}")
    return f"{inner[0]}.x{cell_short}.{device.name}.{inner}".lower()


def probe_targets(kit, cell_names):
    """The cells, and every transistor in them as (cell, instance, model, path)."""
    cells, targets = [], []
    for short in cell_names:
        cell = read_cell(kit, short)
        cells.append((short, cell))
        for device in cell.devices:
            targets.append((short, device.name, device.model, instance_path(short, device)))
    return cells, targets


def probe_deck(kit, section, seed, cells, targets, models=None, subckts=None):
    """A probe of one section of the kit's library, or of given model lines labelled section.

    subckts replaces the cells' own subcircuit texts, in the order of cells.
    """
    if models is None:
        models = f'.lib "{kit.path(KITS[kit.short]["library"])}" {section}'
    supplies = {}
    for _, cell in cells:
        for pin, level in decks.supply_levels(kit, cell):
            supplies[pin.lower()] = level

    # place every cell once with its inputs low
    placements = []
    for short, cell in cells:
        nodes = []
        for pin in cell.ports:
            if pin in cell.supplies:
                nodes.append(pin.lower())
            elif pin in cell.inputs:
                nodes.append("low")
            else:
                nodes.append(f"{short}_{pin}".lower())
        placements.append((short, nodes, cell.name))

    return decks.render(
        "probe.sp.j2", kit=kit.short, section=section, seed=seed, models=models,
        subckts=[decks.subckt_text(cell) for _, cell in cells] if subckts is None else subckts, temp=kit.temp,
        supplies=list(supplies.items()), placements=placements,
        targets=[(short, name, path) for short, name, _, path in targets], probe_file=PROBE_FILE,
    )


# Probe output

def value_of(text):
    try:
        return float(text)
    except ValueError:
        return text


def check_title(kind, name, block, path, where):
    """Compare a device or model title, which show may cut short, with the path."""
    short, instance, _ = block
    wanted = path if kind == "device" else f"x{short}.{instance}:".lower()
    name = name.lower()
    if not (wanted.startswith(name) or name.startswith(wanted)):
        raise AuditError(f"{where}: {kind} {name} does not belong to {short} {instance}")


def parse_probe(text, targets, source="probe"):
    """Values by (cell, instance, kind, name) from one probe's show output."""
    expected = {(short, name, kind): path for short, name, _, path in targets
                for kind in ("instance", "model")}
    values, counts = {}, {}
    block, state = None, None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if not line.strip():
            continue

        # open a block
        match = MARKER.match(line)
        if match:
            block = match.groups()
            if block not in expected:
                raise AuditError(f"{where}: block for {' '.join(block)}, which the deck never asked for")
            if block in counts:
                raise AuditError(f"{where}: second block for {' '.join(block)}")
            counts[block] = 0
            state = "header"
            continue
        if block is None:
            raise AuditError(f"{where}: output before the first probe marker: {line.strip()}")

        # read header and titles
        if state == "header":
            if not HEADER.match(line):
                raise AuditError(f"{where}: expected a device header, found: {line.strip()}")
            state = "title"
            continue
        match = TITLE.match(line)
        if state == "title" and match:
            check_title(match.group(1), match.group(2), block, expected[block], where)
            continue

        # read parameter rows
        match = ROW.match(line)
        if not match:
            raise AuditError(f"{where}: not a parameter row: {line.strip()}")
        state = "rows"
        key = block + (match.group(1).lower(),)
        if key in values:
            raise AuditError(f"{where}: parameter {match.group(1)} printed twice in one block")
        values[key] = value_of(match.group(2))
        if isinstance(values[key], float):
            counts[block] += 1

    # check every block
    if not counts:
        raise AuditError(f"{source}: no probe output")
    missing = [block for block in expected if block not in counts]
    if missing:
        short, name, kind = missing[0]
        raise AuditError(f"{source}: no {kind} block for {short} {name} ({len(missing)} blocks missing)")
    empty = [block for block, count in counts.items() if count == 0]
    if empty:
        short, name, kind = empty[0]
        raise AuditError(f"{source}: {kind} block for {short} {name} holds no numeric value")
    return values


# Classification

def last_place(value):
    """One unit in the last printed digit of a value."""
    if value == 0:
        return 0.0
    return 10.0 ** (math.floor(math.log10(abs(value))) - (DIGITS - 1))


def summarise(samples):
    """Varied or fixed, with statistics, for every key, from values by seed and key."""
    seeds = sorted(samples)
    if len(seeds) < 2:
        raise AuditError("the audit needs at least two seeds")
    keys = set(samples[seeds[0]])
    for seed in seeds[1:]:
        if set(samples[seed]) != keys:
            odd = sorted(keys ^ set(samples[seed]))[0]
            raise AuditError(f"seed {seed} printed a different set of parameters, first {' '.join(odd)}")

    summary = {}
    for key in sorted(keys):
        values = [samples[seed][key] for seed in seeds]
        if all(value == values[0] for value in values[1:]):
            summary[key] = {"varied": False, "value": values[0]}
            continue
        if not all(isinstance(value, float) for value in values):
            raise AuditError(f"{' '.join(key)} moves between text and numbers: {values}")
        summary[key] = {"varied": True, "mean": statistics.fmean(values),
                        "sigma": statistics.stdev(values), "count": len(values),
                        "values": values}
    return summary


def draw_kind(series):
    """How the instances that read one parameter move, from their values by seed."""
    if len(series) < 2:
        return "undetermined"

    # Allow one last printed digit for each value and one for each mean.
    slack = 2 * max(last_place(value) for values in series for value in values)
    means = [statistics.fmean(values) for values in series]
    for position in range(len(series[0])):
        deviations = [values[position] - mean for values, mean in zip(series, means)]
        if max(deviations) - min(deviations) > slack:
            return "per instance"
    return "global"


def classify(summary, models):
    """Add the draw of each varied parameter, grouped by device model, kind and name."""
    groups = {}
    for key, entry in summary.items():
        if entry["varied"]:
            cell, instance, kind, name = key
            groups.setdefault((models[(cell, instance)], kind, name), []).append(key)
    for members in groups.values():
        draw = draw_kind([summary[key]["values"] for key in members])
        for key in members:
            summary[key]["draw"] = draw
    return summary


# Audit

def run_probes(kit, sections, seeds, cells, targets, base, workers):
    """Values by section, seed and key, each probe parsed strictly."""
    jobs = [Job(f"{section}_seed{seed}", kit.short, probe_deck(kit, section, seed, cells, targets),
                seed=seed)
            for section in sections for seed in seeds]
    print(f"audit {kit.short}: {len(jobs)} probe decks of {len(targets)} transistors "
          f"on {workers} workers", flush=True)
    results, failures = run_jobs(jobs, base, workers=workers, label=f"audit {kit.short}")
    if failures:
        name = sorted(failures)[0]
        raise AuditError(f"{len(failures)} probe decks failed, first {failures[name]}")

    samples = {section: {} for section in sections}
    for section in sections:
        for seed in seeds:
            probe = Path(base) / f"{section}_seed{seed}" / PROBE_FILE
            if not probe.exists():
                raise AuditError(f"{probe} was not written")
            samples[section][seed] = parse_probe(probe.read_text(), targets, str(probe))
    return samples


def run_audit(kit, cell_names, build, workers=None, sections=None, seeds=SEEDS):
    """Probe each section under every seed and write build/KIT/audit.json."""
    kit, entry, sections = kit_entry(kit, sections)
    workers = workers or workers_from_environment()
    cells, targets = probe_targets(kit, cell_names)
    models = {(short, name): model for short, name, model, _ in targets}
    base = Path(build) / "run" / kit.short / "audit"
    start = time.monotonic()
    samples = run_probes(kit, sections, seeds, cells, targets, base, workers)
    seconds = time.monotonic() - start

    kit.path(entry["library"])
    audit = {"kit": kit.short, "library": f"$PDK_ROOT/{entry['library']}",
             "source_revision": source_revision(), "seeds": list(seeds),
             "cells": list(cell_names), "workers": workers, "seconds": round(seconds, 1),
             "devices": {f"{short} {name}": model for (short, name), model in models.items()},
             "sections": {}}
    for section in sections:
        summary = classify(summarise(samples[section]), models)
        parameters = []
        for (cell, instance, kind, name), result in summary.items():
            record = {"cell": cell, "instance": instance, "kind": kind, "name": name}
            record.update({key: value for key, value in result.items() if key != "values"})
            parameters.append(record)
        varied = sum(record["varied"] for record in parameters)
        print(f"audit {kit.short} {section}: {len(parameters)} parameters printed, "
              f"{varied} varied", flush=True)
        audit["sections"][section] = {"mode": entry["sections"][section], "parameters": parameters}

    # write one record a line
    path = Path(build) / kit.short / "audit.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(audit, separators=(",", ":")).replace('},{"cell"', '},\n{"cell"') + "\n")
    print(f"audit {kit.short}: wrote {path} after {seconds:.1f} s", flush=True)
    return audit


def probe_seeds(kit, cell_names, seeds, base, sections=None, workers=None):
    """Printed values by section, seed and key, for checking an audit."""
    kit, _, sections = kit_entry(kit, sections)
    cells, targets = probe_targets(kit, cell_names)
    return run_probes(kit, sections, seeds, cells, targets, base,
                      workers or workers_from_environment())


# Report

def relative_error(count):
    return 1 / math.sqrt(2 * (count - 1))


def device_sizes(audit):
    """Width and length of each instance in um, from a section that leaves them fixed."""
    sizes = {}
    for body in audit["sections"].values():
        for record in body["parameters"]:
            if record["kind"] == "instance" and record["name"] in ("w", "l"):
                key = (record["cell"], record["instance"], record["name"])
                if not record["varied"]:
                    sizes[key] = record["value"]
                else:
                    sizes.setdefault(key, record["mean"])
    return {(cell, instance): f"{sizes.get((cell, instance, 'w'), 0) * 1e6:.3g}/"
                              f"{sizes.get((cell, instance, 'l'), 0) * 1e6:.3g} um"
            for cell, instance, _ in sizes}


def section_lines(audit, section):
    body = audit["sections"][section]
    parameters = body["parameters"]
    devices = audit["devices"]
    sizes = device_sizes(audit)
    count = len(audit["seeds"])

    # group varied parameters into draws
    rows = {}
    for record in parameters:
        if record["varied"]:
            device = devices[f"{record['cell']} {record['instance']}"]
            rows.setdefault((device, record["kind"], record["name"]), []).append(record)

    lines = [f"### {section} ({body['mode']})", ""]
    if rows:
        lines += ["| Device | Parameter | Read from | Draw | Instances | Sigma |",
                  "|---|---|---|---|---|---|"]
    else:
        lines.append("No printed parameter moved between seeds.")
    for (device, kind, name), records in sorted(rows.items()):
        draw = records[0]["draw"]
        low = min(records, key=lambda record: record["sigma"])
        high = max(records, key=lambda record: record["sigma"])
        if draw == "global":
            sigma = f"{high['sigma']:.4g}"
        else:
            sigma = " to ".join(f"{record['sigma']:.4g} ({record['cell']} {record['instance']}, "
                                f"{sizes[(record['cell'], record['instance'])]})"
                                for record in (low, high))
        lines.append(f"| {device} | {name} | {kind} | {draw} | {len(records)} | {sigma} |")

    # summarise what stayed fixed
    printed = {(record["kind"], record["name"]) for record in parameters}
    moved = {(kind, name) for _, kind, name in rows}
    lines += ["", f"The probes printed {len(printed)} instance and model parameter names, "
              f"{len(parameters)} values over all instances in each of the {count} seeds. "
              f"Of these names, {len(printed - moved)} held the same value in every seed."]
    for case in R4_CASES.get((audit["kit"], section), ()):
        lines.append(case_sentence(case, parameters, devices))
    lines.append("")
    return lines


def case_sentence(case, parameters, devices):
    """One sentence on how a named case came out."""
    subject, device_filter, wanted = case
    found = [record for record in parameters if record["name"] in wanted
             and device_filter in devices[f"{record['cell']} {record['instance']}"]]
    if not any(name in subject.split() for name in wanted):
        subject += f" ({', '.join(wanted)})"
    opening = subject[0].upper() + subject[1:]
    if not found:
        return f"{opening} were not printed."
    varied = sorted({record["name"] for record in found if record["varied"]})
    fixed = sorted({record["name"] for record in found} - set(varied))
    if not varied:
        return f"{opening} did not vary in any instance."
    if not fixed:
        return f"{opening} varied."
    return f"Of {subject}, {', '.join(varied)} varied and {', '.join(fixed)} did not."


def joined(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def seed_text(seeds):
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(map(str, seeds))


def report_text(build, kits=tuple(KITS)):
    audits = []
    for kit in kits:
        path = Path(build) / kit / "audit.json"
        if not path.exists():
            raise AuditError(f"{path} missing, run the audit of {kit} first")
        audits.append(json.loads(path.read_text()))
    revisions = ", ".join(sorted({audit["source_revision"] for audit in audits}))
    seeds = sorted({seed_text(audit["seeds"]) for audit in audits})
    counts = sorted({len(audit["seeds"]) for audit in audits})
    error = ", ".join(f"{relative_error(count) * 100:.0f} % at {count} seeds" for count in counts)

    lines = ["# Variation audit", "",
             f"This file is generated by `python -m pilot_skew.audit {build}` from the "
             f"audits of both kits, which ran with seeds {' and '.join(seeds)} on source "
             f"revision {revisions}. The `kit` stage runs the audit of each kit (`make kit`).", "",
             "Each probe deck places every cell once with its inputs tied low, and prints the "
             "instance and model parameters of every transistor before any analysis runs. A "
             "parameter is varied when its printed value differs between any two seeds, and "
             "fixed otherwise. A varied parameter is a global draw when every instance of the "
             "same device model moves by the same amount in every seed, and a per-instance draw "
             "otherwise. Sigma is the sample standard deviation over the seeds, and its relative "
             f"standard error is 1/sqrt(2(n - 1)), which is {error}.", ""]
    for audit in audits:
        kit = get_kit(audit["kit"])
        lines += [f"## {kit.library}", "",
                  f"The probes read `{audit['library']}` and held {joined(audit['cells'])}.", ""]
        for section in audit["sections"]:
            lines += section_lines(audit, section)
    return "\n".join(lines).rstrip() + "\n"


def write_report(build, path):
    text = report_text(build)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot_skew.audit",
                                     description="write the audit report; the kit stage runs the audit")
    parser.add_argument("build", nargs="?", default="build")
    parser.add_argument("--output", default="reports/variation_audit.md")
    options = parser.parse_args(argv)
    try:
        write_report(options.build, options.output)
    except AuditError as error:
        print(f"audit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
