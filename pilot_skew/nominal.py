"""Nominal characterisation"""

import json
import math
from pathlib import Path

import numpy as np

from . import decks, models
from .cells import read_cell
from .runner import RunError, Job, run_jobs

THRESHOLDS = {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8}

# gmin of the leakage operating points, in S; each kit sets their abstol
LEAKAGE_GMIN = 1e-17

# Each kit's grid is geometric between the extremes of its range of slews and
# loads, 10 points an axis. The LVF template and the Monte Carlo points are
# named by their positions on it. The values are written out because numpy's
# geomspace differs between machines in the last bit (sky130hd slew 4 and load 2
# on one without AVX-512), and the values enter the plan digests of the
# committed Monte Carlo evidence.
GRID = {
    "sky130hd": {
        "slew": (1e-11, 1.7449698104440152e-11, 3.044919639361023e-11, 5.313292845913063e-11,
                 9.271535610166459e-11, 1.6178549736197038e-10, 2.823108086643082e-10,
                 4.926238382812546e-10, 8.59613725705844e-10, 1.5e-09),
        "load": (5e-16, 1.001724172071233e-15, 2.006902633823603e-15, 4.020725758589053e-15,
                 8.055316363296233e-15, 1.6138410229589554e-14, 3.2332471251563164e-14,
                 6.477643599097812e-14, 1.2977624342557612e-13, 2.6e-13),
    },
    "sg13g2": {
        "slew": (1.86e-11, 3.206305058992412e-11, 5.5270925437206026e-11, 9.527712249704615e-11,
                 1.642406020798486e-10, 2.831212222261169e-10, 4.88050003834254e-10,
                 8.413103206102325e-10, 1.4502674930941466e-09, 2.5e-09),
        "load": (1e-15, 1.8846716378431166e-15, 3.5519871824902707e-15, 6.694329500821696e-15,
                 1.261661294457512e-14, 2.3778172582285155e-14, 4.4814047465571656e-14,
                 8.445976423531811e-14, 1.5917892219322113e-13, 3e-13),
    },
}

# The NLDM index is the grid with points added at these grid positions (8.5 is
# the geometric middle of grid points 8 and 9), where the between-points sweep
# found the grid too coarse.
ADDED = {
    "sky130hd": {"slew": (8.5,), "load": (1.5, 2.5, 3.5)},
    "sg13g2": {"slew": (), "load": ()},
}

# two index values closer than this share of their size are one point
SAME_POINT = 1e-9

# Rough output resistance of the weakest stage, used only to size the
# transient's length and step. The step follows the output edge, not the
# input ramp, because a buffer's output stays sharp under a slow input.
DRIVE_OHMS = 10e3

START = 50e-12
SETTLE_TAUS = 8

# share of the supply by which the output may miss its rail at the end of a
# transient; a run that misses more was cut short and its energy is short too
SETTLED = 0.01


def grid_of(kit):
    """The kit's geometric grid, by axis."""
    return {axis: list(values) for axis, values in GRID[kit.short].items()}


def grid_value(values, position):
    """The value at a whole or fractional grid position, geometric between neighbours."""
    low = math.floor(position)
    if not 0 <= low < len(values) or (position != low and low + 1 >= len(values)):
        raise ValueError(f"position {position:g} lies outside a grid of {len(values)} points")
    if position == low:
        return values[low]
    share = position - low
    return values[low] ** (1 - share) * values[low + 1] ** share


def index_positions(kit):
    """Grid positions of the NLDM index points, by axis: the grid's and the added ones."""
    positions = {}
    for axis, values in GRID[kit.short].items():
        added = ADDED[kit.short][axis]
        if (any(position == math.floor(position) or not 0 < position < len(values) - 1 for position in added)
                or len(set(added)) != len(added)):
            raise ValueError(f"{kit.short} added {axis} positions {added} must be distinct and between grid points")
        positions[axis] = sorted(set(range(len(values))) | set(added))
    return positions


def index_of(kit):
    """The NLDM index: the grid with the kit's added points, by axis."""
    grid = grid_of(kit)
    return {axis: [grid_value(grid[axis], position) for position in positions]
            for axis, positions in index_positions(kit).items()}


def index_position(values, value, axis="index"):
    """The position of a value on one axis of an index; it must be one of its points."""
    for position, known in enumerate(values):
        if abs(known - value) <= SAME_POINT * abs(value):
            return position
    raise ValueError(f"{value:.6g} is not a point of the {axis} ({', '.join(f'{v:.6g}' for v in values)})")


def table_value(table, index, slew, load):
    """A table's entry at a point of its index, given by slew and load."""
    return table[index_position(index["slew"], slew, "slew index")][index_position(index["load"], load, "load index")]


def point_timing(slew, load):
    """Start, stop and largest step of one transient."""
    ramp = slew / (THRESHOLDS["slew_high"] - THRESHOLDS["slew_low"])
    tau = DRIVE_OHMS * load + 10e-12
    stop = START + ramp + 0.2e-9 + SETTLE_TAUS * tau
    step = min(max(tau / 25, 0.5e-12), 50e-12)
    return ramp, stop, step


