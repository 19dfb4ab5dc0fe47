"""Variation audit"""

import pytest

from pilot_skew import audit, models
from pilot_skew.audit import AuditError
from pilot_skew.kits import get_kit
from pilot_skew.runner import Job, run_jobs

CELLS = ("inv_1", "nand3_1")
FRESH_SEEDS = (1001, 1002)
BOTH_SEEDS = (1, 2)

NFET = ("inv_1", "X0", "sky130_fd_pr__nfet_01v8", "m.xinv_1.x0.msky130_fd_pr__nfet_01v8")
PFET = ("inv_1", "X1", "sky130_fd_pr__pfet_01v8_hvt", "m.xinv_1.x1.msky130_fd_pr__pfet_01v8_hvt")

INSTANCE_BLOCK = """probe inv_1 {name} instance
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xinv_1.{lower}.msky130_fd
      model xinv_1.{lower}:nshort_model
          l               1.5e-07
     delvto            {delvto}
"""

MODEL_BLOCK = """probe inv_1 {name} model
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xinv_1.{lower}:nshort_model

       toxe              4.23e-09
    lintnoi <<NAN, error = 7>>
pofacneffac                     0

"""


def show_output(delvto=("-0.0593546", "0.0127702"), skip=None):
    text = ""
    for name, value in zip(("X0", "X1"), delvto):
        for kind, block in (("instance", INSTANCE_BLOCK), ("model", MODEL_BLOCK)):
            if (name, kind) != skip:
                text += block.format(name=name, lower=name.lower(), delvto=value)
    return text


@pytest.fixture(scope="module")
def audits(tmp_path_factory):
    """Each kit's audit of the small cell set, run once."""
    done = {}

    def get(kit):
        if kit not in done:
            build = tmp_path_factory.mktemp(f"audit_{kit}")
            print(f"auditing {kit} on {' '.join(CELLS)} with {len(audit.SEEDS)} seeds")
            done[kit] = (audit.run_audit(kit, CELLS, build), build)
        return done[kit]
    return get


def records(result, section):
    return {(record["cell"], record["instance"], record["kind"], record["name"]): record
            for record in result["sections"][section]["parameters"]}


def device_of(result, record):
    return result["devices"][f"{record['cell']} {record['instance']}"]


# Parser

def test_parser_reads_show_output():
    values = audit.parse_probe(show_output(), [NFET, PFET])
    print(f"parsed {len(values)} values")
    assert values[("inv_1", "X0", "instance", "delvto")] == -0.0593546
    assert values[("inv_1", "X1", "model", "toxe")] == 4.23e-09
    assert values[("inv_1", "X0", "model", "lintnoi")] == "<<NAN, error = 7>>"
    assert values[("inv_1", "X0", "model", "pofacneffac")] == 0.0


def test_parser_refuses_garbled_row():
    text = show_output().replace("toxe              4.23e-09", "toxe = 4.23e-09 (clamped)", 1)
    with pytest.raises(AuditError, match=r"probe:\d+: not a parameter row: toxe = 4.23e-09"):
        audit.parse_probe(text, [NFET, PFET])


def test_parser_refuses_missing_block():
    with pytest.raises(AuditError, match="no model block for inv_1 X1"):
        audit.parse_probe(show_output(skip=("X1", "model")), [NFET, PFET])


def test_parser_refuses_empty_log():
    with pytest.raises(AuditError, match="no probe output"):
        audit.parse_probe("", [NFET, PFET])


def test_parser_refuses_block_without_numbers():
    text = show_output().replace("       toxe              4.23e-09\n", "", 1)
    text = text.replace("pofacneffac                     0\n", "", 1)
    with pytest.raises(AuditError, match="model block for inv_1 X0 holds no numeric value"):
        audit.parse_probe(text, [NFET, PFET])


