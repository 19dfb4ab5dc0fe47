"""Device model sets"""

import dataclasses
from pathlib import Path

import pytest

from pilot_skew import models, nominal
from pilot_skew.cells import read_cell
from pilot_skew.kits import KitError, get_kit
from pilot_skew.runner import Job, run_jobs

CELLS = ("inv_1", "buf_1", "nand3_1", "nor2_1", "a21oi_1", "mux2_1", "xor2_1")
STATISTICAL_CELLS = ("nand3_1", "xor2_1")
SEED = 4242


def corner_index(kit, count=2):
    """The first and last slew and load of the kit's index, or the first only."""
    full_index = nominal.index_of(kit)
    return {axis: [values[0], values[-1]][:count] for axis, values in full_index.items()}


def compare_model_sets(build, tmp_path, mode, cells):
    """Run a seeded arc and leakage deck a cell with the kit's files and the pruned copy."""
    kit = get_kit("sky130hd")
    index = corner_index(kit)

    # one seeded arc deck and one leakage deck a cell, with each model set
    jobs = []
    for short in cells:
        cell = read_cell(kit, kit.cell_name(short))
        arc = cell.arcs[0]
        for label, full in (("full", True), ("pruned", False)):
            deck = nominal.arc_deck(kit, cell, arc, index, build, mode=mode, seed=SEED,
                                    full_models=full)
            jobs.append(Job(f"{short}_arc_{label}", kit.short, deck, ("d_0_0_r",), seed=SEED))
            deck, states = nominal.leakage_deck(kit, cell, build, mode=mode, seed=SEED,
                                                full_models=full)
            jobs.append(Job(f"{short}_leakage_{label}", kit.short, deck, ("p_0",), seed=SEED))
    print(f"running {len(jobs)} seeded {mode} decks with the combined and the pruned models")
    results, failures = run_jobs(jobs, tmp_path, label=f"pruning {mode}")
    assert failures == {}

    # every printed value must agree to all its digits
    for short in cells:
        for kind in ("arc", "leakage"):
            full, pruned = results[f"{short}_{kind}_full"], results[f"{short}_{kind}_pruned"]
            assert full.keys() == pruned.keys()
            differing = sorted(name for name in full if full[name] != pruned[name])
            assert differing == [], (f"{short} {kind} {mode}: {len(differing)} values differ, "
                                     f"first {differing[0]} {full[differing[0]]} against "
                                     f"{pruned[differing[0]]}")
            print(f"  {short} {kind} {mode}: {len(full)} values identical")


# Pruned sky130 copy

def test_pruned_models_give_identical_measures(build, tmp_path):
    compare_model_sets(build, tmp_path, "mismatch", CELLS)


@pytest.mark.parametrize("mode", ["process", "both"])
def test_pruned_statistical_models_give_identical_measures(mode, build, tmp_path):
    compare_model_sets(build, tmp_path, mode, STATISTICAL_CELLS)


def test_pruned_library_holds_every_section(build):
    text = (build / "models" / "sky130hd" / "sky130.lib.spice").read_text()
    for section, switches in models.SKY130_SECTIONS.items():
        body = models.section_lines(build / "models" / "sky130hd" / "sky130.lib.spice", section)
        legacy = [name for name in models.includes_of(body) if "parameters/" in name]
        print(f"  {section}: {switches}, {len(legacy)} legacy parameter files")
        assert models.params_of(body)["MC_MM_SWITCH"] == str(switches["MC_MM_SWITCH"])
        assert models.params_of(body)["MC_PR_SWITCH"] == str(switches["MC_PR_SWITCH"])
        assert len(legacy) == (2 if switches["MC_PR_SWITCH"] else 0)
    assert "models_fet.spice" not in text


