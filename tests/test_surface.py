"""Explicit variables of the response surface"""

import json
import math

import pytest

from pilot_skew import audit, models, montecarlo, surface
from pilot_skew.cells import read_cell
from pilot_skew.kits import KitError, get_kit
from pilot_skew.nominal import grid_of
from pilot_skew.runner import Job, run_job, run_jobs

# one draw of each kit, a device whose sigma the audit measures with 16 seeds
DRAWS = {"sky130hd": "X1:delvto", "sg13g2": "XN1:delvto"}


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_variables_at_zero_give_the_nominal_result(kit_name, build, tmp_path):
    kit = get_kit(kit_name)
    cell = read_cell(kit, kit.cell_name("nand3_1"))
    points = montecarlo.sample_points(kit, "reference", grid_of(kit))
    deck, _, columns = montecarlo.sample_deck(kit, cell, build, "nominal", points)
    nominal = run_job(Job("nominal", kit.short, deck, tuple(columns)), tmp_path)

    # the same transients with the nominal models and with every variable at 0
    jobs = []
    for label, mode, variables in (("plain", "nominal", None), ("zero", "mismatch", {})):
        deck, _, _ = montecarlo.sample_deck(kit, cell, build, mode, points, nominal=nominal,
                                            variables=variables)
        jobs.append(Job(label, kit.short, deck, tuple(columns)))
    results, failures = run_jobs(jobs, tmp_path / "runs", label=f"{kit_name} zero")
    assert failures == {}
    differing = [name for name in columns if results["plain"][name] != results["zero"][name]]
    print(f"  {kit_name}: {len(columns)} measures, {len(differing)} differ at z = 0")
    assert not differing


def probe(kit, build, cells, targets, variables, folder):
    lines = models.model_lines(kit, build, "mismatch", variables=True)
    subckts = [montecarlo.variable_subckt(kit, cell, variables) for _, cell in cells]
    deck = audit.probe_deck(kit, "variables", 1, cells, targets, models=lines, subckts=subckts)
    run_job(Job("probe", kit.short, deck, (), seed=None), folder)
    return audit.parse_probe((folder / "probe" / audit.PROBE_FILE).read_text(), targets, "variables")


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_one_variable_moves_its_parameter_by_the_audited_sigma(kit_name, build, tmp_path):
    kit = get_kit(kit_name)
    cells, targets = audit.probe_targets(kit, ["nand3_1"])
    draw = DRAWS[kit_name]
    instance, _, parameter = draw.partition(":")

    # probe the parameters at z = 0 and with one variable at 1
    zero = probe(kit, build, cells, targets, {}, tmp_path / "zero")
    one = probe(kit, build, cells, targets, {draw: 1.0}, tmp_path / "one")
    moved = {key: one[key] - zero[key] for key in zero
             if isinstance(zero[key], float) and one[key] != zero[key]}
    print(f"  {kit_name} {draw} at z = 1 moved {sorted(moved)}")
    key = ("nand3_1", instance, "instance", parameter)
    assert set(moved) == {key}

    # compare the step with the sigma of 16 seeds of the kit's own draws
    section = models.SECTIONS[(kit.short, "mismatch")]
    result = audit.run_audit(kit_name, ["nand3_1"], tmp_path / "audit", sections=[section])
    (record,) = [record for record in result["sections"][section]["parameters"]
                 if (record["cell"], record["instance"], record["kind"], record["name"]) == key]
    ratio = moved[key] / record["sigma"]
    bound = 1 + 3 * audit.relative_error(record["count"])
    print(f"  step {moved[key]:.4g}, audited sigma {record['sigma']:.4g} over {record['count']} seeds, "
          f"ratio {ratio:.3f}, bound 1 / {bound:.2f} to {bound:.2f}")
    assert 1 / bound < ratio < bound