def ramp_pwl(rising, ramp, vdd):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return f"0 {low} {START:.6g} {low} {START + ramp:.6g} {high}"


def arc_label(arc):
    side = "".join(f"{pin}{value}" for pin, value in arc.side)
    return f"{arc.input}_{arc.output}" + (f"_{side}" if side else "")


def index_points(index):
    """Every point of an index by tag 'i_j', as (slew, load)."""
    return {f"{i}_{j}": (slew, load) for i, slew in enumerate(index["slew"])
            for j, load in enumerate(index["load"])}


def arc_points(kit, arc, index=None, points=None):
    """Both edges of the arc at every point of the index, or at the given points by tag."""
    points = index_points(index) if points is None else points
    transients = []
    for tag, (slew, load) in points.items():
        ramp, stop, step = point_timing(slew, load)
        for input_rises in (True, False):
            output_rises = input_rises == (arc.sense == "positive_unate")
            low, high = THRESHOLDS["slew_low"] * kit.vdd, THRESHOLDS["slew_high"] * kit.vdd
            transients.append({
                "tag": f"{tag}_{'r' if output_rises else 'f'}",
                "pwl": ramp_pwl(input_rises, ramp, kit.vdd),
                "load": f"{load:.6g}",
                "step": f"{step:.6g}",
                "stop": f"{stop:.6g}",
                "start": f"{START:.6g}",
                "quiet": f"{START * 0.9:.6g}",
                "last": f"{stop * 0.9999:.6g}",
                "input_edge": "rise" if input_rises else "fall",
                "output_edge": "rise" if output_rises else "fall",
                "slew_from": f"{low if output_rises else high:.6g}",
                "slew_to": f"{high if output_rises else low:.6g}",
            })
    return transients


def arc_deck(kit, cell, arc, index, build, mode="nominal", seed=None, full_models=False, points=None):
    """One deck of both edges at every point of the index, or at the given points by tag."""
    levels = dict(arc.side)
    sources = decks.supply_levels(kit, cell) + [(pin, kit.vdd * levels[pin]) for pin in levels]
    supply_pins = [pin for pin, kind in cell.supplies.items() if kind in ("primary_power", "nwell")]
    return decks.render(
        "arc.sp.j2",
        cell=cell.name, kit=kit.short, corner=kit.corner, mode=mode, seed=seed,
        arc_label=arc_label(arc),
        models=models.model_lines(kit, build, mode, full=full_models),
        subckt=decks.subckt_text(cell), temp=kit.temp, sources=sources,
        input=arc.input, output=arc.output, ports=cell.ports,
        points=arc_points(kit, arc, index, points), half=kit.vdd * THRESHOLDS["delay"],
        supply_sources=supply_pins,
    )


def leakage_deck(kit, cell, build, mode="nominal", seed=None, gmin=LEAKAGE_GMIN, full_models=False):
    states = []
    for number, (vector, when) in enumerate(cell.states()):
        levels = [(pin, kit.vdd * vector[pin]) for pin in cell.inputs]
        states.append({"tag": str(number), "levels": levels, "when": when})
    supplies = decks.supply_levels(kit, cell)
    return decks.render(
        "leakage.sp.j2",
        cell=cell.name, kit=kit.short, corner=kit.corner, mode=mode, seed=seed,
        models=models.model_lines(kit, build, mode, full=full_models),
        subckt=decks.subckt_text(cell), temp=kit.temp, sources=supplies,
        inputs=cell.inputs, ports=cell.ports, states=states,
        all_sources=[pin for pin, _ in supplies] + list(cell.inputs),
        gmin=f"{gmin:.3g}", abstol=f"{kit.leakage_abstol:.3g}",
    ), states


def table(values, prefix, tag_edge, index):
    rows = []
    for i in range(len(index["slew"])):
        rows.append([values[f"{prefix}_{i}_{j}_{tag_edge}"] for j in range(len(index["load"]))])
    return rows


def check_settled(kit, values, tag, output_rises):
    """The output must reach its rail before the transient ends."""
    name = f"v_{tag}"
    if name not in values:
        raise RunError(f"no final output level {name}")
    rail = kit.vdd if output_rises else 0.0
    miss = abs(values[name] - rail) / kit.vdd
    if miss > SETTLED:
        raise RunError(f"output at {values[name]:.4g} V when point {tag} ends, "
                       f"{miss:.1%} of the supply from its rail")


