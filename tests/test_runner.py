"""Runner tests"""

import pytest

from pilot_skew import models
from pilot_skew.kits import KitError, get_kit
from pilot_skew.runner import Job, RunError, parse_output, run_job, run_jobs, run_tasks

INVERTER = {
    "sky130hd": ("sky130_fd_sc_hd__inv_1", "a vgnd vgnd vpwr vpwr y", "vpwr", 1.8),
    "sg13g2": ("sg13g2_inv_1", "y a vdd vss", "vdd", 1.2),
}


def inverter_deck(kit, build, seed=7, echo=None, measure="rise=1"):
    cell, ports, supply, vdd = INVERTER[kit.short]
    netlist = kit.path(kit.netlist)
    ground = "vss" if kit.short == "sg13g2" else "vgnd"
    echo = seed if echo is None else echo
    return f"""* {cell} {kit.short} runner test seed {seed}
{models.model_lines(kit, build, "mismatch")}
.include "{netlist}"
.option seed={seed}
v1 {supply} 0 {vdd}
v2 {ground} 0 0
va a 0 pwl(0 0 100p 0 200p {vdd})
x1 {ports} {cell}
c1 y 0 2f
.control
tran 1p 1n
meas tran tpd trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
meas tran late trig v(a) val={vdd / 2} {measure} targ v(y) val={vdd / 2} fall=1
echo "seed_echo = {echo}"
.endc
.end
"""


def test_sky130_after_ihp_in_one_folder(build, tmp_path):
    print("running an IHP deck, then a sky130 deck in the same folder")
    ihp, sky = get_kit("sg13g2"), get_kit("sky130hd")
    first = run_job(Job("shared", "sg13g2", inverter_deck(ihp, build), ("tpd",), seed=7), tmp_path)
    second = run_job(Job("shared", "sky130hd", inverter_deck(sky, build), ("tpd",), seed=7), tmp_path)
    assert 5e-12 < first["tpd"] < 100e-12
    assert 5e-12 < second["tpd"] < 100e-12
    start_up = (tmp_path / "shared" / ".spiceinit").read_text()
    assert "osdi" not in start_up
    assert start_up.strip() == "set num_threads=1"


THREAD_DECK = """* {kit} thread count
v1 a 0 1
r1 a 0 1k
.control
op
echo "threads = $num_threads"
echo "seed_echo = 0"
.endc
.end
"""


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_deck_runs_one_thread(kit_name, tmp_path):
    print(f"echoing num_threads from a {kit_name} job folder")
    values = run_job(Job("threads", kit_name, THREAD_DECK.format(kit=kit_name), ("threads",)), tmp_path)
    assert values["threads"] == 1
    start_up = (tmp_path / "threads" / ".spiceinit").read_text().splitlines()
    assert start_up[-1] == "set num_threads=1"
    if kit_name == "sg13g2":
        assert any(line.startswith("osdi") for line in start_up[:-1])


def test_unset_thread_count_fails(tmp_path):
    print("echoing num_threads with the start-up line left out")
    deck = THREAD_DECK.format(kit="sky130hd").replace("$num_threads", "$pilot_skew_unset")
    with pytest.raises(RunError, match="no such variable"):
        run_job(Job("unset", "sky130hd", deck, ("threads",)), tmp_path)


def test_parallel_jobs_of_both_kits(build, tmp_path):
    print("running four jobs of both kits in parallel")
    jobs = [Job(f"job{n}_{name}", name, inverter_deck(get_kit(name), build, seed=n), ("tpd",), seed=n)
            for n in (1, 2) for name in ("sky130hd", "sg13g2")]
    results, failures = run_jobs(jobs, tmp_path, workers=2)
    assert failures == {}
    assert results["job1_sky130hd"]["tpd"] != results["job2_sky130hd"]["tpd"]


def test_garbled_deck_fails(build, tmp_path):
    print("running a garbled deck")
    kit = get_kit("sky130hd")
    deck = inverter_deck(kit, build).replace("x1 ", "x1 nonsense(( ")
    with pytest.raises(RunError):
        run_job(Job("garbled", "sky130hd", deck, ("tpd",), seed=7), tmp_path)


def test_failed_measure_fails(build, tmp_path):
    print("running a deck whose second measure cannot trigger")
    kit = get_kit("sg13g2")
    deck = inverter_deck(kit, build, measure="rise=2")
    with pytest.raises(RunError, match="failed|missing"):
        run_job(Job("badmeasure", "sg13g2", deck, ("tpd",), seed=7), tmp_path)


def test_missing_expected_value_fails(build, tmp_path):
    kit = get_kit("sky130hd")
    with pytest.raises(RunError, match="missing"):
        run_job(Job("missing", "sky130hd", inverter_deck(kit, build), ("tpd", "absent"), seed=7), tmp_path)


def test_seed_echo_is_checked(build, tmp_path):
    print("running a deck that echoes another seed")
    kit = get_kit("sky130hd")
    with pytest.raises(RunError, match="seed"):
        run_job(Job("seed", "sky130hd", inverter_deck(kit, build, echo=8), ("tpd",), seed=7), tmp_path)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_missing_kit_fails(monkeypatch, tmp_path):
    print("looking for the kit under an empty PDK_ROOT")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="missing"):
        get_kit("sg13g2")


def test_unknown_device_fails(tmp_path):
    print("showing a device that the deck does not hold")
    deck = THREAD_DECK.format(kit="sky130hd").replace("op\n", "show m.absent\nop\n")
    with pytest.raises(RunError, match="No matching instances"):
        run_job(Job("absent", "sky130hd", deck, ("threads",)), tmp_path)


def test_error_lines_are_collected():
    values, errors = parse_output("d = 1.5e-11 targ= 2e-10\nError: measure  x  : out of interval\n")
    assert values == {"d": 1.5e-11}
    assert len(errors) == 1


# Worker pool

_SEEN = {}


def _start(state):
    _SEEN.update(state)


def _square(number):
    if number == _SEEN.get("fail"):
        raise ValueError(f"task {number} failed")
    return number, number * number * _SEEN["scale"]


@pytest.mark.parametrize("workers", [1, 3])
def test_run_tasks_hands_every_result_to_finish(workers):
    results = {}
    run_tasks([(number,) for number in range(6)], _square, _start, {"scale": 2, "fail": None},
                     lambda number, value: results.update({number: value}), workers)
    assert results == {number: 2 * number * number for number in range(6)}


@pytest.mark.parametrize("workers", [1, 3])
def test_run_tasks_raises_the_first_failure(workers):
    with pytest.raises(ValueError, match="task 2 failed"):
        run_tasks([(number,) for number in range(6)], _square, _start, {"scale": 1, "fail": 2},
                         lambda number, value: None, workers)