def test_parser_refuses_foreign_device():
    text = show_output().replace("device m.xinv_1.x1.msky130_fd", "device m.xbuf_1.x1.msky130_fd")
    with pytest.raises(AuditError, match="does not belong to inv_1 X1"):
        audit.parse_probe(text, [NFET, PFET])


# Classifier

def test_last_digit_change_is_varied():
    samples = {1: {"a": 1.23456e-08, "b": 0.5}, 2: {"a": 1.23457e-08, "b": 0.5}}
    summary = audit.summarise(samples)
    print(f"a varied {summary['a']['varied']}, b varied {summary['b']['varied']}")
    assert summary["a"]["varied"] and summary["a"]["count"] == 2
    assert not summary["b"]["varied"] and summary["b"]["value"] == 0.5


def test_text_values_compare_as_text():
    samples = {seed: {"lintnoi": "<<NAN, error = 7>>"} for seed in (1, 2, 3)}
    assert audit.summarise(samples)["lintnoi"] == {"varied": False, "value": "<<NAN, error = 7>>"}


def test_global_and_per_instance_draws():
    same = [[1.0e-8, 1.2e-8, 0.9e-8], [2.0e-8, 2.2e-8, 1.9e-8]]
    unequal = [[1.0e-8, 1.2e-8, 0.9e-8], [2.0e-8, 2.4e-8, 1.8e-8]]
    print("same deviations global, unequal ones per instance, in both orders")
    assert audit.draw_kind(same) == "global"
    assert audit.draw_kind(same[::-1]) == "global"
    assert audit.draw_kind(unequal) == "per instance"
    assert audit.draw_kind(unequal[::-1]) == "per instance"
    assert audit.draw_kind(same[:1]) == "undetermined"


def test_draw_limit_is_two_last_digits():
    # one last digit of 1e-13 on each value, so the slack is 2e-13
    within = [[1.00000e-8, 1.10000e-8], [2.00000e-8, 2.10002e-8]]
    beyond = [[1.00000e-8, 1.10000e-8], [2.00000e-8, 2.10005e-8]]
    assert audit.draw_kind(within) == "global"
    assert audit.draw_kind(beyond) == "per instance"


# Names

def test_unknown_kit_and_section():
    with pytest.raises(AuditError, match="unknown kit 'nokit'"):
        audit.kit_entry("nokit")
    with pytest.raises(AuditError, match="no audited section 'tt_nosection'"):
        audit.kit_entry("sky130hd", ["tt_nosection"])
    print("unknown kit and section refused")


# Probes against the kits

def test_wrong_instance_path_fails(monkeypatch, tmp_path):
    wrong = dict(audit.INNER_DEVICES, sg13_lv_nmos="nsg13_lv_nmos_wrong")
    monkeypatch.setattr(audit, "INNER_DEVICES", wrong)
    with pytest.raises(AuditError, match="No matching instances or models"):
        audit.probe_seeds("sg13g2", ["inv_1"], (1,), tmp_path, sections=["mos_tt_mismatch"])
    print("a wrong instance path failed the probe")