def test_full_both_is_the_kit_process_section_with_mismatch(build):
    kit = get_kit("sky130hd")
    lines = models.model_lines(kit, build, "both", full=True).splitlines()
    kit_section = models.section_lines(kit.path(models.SKY130_COMBINED) / "sky130.lib.spice", "mc")
    print(f"full both model set of {len(lines)} lines against {len(kit_section)} in the kit's mc")
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_PR_SWITCH=1" in lines
    assert [Path(name).name for name in models.includes_of(lines)] == \
        [Path(name).name for name in models.includes_of(kit_section)]
    assert all(Path(name).is_absolute() for name in models.includes_of(lines))


def test_kit_section_that_differs_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(models, "SKY130_LEGACY", ("parameters/critical.spice", "parameters/invariant.spice"))
    with pytest.raises(KitError, match="section mc differs from the pruned one: no include of "
                                       "parameters/invariant.spice"):
        models.prune_sky130(get_kit("sky130hd"), tmp_path)
    print("a pruned section that the kit's mc does not match was refused")


# Seeds and modes

def test_mismatch_draw_moves_with_seed(build, tmp_path):
    kit = get_kit("sky130hd")
    cell = read_cell(kit, kit.cell_name("inv_1"))
    index = corner_index(kit, count=1)
    jobs = [Job(f"seed{seed}", kit.short,
                nominal.arc_deck(kit, cell, cell.arcs[0], index, build, mode="mismatch", seed=seed),
                ("d_0_0_r",), seed=seed) for seed in (1, 2)]
    results, failures = run_jobs(jobs, tmp_path, label="seeds")
    assert failures == {}
    assert results["seed1"]["d_0_0_r"] != results["seed2"]["d_0_0_r"]


def test_ihp_both_differs_from_each_section_and_seed(build, tmp_path):
    kit = get_kit("sg13g2")
    cell = read_cell(kit, kit.cell_name("nand3_1"))
    index = corner_index(kit)
    runs = (("mismatch", 1), ("process", 1), ("both", 1), ("both", 2))
    jobs = [Job(f"{mode}_{seed}", kit.short,
                nominal.arc_deck(kit, cell, cell.arcs[0], index, build, mode=mode, seed=seed),
                ("d_0_0_r",), seed=seed) for mode, seed in runs]
    results, failures = run_jobs(jobs, tmp_path, label="ihp modes")
    assert failures == {}

    # compare every delay with each other run
    delays = sorted(name for name in results["both_1"] if name.startswith("d_"))
    for other in ("mismatch_1", "process_1", "both_2"):
        same = [name for name in delays if results["both_1"][name] == results[other][name]]
        print(f"  both seed 1 against {other}: {len(delays) - len(same)} of {len(delays)} delays differ")
        assert same == []


# Composed model sets

def left_out(kit, build, tmp_path, marker):
    """The both model line, pointing at a copy of its library without the lines naming marker."""
    line = models.model_lines(kit, build, "both")
    library = Path(line.split('"')[1])
    kept = [text for text in library.read_text().splitlines() if marker not in text]
    copy = tmp_path / f"{kit.short}_left_out.lib"
    copy.write_text("\n".join(kept) + "\n")
    return line, line.replace(str(library), str(copy))


@pytest.mark.parametrize("kit_name, marker, undefined", [
    ("sg13g2", "sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_dw_mm"),
    ("sky130hd", "MC_MM_SWITCH", "mc_mm_switch"),
])
def test_both_without_mismatch_part_fails(kit_name, marker, undefined, build, tmp_path):
    kit = get_kit(kit_name)
    cell = read_cell(kit, kit.cell_name("inv_1"))
    line, shortened = left_out(kit, build, tmp_path, marker)
    deck = nominal.arc_deck(kit, cell, cell.arcs[0], corner_index(kit, count=1), build,
                            mode="both", seed=SEED)
    assert line in deck
    job = Job("left_out", kit.short, deck.replace(line, shortened), ("d_0_0_r",), seed=SEED)
    results, failures = run_jobs([job], tmp_path / "run", label=f"{kit_name} left out")
    print(f"  {kit_name} without {marker}: {failures.get('left_out', 'ran')}")
    assert results == {} and "left_out" in failures
    log = (tmp_path / "run" / "left_out" / "run.log").read_text()
    assert f"Undefined parameter [{undefined}]" in log


