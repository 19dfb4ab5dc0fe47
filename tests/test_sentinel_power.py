"""Power simulation of the sentinels on small cases"""

import json
import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.special import ndtr

from pilot_skew import sentinel_power, sentinels
from pilot_skew.sentinel_power import PowerError
from pilot_skew.sigma import K, split_normal_quantile

COUNTS = {"mismatch_fit": 50, "mismatch_heldout": 50, "both_fit": 200, "both_heldout": 200, "release": 400}
DELAY = "delay:A_Y:rise:5_5"


def test_swapped_pair_is_the_pair_with_the_quantile_sides_exchanged():
    rng = np.random.default_rng(5)
    values = 1.0 + 0.05 * np.where(rng.random(400) < 0.4, -np.abs(rng.standard_normal(400)),
                                   1.5 * np.abs(rng.standard_normal(400)))
    (early, late), (swapped_early, swapped_late) = sentinel_power.sigma_pairs(values, 1.0)

    # the swap as the fault plants it: each side's sigma taken from the other in the quantile function
    fitted = sentinel_power.fit_split_normal(values)
    low, high = (split_normal_quantile(ndtr(level), fitted["mode"], fitted["right"], fitted["left"])
                 for level in (-K, K))
    print(f"  correct ({early:.5f}, {late:.5f}), swapped ({swapped_early:.5f}, {swapped_late:.5f})")
    assert swapped_early == pytest.approx((1.0 - low) / K, rel=1e-12)
    assert swapped_late == pytest.approx((high - 1.0) / K, rel=1e-12)
    assert late > early and swapped_late < swapped_early


def test_failed_fit_gives_no_pair():
    assert sentinel_power.sigma_pairs(np.linspace(0.0, 1.0, 5), 0.5) is None


def test_needed_factor_matches_the_hand_calculation():
    # mean z -0.5 with unit sigma: (3.090 + 2.326)^2 / 0.25
    factor = sentinel_power.needed_factor(-0.5, 0.8, sentinels.SWAP_THRESHOLD)
    assert factor == pytest.approx((sentinels.SWAP_THRESHOLD + 2.3263478740408408) ** 2 / 0.25, rel=1e-9)
    assert sentinel_power.needed_factor(0.0, 1.0, 3.0) is None


def leakage_truth():
    return SimpleNamespace(both=SimpleNamespace(columns=[DELAY, "leakage:A0"]))


def draw(rng, count, rho):
    """D and ln P of 200 samples, ln P with a spread of 0.8 and correlation rho."""
    latent = rng.standard_normal((count, 2))
    log_leakage = rho * latent[:, 0] + math.sqrt(1.0 - rho ** 2) * latent[:, 1]
    return {DELAY: 1.0 + 0.03 * latent[:, 0], "leakage:A0": 0.8 * log_leakage}


@pytest.mark.parametrize("rho", [-0.8, 0.0])
def test_leakage_case_judges_the_correct_and_the_linear_fit(rho):
    rng = np.random.default_rng(11)
    fitted, held = draw(rng, 200, rho), draw(rng, 200, rho)
    correct = sentinel_power.leakage_case(leakage_truth(), fitted, held, "A0", linear=False)
    linear = sentinel_power.leakage_case(leakage_truth(), fitted, held, "A0", linear=True)
    print(f"  correct {correct}\n  linear {linear}")
    assert correct["unfitted"] == [] and 0 < correct["probability"] <= 1
    assert correct["p0"] == pytest.approx(np.quantile(np.exp(fitted["leakage:A0"]), 0.02))

    # the linear fit takes P itself, which without the delay's correlation is too skewed for the clamp
    if rho == 0:
        assert linear["z"] is None and "reached its limit" in linear["unfitted"][0]
    else:
        assert linear["unfitted"] == [] and linear["model"] != pytest.approx(correct["model"], rel=1e-3)


def record(number, swap, leakage_correct, leakage_fault):
    return {"replicate": number, "cpu_seconds": 1.0, "swap": swap, "swap_left_out": {"main": 0, "sample": 1, "both": 0},
            "leakage_state": "nand3_1 A0", "leakage_spread": 0.7,
            "leakage": {"correct": leakage_correct, "fault": leakage_fault}}


def judged(probability, z=0.5):
    return {"z": z, "probability": probability, "unfitted": []}


UNFITTED = {"z": None, "unfitted": ["delay: gamma_y reached its limit (5)"]}


def test_summary_counts_each_side_of_both_thresholds():
    just = 1e-9
    threshold = sentinels.SWAP_THRESHOLD
    records = [record(0, {"correct": -threshold + just, "fault": -threshold - just, "every source swapped": -9.0},
                      judged(sentinels.FALSE_ALARM), judged(sentinels.FALSE_ALARM * (1 - just), -4.0)),
               record(1, {"correct": 2.0, "fault": 1.0, "every source swapped": 0.0},
                      judged(0.5), UNFITTED)]
    truths = [SimpleNamespace(short="nand3_1", counts=COUNTS, inputs={})]
    section = sentinel_power.summarise(truths, records)
    print(json.dumps(section["swap"], indent=1))
    assert section["swap"]["correct"]["fails"] == 0.0
    assert section["swap"]["fault"]["fails"] == 0.5
    assert section["swap"]["every source swapped"]["fails"] == 0.5
    leakage = section["linear_leakage"]
    assert leakage["correct"]["fails"] == 0.0
    assert leakage["fault"] == {**leakage["fault"], "fails": 1.0, "fails_by_statistic": 0.5, "fails_unfitted": 0.5}
    assert leakage["fault"]["first_unfitted"] == "delay: gamma_y reached its limit (5)"
    assert section["left_out"] == {"main": 0, "sample": 2, "both": 0}


def settings():
    truths = [SimpleNamespace(kit="sky130hd", short="nand3_1", counts=COUNTS, digest="0" * 64)]
    return sentinel_power.chunk_settings(truths, 0, 2)


@pytest.mark.parametrize("text, message", [
    ("{", "not readable JSON"),
    (json.dumps({"settings": {}, "records": []}), "other settings"),
    (json.dumps({"settings": "SETTINGS", "records": [{"replicate": 0}]}), "not replicates 0 to 1"),
    (json.dumps({"settings": "SETTINGS", "records": [{"replicate": 1}, {"replicate": 0}]}), "not replicates 0 to 1"),
])
def test_garbled_or_foreign_chunk_is_refused(tmp_path, text, message):
    path = tmp_path / "chunk_0000.json"
    path.write_text(text.replace('"SETTINGS"', json.dumps(settings())))
    with pytest.raises(PowerError, match=message):
        sentinel_power.read_chunk(path, settings())


def test_whole_chunk_is_read_back(tmp_path):
    path = tmp_path / "chunk_0000.json"
    records = [{"replicate": 0}, {"replicate": 1}]
    path.write_text(json.dumps({"settings": settings(), "records": records}))
    assert sentinel_power.read_chunk(path, settings()) == records


def test_replicate_count_must_be_a_positive_whole_number(tmp_path):
    for count in (0, -1, 1.5, True):
        with pytest.raises(PowerError, match="not a positive whole number"):
            sentinel_power.run(["sky130hd"], ["nand3_1"], count, tmp_path, tmp_path / "bounds.json",
                               tmp_path / "out.json")
    assert not math.isnan(sentinels.SWAP_THRESHOLD)