@pytest.mark.parametrize("kit", ["sky130hd", "sg13g2"])
def test_fresh_seeds_agree_with_audit(kit, audits, tmp_path):
    result, _ = audits(kit)
    fresh = audit.probe_seeds(kit, CELLS, FRESH_SEEDS, tmp_path)
    for section in result["sections"]:
        first, second = (fresh[section][seed] for seed in FRESH_SEEDS)
        listed = records(result, section)
        assert set(listed) == set(first)

        # every varied value moves and every fixed one stays
        still = [key for key, record in listed.items() if record["varied"] and first[key] == second[key]]
        moved = [key for key, record in listed.items()
                 if not record["varied"] and not (first[key] == second[key] == record["value"])]
        varied = sum(record["varied"] for record in listed.values())
        print(f"{kit} {section}: {varied} varied, {len(listed) - varied} fixed, "
              f"{len(still)} varied ones equal under seeds {FRESH_SEEDS}, {len(moved)} fixed ones moved")
        assert still == [], f"varied but equal under both fresh seeds: {still[:5]}"
        assert moved == [], f"fixed but moved under the fresh seeds: {moved[:5]}"


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_both_moves_what_each_section_moves(kit_name, build, tmp_path):
    """Keys that move between two seeds under both, against those of the kit's two sections.

    The audited mismatch and process sections of the kit's own library and
    the both model lines are probed under the same two seeds. The keys (cell,
    instance, kind, parameter) whose printed value moves under both must be
    exactly the union of those that move under each section alone.
    """
    kit = get_kit(kit_name)
    cells, targets = audit.probe_targets(kit, CELLS)
    runs = {mode: (section, None) for section, mode in audit.KITS[kit.short]["sections"].items()}
    runs["both"] = ("both", models.model_lines(kit, build, "both"))

    # probe each section and both under each seed
    jobs = [Job(f"{section}_seed{seed}", kit.short,
                audit.probe_deck(kit, section, seed, cells, targets, models=lines), seed=seed)
            for section, lines in runs.values() for seed in BOTH_SEEDS]
    print(f"{kit_name}: {len(jobs)} probe decks of {len(targets)} transistors")
    _, failures = run_jobs(jobs, tmp_path, label=f"{kit_name} both probes")
    assert failures == {}

    # collect the keys that move between the seeds
    moved, printed = {}, {}
    for mode, (section, _) in runs.items():
        first, second = (audit.parse_probe((tmp_path / f"{section}_seed{seed}" / audit.PROBE_FILE)
                                           .read_text(), targets, section) for seed in BOTH_SEEDS)
        printed[mode] = set(first)
        moved[mode] = {key for key in first if first[key] != second[key]}
        names = sorted({name for _, _, _, name in moved[mode]})
        print(f"  {kit_name} {mode} ({section}): {len(moved[mode])} of {len(first)} values "
              f"moved, names {' '.join(names)}")
    assert printed["both"] == printed["mismatch"] == printed["process"]

    # compare with the union of the sections
    union = moved["mismatch"] | moved["process"]
    assert moved["mismatch"] and moved["process"]
    assert moved["both"] & moved["mismatch"] and moved["both"] & moved["process"]
    assert moved["both"] == union, (f"only under both: {sorted(moved['both'] - union)[:5]}, "
                                    f"not under both: {sorted(union - moved['both'])[:5]}")


def test_sky130_cases(audits):
    result, _ = audits("sky130hd")

    # process section
    process = records(result, "mc")
    varied = {record["name"] for record in process.values() if record["varied"]}
    print(f"sky130 mc varies {sorted(varied)}")
    assert varied == {"lint", "wint"}
    for record in process.values():
        if record["name"] in ("delvto", "cjs", "cjd", "cjsws", "cjswd", "cjswgs", "cjswgd"):
            assert not record["varied"], record
        if record["name"] in ("lint", "wint"):
            assert record["kind"] == "model" and record["draw"] == "per instance", record

    # mismatch section
    mismatch = records(result, "tt_mm")
    varied = [record for record in mismatch.values() if record["varied"]]
    print(f"sky130 tt_mm varies {sorted({record['name'] for record in varied})} "
          f"in {len(varied)} instances")
    assert {record["name"] for record in varied} == {"delvto"}
    assert {record["draw"] for record in varied} == {"per instance"}
    assert len(varied) == len(result["devices"])