def arc_tables(kit, cell, arc, values, index):
    """Delay, slew, energy and input charge tables of one arc."""
    supply_pins = [pin for pin, kind in cell.supplies.items() if kind in ("primary_power", "nwell")]
    result = {}
    for edge, name in (("r", "rise"), ("f", "fall")):
        result[f"cell_{name}"] = table(values, "d", edge, index)
        result[f"{name}_transition"] = table(values, "t", edge, index)
        energy = []
        for i, slew in enumerate(index["slew"]):
            row = []
            for j, load in enumerate(index["load"]):
                tag = f"{i}_{j}_{edge}"
                check_settled(kit, values, tag, name == "rise")
                _, stop, _ = point_timing(slew, load)
                supplied = -kit.vdd * sum(values[f"e{k}_{tag}"] for k in range(1, len(supply_pins) + 1))
                leak = -kit.vdd * sum(values[f"l{k}a_{tag}"] + values[f"l{k}b_{tag}"]
                                      for k in range(1, len(supply_pins) + 1)) / 2
                internal = supplied - leak * (stop - START)
                if name == "rise":
                    internal -= load * kit.vdd ** 2
                row.append(internal)
            energy.append(row)
        result[f"{name}_energy"] = energy
    return result


def input_capacitance(kit, values, index, grid):
    """Charge over swing at the grid's middle slew and the smallest load."""
    middle = index_position(index["slew"], grid["slew"][len(grid["slew"]) // 2], "slew index")
    rise, fall = [], []
    for tag_edge in ("r", "f"):
        charge = values[f"q_{middle}_0_{tag_edge}"]
        (rise if charge < 0 else fall).append(abs(charge) / kit.vdd)
    return rise, fall


def merged(previous, output, names):
    """The earlier results with the given cells replaced by new ones."""
    for key in ("kit", "corner", "vdd", "temp", "thresholds", "grid", "index"):
        if previous.get(key) != output[key]:
            raise RunError(f"earlier nominal results differ in '{key}', rerun every cell")
    cells = dict(previous.get("cells") or {})
    if not cells:
        raise RunError("earlier nominal results hold no cells")
    cells.update({name: output["cells"][name] for name in names})
    return {**output, "cells": dict(sorted(cells.items()))}


def characterise(kit, cell_names, build, workers=None, merge=False):
    build = Path(build)
    models.prepare(kit, build)
    grid, index = grid_of(kit), index_of(kit)
    cells = [read_cell(kit, name) for name in cell_names]
    path = build / kit.short / kit.corner / "nominal.json"
    if merge and not path.exists():
        raise RunError(f"{path} missing, so there is nothing to merge the rerun cells into")

    # one deck an arc, one leakage deck a cell
    jobs, plan = [], []
    for cell in cells:
        for arc in cell.arcs:
            name = f"nominal_{cell.name}_{arc_label(arc)}"
            deck = arc_deck(kit, cell, arc, index, build)
            expect = [f"{kind}_{p['tag']}" for p in arc_points(kit, arc, index) for kind in ("d", "t", "q", "v")]
            jobs.append(Job(name=name, kit=kit.short, deck=deck, expect=tuple(expect)))
            plan.append((cell, arc, name))
        deck, states = leakage_deck(kit, cell, build)
        jobs.append(Job(name=f"leakage_{cell.name}", kit=kit.short, deck=deck,
                        expect=tuple(f"p_{s['tag']}" for s in states)))

    results, failures = run_jobs(jobs, build / "run" / kit.short, workers, label=f"{kit.short} nominal")
    if failures:
        lines = "\n".join(f"  {error}" for _, error in sorted(failures.items()))
        raise RunError(f"{len(failures)} nominal jobs failed:\n{lines}")

    # assemble the tables
    output = {"kit": kit.short, "corner": kit.corner, "vdd": kit.vdd, "temp": kit.temp,
              "thresholds": THRESHOLDS, "grid": grid, "index": index, "cells": {}}
    for cell in cells:
        entry = {"ports": list(cell.ports), "inputs": list(cell.inputs),
                 "outputs": list(cell.outputs), "supplies": dict(cell.supplies),
                 "function": dict(cell.functions), "arcs": [], "capacitance": {}}
        charges = {pin: ([], []) for pin in cell.inputs}
        for owner, arc, name in plan:
            if owner is not cell:
                continue
            values = results[name]
            tables = arc_tables(kit, cell, arc, values, index)
            entry["arcs"].append({"input": arc.input, "output": arc.output, "sense": arc.sense,
                                  "when": arc.when, "sdf_cond": arc.sdf_cond, **tables})
            rise, fall = input_capacitance(kit, values, index, grid)
            charges[arc.input][0].extend(rise)
            charges[arc.input][1].extend(fall)
        for pin, (rise, fall) in charges.items():
            entry["capacitance"][pin] = {"rise": float(np.mean(rise)), "fall": float(np.mean(fall))}
        leak = results[f"leakage_{cell.name}"]
        _, states = leakage_deck(kit, cell, build)
        entry["leakage"] = [{"when": s["when"], "power": leak[f"p_{s['tag']}"]} for s in states]
        for item in entry["leakage"]:
            if not math.isfinite(item["power"]) or item["power"] <= 0:
                raise RunError(f"{cell.name}: leakage {item['power']} W in state {item['when']}")
        output["cells"][cell.name] = entry

    # keep the other cells of the last run where only some were rerun
    if merge:
        output = merged(json.loads(path.read_text()), output, [cell.name for cell in cells])
        print(f"merged {len(cells)} rerun cells into {len(output['cells'])}", flush=True)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(output, indent=1))
    print(f"wrote {path}", flush=True)
    return output