def test_unknown_variable_and_instance_are_refused():
    kit = get_kit("sg13g2")
    cell = read_cell(kit, kit.cell_name("nand3_1"))
    with pytest.raises(montecarlo.SampleError, match="not a variable"):
        montecarlo.variable_subckt(kit, cell, {"XN1:vth0": 1.0})
    with pytest.raises(montecarlo.SampleError, match="no instance XN9"):
        montecarlo.variable_subckt(kit, cell, {"XN9:delvto": 1.0})
    text = montecarlo.variable_subckt(kit, cell, {"XN1:delvto": -1.5, "XN1:w": 0.5})
    line = next(line for line in text.splitlines() if line.startswith("XN1 "))
    print(f"  {line}")
    assert line.endswith(" zvt=-1.5 zw=0.5")


def write_audit(folder, kit, records, cells=("nand3_1",)):
    section = models.SECTIONS[(kit.short, "mismatch")]
    path = folder / kit.short / "audit.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cells": list(cells), "sections": {section: {"parameters": records}}}))


def record(instance, name, varied=True, cell="nand3_1"):
    return {"cell": cell, "instance": instance, "kind": "instance", "name": name, "varied": varied}


def test_variables_follow_the_audit(tmp_path):
    kit = get_kit("sg13g2")
    write_audit(tmp_path, kit, [record("XN1", "w"), record("XN0", "delvto"), record("XN0", "l", varied=False),
                                record("XN1", "delvto", cell="nor2_1")])
    variables = surface.cell_variables(kit, tmp_path, "mismatch", "nand3_1")
    print(f"  variables {variables}")
    assert variables == ["XN0:delvto", "XN1:w"]


AUDIT_FAULTS = {
    "varied parameter without a variable": ([record("XN1", "vth0")], ("nand3_1",), "has no variable"),
    "nothing varied": ([record("XN1", "w", varied=False)], ("nand3_1",), "found nothing varying"),
    "cell not probed": ([record("XN1", "w")], ("inv_1",), "did not probe nand3_1"),
}


@pytest.mark.parametrize("label", list(AUDIT_FAULTS))
def test_variables_refuse_a_garbled_audit(label, tmp_path):
    kit = get_kit("sg13g2")
    records, cells, message = AUDIT_FAULTS[label]
    write_audit(tmp_path, kit, records, cells)
    with pytest.raises(surface.SurfaceError, match=message) as error:
        surface.cell_variables(kit, tmp_path, "mismatch", "nand3_1")
    print(f"  {label}: {error.value}")


def test_missing_audit_fails(tmp_path):
    with pytest.raises(surface.SurfaceError, match="audit.json missing"):
        surface.cell_variables(get_kit("sky130hd"), tmp_path, "mismatch", "nand3_1")


def test_responses_refuse_a_non_positive_leakage():
    columns = {"d_0": "delay:A_Y:rise:5_5", "p_0": "leakage:A0"}
    values = surface.responses({"d_0": 2e-11, "p_0": 3e-12}, columns, {"d_0": 1e-11, "p_0": 1e-12})
    print(f"  {values}")
    assert values == {"delay:A_Y:rise:5_5": 2.0, "leakage:A0": pytest.approx(math.log(3.0))}
    with pytest.raises(surface.SurfaceError, match="leakage:A0 is not positive"):
        surface.responses({"d_0": 2e-11, "p_0": 0.0}, columns, {"d_0": 1e-11, "p_0": 1e-12})


def test_agauss_becomes_a_variable():
    line = "  + delvto='agauss(0, mm_vt/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
    result = models.agauss_as_variable(line, "zvt")
    print(f"  {result.strip()}")
    assert result == "  + delvto='(0+(mm_vt/sqrt(m*l*w*1e12))*zvt)'"
    with pytest.raises(KitError, match="closing parenthesis"):
        models.agauss_as_variable("  + w='agauss(w, dw, (1)'", "zw")
    with pytest.raises(KitError, match="2 arguments"):
        models.agauss_as_variable("  + w='agauss(w, dw)'", "zw")