def test_sg13g2_cases(audits):
    result, _ = audits("sg13g2")

    # process section
    process = records(result, "mos_tt_stat")
    varied = {(device_of(result, record), record["name"]) for record in process.values() if record["varied"]}
    draws = {record["draw"] for record in process.values() if record["varied"]}
    nmos = {name for device, name in varied if device == "sg13_lv_nmos"}
    pmos = {name for device, name in varied if device == "sg13_lv_pmos"}
    print(f"sg13g2 mos_tt_stat varies {len(nmos)} NMOS and {len(pmos)} PMOS parameters, draws {draws}")
    assert "muew" not in pmos and "dphiblw" not in pmos
    assert {"muew", "dphiblw"} <= nmos
    assert len(nmos) == 17 and len(pmos) == 15
    assert draws == {"global"}
    assert all(record["kind"] == "model" for record in process.values() if record["varied"])

    # mismatch section
    mismatch = records(result, "mos_tt_mismatch")
    varied = [record for record in mismatch.values() if record["varied"]]
    print(f"sg13g2 mos_tt_mismatch varies {sorted({record['name'] for record in varied})}")
    assert {record["name"] for record in varied} == {"w", "l", "delvto", "factuo"}
    assert {(record["kind"], record["draw"]) for record in varied} == {("instance", "per instance")}
    assert len(varied) == 4 * len(result["devices"])


def test_report_covers_both_kits(audits, tmp_path):
    builds = {kit: audits(kit)[1] for kit in ("sky130hd", "sg13g2")}

    # gather both audits in one build folder
    for kit, build in builds.items():
        (tmp_path / kit).mkdir()
        (tmp_path / kit / "audit.json").write_text((build / kit / "audit.json").read_text())
    path = audit.write_report(tmp_path, tmp_path / "variation_audit.md")
    text = path.read_text()
    print(f"report of {len(text.splitlines())} lines")
    for section in ("tt_mm", "mc", "mos_tt_mismatch", "mos_tt_stat"):
        assert f"### {section} (" in text
    assert "PMOS muew did not vary in any instance." in text
    assert "18 % at 16 seeds" in text


# Hand calculations of one draw a kit, from the kits' own formulas:
#   sky130 nfet_01v8, W 0.65 um, L 0.15 um: sigma of swx_vth is
#   3.356e-3 / sqrt(0.15 * 0.65) = 0.010748 V, and delvto scales it by
#   (0.064 / 0.15 + 0.992) (0.245 / 0.65 + 0.965) (0.056 / 0.0975 + 0.999) = 2.9953,
#   which gives 0.032193 V.
#   IHP sg13_lv_nmos, W 0.74 um, L 0.13 um: 0.0039 / sqrt(0.13 * 0.74) = 0.012574 V.
HAND_SIGMAS = {
    "sky130hd": ("tt_mm", "sky130_fd_pr__nfet_01v8", (6.5e-7, 1.5e-7), 0.032193),
    "sg13g2": ("mos_tt_mismatch", "sg13_lv_nmos", (7.4e-7, 1.3e-7), 0.012574),
}


def pooled_sigma(result, section, device, size):
    """Root mean variance of delvto over the instances of one device and size."""
    sizes = {}
    for record in result["sections"][section]["parameters"]:
        if record["kind"] == "instance" and record["name"] in ("w", "l"):
            value = record["value"] if not record["varied"] else record["mean"]
            sizes.setdefault((record["cell"], record["instance"]), {})[record["name"]] = value
    variances = [record["sigma"] ** 2
                 for record in result["sections"][section]["parameters"]
                 if record["name"] == "delvto" and record["varied"]
                 and device_of(result, record) == device
                 and all(abs(sizes[(record["cell"], record["instance"])][name] - wanted) < 0.02 * wanted
                         for name, wanted in zip(("w", "l"), size))]
    return (sum(variances) / len(variances)) ** 0.5, len(variances)


@pytest.mark.parametrize("kit", ["sky130hd", "sg13g2"])
def test_delvto_sigma_against_hand_calculation(kit, audits):
    result, _ = audits(kit)
    section, device, size, hand = HAND_SIGMAS[kit]
    sigma, count = pooled_sigma(result, section, device, size)
    print(f"{kit} {device} delvto: {sigma:.5f} V pooled over {count} instances, "
          f"{hand:.5f} V by hand")
    assert count >= 3

    # Pooled over at least three instances of 16 seeds the relative standard
    # error is under 11 %, so 30 % still catches a factor of 2.
    assert abs(sigma / hand - 1) < 0.3