def test_ihp_composed_file_takes_the_kit_lines(build):
    kit = get_kit("sg13g2")
    kit_section = models.section_lines(kit.path(models.IHP_MODELS) / "cornerMOSlv.lib",
                                       models.IHP_PROCESS)
    path = build / "models" / "sg13g2" / models.IHP_COMPOSED_FILE
    composed = models.section_lines(path, models.IHP_COMPOSED)
    taken = {name: value for name, value in models.params_of(kit_section).items()
             if name.endswith("_norm") or "_svaricap_" in name}
    print(f"{len(taken)} parameters of {models.IHP_PROCESS} in {path.name}")
    assert models.params_of(composed) == taken
    assert len(taken) == 36
    assert [Path(name).name for name in models.includes_of(composed)] == \
        list(models.IHP_COMPOSED_INCLUDES)
    assert all(Path(name).is_absolute() for name in models.includes_of(composed))


def stat_body(kit):
    return models.section_lines(kit.path(models.IHP_MODELS) / "cornerMOSlv.lib", models.IHP_PROCESS)


@pytest.mark.parametrize("change, message", [
    (lambda body: [text for text in body if "_norm" not in text], "no nmos _norm parameters"),
    (lambda body: [text for text in body if "svaricap" not in text], "no svaricap parameters"),
    (lambda body: body[:-1], "includes sg13g2_moslv_stat.lib, expected"),
    (lambda body: body + [".param sg13g2_lv_nmos_vfbo = 1.0"], "unexpected statement"),
])
def test_ihp_composition_refuses_changed_section(change, message):
    kit = get_kit("sg13g2")
    with pytest.raises(KitError, match=message):
        models.ihp_composed_lines(change(stat_body(kit)), kit.path(models.IHP_MODELS))
    print(f"refused: {message}")


def test_missing_section_is_refused(tmp_path):
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".LIB mos_tt\n.param a = 1\n.ENDL mos_tt\n")
    with pytest.raises(KitError, match="one closed section 'mos_tt_stat', found 0"):
        models.section_lines(library, "mos_tt_stat")
    library.write_text(".LIB mos_tt_stat\n.param a = 1\n")
    with pytest.raises(KitError, match="one closed section 'mos_tt_stat', found 1"):
        models.section_lines(library, "mos_tt_stat")
    print("missing and unclosed sections refused")


def test_ihp_both_needs_kit_stage(tmp_path):
    with pytest.raises(KitError, match="composed both models missing .* run the kit stage first"):
        models.model_lines(get_kit("sg13g2"), tmp_path, "both")
    print("IHP both before the kit stage refused")


# Mode names

def test_every_mode_has_model_lines(build):
    for kit_name in ("sky130hd", "sg13g2"):
        kit = get_kit(kit_name)
        for mode in ("nominal", "mismatch", "process", "both"):
            for full in (False, True):
                lines = models.model_lines(kit, build, mode, full=full)
                assert lines.strip()
        print(f"  {kit_name}: model lines for four modes, pruned and full")


def test_unknown_mode_names_the_kit(build):
    with pytest.raises(KitError, match="kit sky130hd has no variation mode 'corner'"):
        models.model_lines(get_kit("sky130hd"), build, "corner")
    with pytest.raises(KitError, match="kit sg13g2 has no variation mode 'Both'"):
        models.model_lines(get_kit("sg13g2"), build, "Both")
    made_up = dataclasses.replace(get_kit("sky130hd"), name="nokit", short="nokit")
    with pytest.raises(KitError, match="kit nokit has no variation mode 'both'"):
        models.model_lines(made_up, build, "both")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit("nokit")
    print("unknown modes and kit refused")
