"""Pruned sky130 models against the combined library"""

from pilot_skew import nominal
from pilot_skew.cells import read_cell
from pilot_skew.kits import get_kit
from pilot_skew.runner import Job, run_jobs

CELLS = ("inv_1", "buf_1", "nand3_1", "nor2_1", "a21oi_1", "mux2_1", "xor2_1")
SEED = 4242


def test_pruned_models_give_identical_measures(build, tmp_path):
    kit = get_kit("sky130hd")
    full_index = nominal.index_of(kit)
    index = {axis: [values[0], values[-1]] for axis, values in full_index.items()}

    # one seeded mismatch arc deck and one leakage deck a cell, with each model set
    jobs = []
    for short in CELLS:
        cell = read_cell(kit, kit.cell_name(short))
        arc = cell.arcs[0]
        for label, full in (("full", True), ("pruned", False)):
            deck = nominal.arc_deck(kit, cell, arc, index, build, mode="mismatch", seed=SEED,
                                    full_models=full)
            jobs.append(Job(f"{short}_arc_{label}", kit.short, deck, ("d_0_0_r",), seed=SEED))
            deck, states = nominal.leakage_deck(kit, cell, build, mode="mismatch", seed=SEED,
                                                full_models=full)
            jobs.append(Job(f"{short}_leakage_{label}", kit.short, deck, ("p_0",), seed=SEED))
    print(f"running {len(jobs)} seeded mismatch decks with the combined and the pruned models")
    results, failures = run_jobs(jobs, tmp_path, label="pruning")
    assert failures == {}

    # every printed value must agree to all its digits
    for short in CELLS:
        for kind in ("arc", "leakage"):
            full, pruned = results[f"{short}_{kind}_full"], results[f"{short}_{kind}_pruned"]
            assert full.keys() == pruned.keys()
            assert full == pruned, f"{short} {kind} differs between model sets"
            print(f"  {short} {kind}: {len(full)} values identical")


def test_mismatch_draw_moves_with_seed(build, tmp_path):
    kit = get_kit("sky130hd")
    cell = read_cell(kit, kit.cell_name("inv_1"))
    full_index = nominal.index_of(kit)
    index = {axis: [values[0]] for axis, values in full_index.items()}
    jobs = [Job(f"seed{seed}", kit.short,
                nominal.arc_deck(kit, cell, cell.arcs[0], index, build, mode="mismatch", seed=seed),
                ("d_0_0_r",), seed=seed) for seed in (1, 2)]
    results, failures = run_jobs(jobs, tmp_path, label="seeds")
    assert failures == {}
    assert results["seed1"]["d_0_0_r"] != results["seed2"]["d_0_0_r"]
