"""POCV chain tests"""

import copy
import dataclasses
from pathlib import Path

import pytest

from pilot_skew import chain
from pilot_skew.chain import ChainError

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = {"sg13g2": ROOT / "liberty" / "sg13g2_tt.lib",
             "sky130hd": ROOT / "liberty" / "sky130hd_tt.lib"}

# Relative margin of every comparison with OpenSTA. OpenSTA keeps table values
# in single precision and prints nine digits, about 2e-7 of a value. A doubled
# sigma or swapped early and late tables move an arrival by 1e-3 or more.
MARGIN = 1e-5


def close(measured, expected):
    return abs(measured - expected) <= MARGIN * max(abs(expected), 1e-3)


# Synthetic library

SLEWS = "0.1, 0.2, 0.4"
LOADS = "1, 2, 4, 8"
ROWS = ('"1, 2, 4, 7"', '"3, 5, 8, 12"', '"6, 9, 15, 20"')


def table_group(kind, rows=ROWS, sigma_type=None):
    side = f' sigma_type : "{sigma_type}";' if sigma_type else ""
    return (f'{kind} ("table_3x4") {{{side} index_1 ("{SLEWS}"); index_2 ("{LOADS}"); '
            f'values ({", ".join(rows)}); }}\n')


def timing_group(related, when="", lvf=True, rows=ROWS):
    text = f'timing () {{ related_pin : "{related}"; timing_type : combinational;\n'
    if when:
        text += f'when : "{when}";\n'
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        text += table_group(kind, rows)
    if lvf:
        for kind in ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall"):
            for side in ("early", "late"):
                text += table_group(kind, sigma_type=side)
    return text + "}\n"


def cell_group(name, inputs, function, timings):
    pins = "".join(f'pin ({pin}) {{ direction : input; capacitance : 0.002; }}\n'
                   for pin in inputs)
    return (f'cell ({name}) {{\n{pins}pin (Y) {{ direction : output; function : "{function}";\n'
            f'{"".join(timings)}}}\n}}\n')


def library_text(*cells):
    return ("library (synthetic) {\ndelay_model : table_lookup;\n"
            "lu_table_template (table_3x4) { variable_1 : input_net_transition;\n"
            f'variable_2 : total_output_net_capacitance; index_1 ("{SLEWS}"); '
            f'index_2 ("{LOADS}"); }}\n{"".join(cells)}}}\n')


def buffer(name="one_buf", lvf=True, rows=ROWS):
    return cell_group(name, ["A"], "A", [timing_group("A", lvf=lvf, rows=rows)])


def nand(name="one_nand"):
    return cell_group(name, ["A", "B"], "!(A&B)",
                      [timing_group("A", "B"), timing_group("B", "A")])


def exclusive_or(name="two_xor"):
    return cell_group(name, ["A", "B"], "(A&!B)|(!A&B)",
                      [timing_group("A", "!B"), timing_group("A", "B"),
                       timing_group("B", "!A"), timing_group("B", "A")])


def read(tmp_path, text):
    path = tmp_path / "synthetic.lib"
    path.write_text(text)
    return chain.read_library(path)


# Table look-up

# Worked by hand on the 3 x 4 table above, slews 0.1, 0.2, 0.4 and loads 1, 2, 4, 8
LOOKUPS = {
    "grid point": (0.2, 4, 8.0),
    # fractions 1/2 and 1/2 between 2, 4, 5 and 8
    "off grid, first intervals": (0.15, 3, 4.75),
    # fractions 3/4 and 1/4: 1/16 * (3*8 + 1*12) + 3/16 * (3*15 + 1*20)
    "off grid, last interval of both": (0.35, 5, 14.4375),
    # fractions 1/2 and 1/2 between 3, 5, 6 and 9
    "last slew interval": (0.3, 1.5, 5.75),
    # fractions 1/2 and 1/2 between 4, 7, 8 and 12
    "last load interval": (0.15, 6, 7.75),
    # fractions 3/2 and 3/2: 1/4 * 8 - 3/4 * 12 - 3/4 * 15 + 9/4 * 20
    "beyond both last points": (0.5, 10, 26.75),
    # fractions -1/2 and -1/2: 9/4 * 1 - 3/4 * 2 - 3/4 * 3 + 1/4 * 5
    "below both first points": (0.05, 0.5, -0.25),
}


@pytest.mark.parametrize("case", list(LOOKUPS))
def test_lookup_of_a_table_read_from_liberty(tmp_path, case):
    slew, load, expected = LOOKUPS[case]
    table = read(tmp_path, library_text(buffer()))["one_buf"].arcs[0].tables["cell_rise"]
    value = table.lookup(slew, load)
    print(f"  {case}: ({slew}, {load}) gives {value:.6f}, by hand {expected}")
    assert value == pytest.approx(expected, abs=1e-12)


GARBLED = {
    "two rows for three slews": ('"1, 2, 4, 7"', '"3, 5, 8, 12"'),
    "four rows for three slews": ROWS + ('"6, 9, 15, 20"',),
    "three values for four loads": ('"1, 2, 4"', '"3, 5, 8, 12"', '"6, 9, 15, 20"'),
    "a word among the values": ('"1, 2, 4, 7"', '"3, 5, x8, 12"', '"6, 9, 15, 20"'),
    "an empty value": ('"1, 2, , 7"', '"3, 5, 8, 12"', '"6, 9, 15, 20"'),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_table_fails(tmp_path, case):
    with pytest.raises(ChainError) as error:
        read(tmp_path, library_text(buffer(rows=GARBLED[case])))
    print(f"  {case}: {error.value}")


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(ChainError, match="missing"):
        chain.read_library(tmp_path / "absent.lib")
    with pytest.raises(ChainError, match="cannot read"):
        chain.run_chain(tmp_path / "absent.lib", tmp_path / "absent.v", "pocv_chain",
                        0.1, 0.01, tmp_path)


# Chain choice

def test_single_arc_cells_go_first_in_either_name_order(tmp_path):
    for first, second in (("a_xor", "b_nand"), ("b_xor", "a_nand")):
        cells = read(tmp_path, library_text(exclusive_or(first), nand(second)))
        stages = chain.choose_stages(cells)
        names = [stage.cell for stage in stages]
        print(f"  {first}, {second}: {names}, ties {[stage.ties for stage in stages]}")
        assert names == [second, second, first]
        assert stages[0].ties == {"B": 1} and stages[0].arc.when == "B"
        assert stages[2].ties == {"B": 1} and stages[2].arc.when == "B"


def test_one_lvf_cell_fills_the_chain(tmp_path):
    cells = read(tmp_path, library_text(buffer("plain_buf", lvf=False), buffer("lvf_buf")))
    names = [stage.cell for stage in chain.choose_stages(cells)]
    print(f"  chain {names}")
    assert names == ["lvf_buf"] * 3


def test_library_without_lvf_fails(tmp_path):
    cells = read(tmp_path, library_text(buffer(lvf=False)))
    with pytest.raises(ChainError, match="ocv_sigma"):
        chain.choose_stages(cells)


def test_netlist_ties_side_inputs(tmp_path):
    stages = chain.choose_stages(read(tmp_path, library_text(nand())))
    path = tmp_path / "chain.v"
    chain.write_netlist(stages, path)
    text = path.read_text()
    print(text)
    assert "one_nand stage1 (.A(chain_in), .B(1'b1), .Y(net1));" in text
    assert "one_nand stage3 (.A(net2), .B(1'b1), .Y(chain_out));" in text


# Report parsing

def report_lines():
    lines = ["chain top=pocv_chain input=chain_in output=chain_out input_slew=0.1 "
             "output_load=0.02 pocv_mode=normal pocv_quantile=3.0"]
    for analysis in ("max", "min"):
        for rf in ("rise", "fall"):
            lines.append(f"stage analysis={analysis} output={rf} index=1 instance=stage1 "
                         f"cell=one_buf from=A to=Y from_edge={rf} to_edge={rf} when=- "
                         "input_slew=0.1 load=0.02 delay=0.05 sigma=0.001 slew=0.04 "
                         "slew_sigma=0.0005 arrival_mean=0.05 arrival_sigma=0.001")
            lines.append(f"path analysis={analysis} output={rf} stages=1 arrival=0.053 "
                         "arrival_mean=0.05 arrival_sigma=0.001")
    return lines + ["end"]


def test_report_parses():
    report = chain.parse_report("\n".join(report_lines()))
    print(f"  {len(report['paths'])} paths, {sum(map(len, report['stages'].values()))} stages")
    assert report["paths"][("min", "fall")]["arrival"] == 0.053
    assert report["stages"][("max", "rise")][0]["sigma"] == 0.001


BROKEN_REPORTS = {
    "warning line": lambda lines: lines[:2] + ["Warning: sg13g2_tt.lib line 9, unused"]
    + lines[2:],
    "no end line": lambda lines: lines[:-1],
    "line after end": lambda lines: lines + ["path analysis=max"],
    "word for a number": lambda lines: [lines[0], lines[1].replace("sigma=0.001", "sigma=nan")]
    + lines[2:],
    "missing key": lambda lines: [lines[0], lines[1].replace(" slew_sigma=0.0005", "")]
    + lines[2:],
    "missing path": lambda lines: lines[:3] + lines[5:],
    "wrong quantile": lambda lines: [lines[0].replace("quantile=3.0", "quantile=1.0")]
    + lines[1:],
    "scalar mode": lambda lines: [lines[0].replace("mode=normal", "mode=scalar")] + lines[1:],
}


@pytest.mark.parametrize("case", list(BROKEN_REPORTS))
def test_broken_report_fails(case):
    with pytest.raises(ChainError) as error:
        chain.parse_report("\n".join(BROKEN_REPORTS[case](report_lines())))
    print(f"  {case}: {error.value}")


# OpenSTA against the hand calculation

def operating_point(stages, point):
    """Input slew and output load halfway between the middle index points, or past the last."""
    slews = stages[0].arc.tables["cell_rise"].slews
    loads = stages[-1].arc.tables["cell_rise"].loads
    if point == "beyond":
        return 1.2 * slews[-1], 1.2 * loads[-1]
    middle = (len(slews) - 1) // 2, (len(loads) - 1) // 2
    return ((slews[middle[0]] + slews[middle[0] + 1]) / 2,
            (loads[middle[1]] + loads[middle[1] + 1]) / 2)


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """Library, report and hand arrivals of one library at one operating point."""
    libraries, runs = {}, {}

    def run(name, point):
        if name not in libraries:
            libraries[name] = chain.read_library(LIBRARIES[name])
        cells = libraries[name]
        if (name, point) not in runs:
            stages = chain.choose_stages(cells)
            slew, load = operating_point(stages, point)
            folder = tmp_path_factory.mktemp(f"{name}_{point}")
            top = chain.write_netlist(stages, folder / "chain.v")
            print(f"  {name}: {' -> '.join(stage.cell for stage in stages)} at {slew:.6g} ns "
                  f"and {load:.6g} pF")
            report = chain.run_chain(LIBRARIES[name], folder / "chain.v", top, slew, load,
                                     folder)
            runs[(name, point)] = (cells, report, chain.hand_arrivals(cells, report))
        return runs[(name, point)]

    return run


CHAINS = [(name, point) for name in LIBRARIES for point in ("inside", "beyond")]


@pytest.mark.parametrize("name,point", CHAINS)
def test_arrivals_match_the_hand_calculation(timed, name, point):
    cells, report, hand = timed(name, point)
    for key, path in sorted(report["paths"].items()):
        expected = hand[key]
        print(f"  {key}: OpenSTA {path['arrival']:.6f} ns (mean {path['arrival_mean']:.6f}, "
              f"sigma {path['arrival_sigma']:.6f}), by hand {expected['arrival']:.6f} "
              f"(mean {expected['mean']:.6f}, sigma {expected['sigma']:.6f})")
        assert close(path["arrival"], expected["arrival"])
        assert close(path["arrival_mean"], expected["mean"])
        assert close(path["arrival_sigma"], expected["sigma"])
        for record, stage in zip(report["stages"][key], expected["stages"]):
            for quantity in ("delay", "sigma", "arrival_mean", "arrival_sigma"):
                assert close(record[quantity], stage[quantity]), (record["instance"], quantity)


@pytest.mark.parametrize("name,point", CHAINS)
def test_slews_and_loads_follow_the_tables(timed, name, point):
    cells, report, hand = timed(name, point)
    for key, records in sorted(report["stages"].items()):
        stages = hand[key]["stages"]
        assert close(records[0]["input_slew"], report["chain"]["input_slew"])
        for position, (record, stage) in enumerate(zip(records, stages)):
            print(f"  {key} {record['instance']}: load {record['load']:.6f} "
                  f"(by hand {stage['load']:.6f}), output slew {record['slew']:.6f} "
                  f"(by hand {stage['slew']:.6f})")
            assert close(record["load"], stage["load"])
            assert close(record["slew"], stage["slew"])

            # The next stage is looked up at the nominal slew, without its sigma
            if position + 1 < len(records):
                assert close(records[position + 1]["input_slew"], stage["slew"])


def doubled_sigmas(cells):
    """A copy of the cells with every ocv_sigma table scaled by 2."""
    changed = copy.deepcopy(cells)
    for cell in changed.values():
        for arc in cell.arcs:
            for key, table in arc.sigmas.items():
                rows = tuple(tuple(2.0 * value for value in row) for row in table.values)
                arc.sigmas[key] = dataclasses.replace(table, values=rows)
    return changed


def swapped_sigmas(cells):
    """A copy of the cells with the early and late ocv_sigma tables exchanged."""
    changed = copy.deepcopy(cells)
    for cell in changed.values():
        for arc in cell.arcs:
            for kind in {kind for kind, side in arc.sigmas if side == "early"}:
                early, late = (kind, "early"), (kind, "late")
                if late in arc.sigmas:
                    arc.sigmas[early], arc.sigmas[late] = arc.sigmas[late], arc.sigmas[early]
    return changed


def test_changed_copies_leave_the_library_alone(tmp_path):
    cells = read(tmp_path, library_text(buffer()))
    sigmas = cells["one_buf"].arcs[0].sigmas
    sigmas[("ocv_sigma_cell_rise", "late")] = dataclasses.replace(
        sigmas[("ocv_sigma_cell_rise", "late")], values=((9.0,) * 4,) * 3)
    doubled = doubled_sigmas(cells)["one_buf"].arcs[0].sigmas
    swapped = swapped_sigmas(cells)["one_buf"].arcs[0].sigmas
    late = ("ocv_sigma_cell_rise", "late")
    early = ("ocv_sigma_cell_rise", "early")
    print(f"  late at (0.2, 4): {sigmas[late].lookup(0.2, 4)}, doubled "
          f"{doubled[late].lookup(0.2, 4)}, swapped {swapped[late].lookup(0.2, 4)}")
    assert doubled[late].lookup(0.2, 4) == 18.0
    assert doubled[early].lookup(0.2, 4) == 16.0
    assert swapped[late].lookup(0.2, 4) == 8.0
    assert swapped[early].lookup(0.2, 4) == 9.0
    assert sigmas[late].lookup(0.2, 4) == 9.0 and sigmas[early].lookup(0.2, 4) == 8.0


@pytest.mark.parametrize("name", list(LIBRARIES))
def test_margin_catches_doubled_and_swapped_sigmas(timed, name):
    cells, report, _ = timed(name, "inside")
    doubled = chain.hand_arrivals(doubled_sigmas(cells), report)
    swapped = chain.hand_arrivals(swapped_sigmas(cells), report)
    for key, path in sorted(report["paths"].items()):
        shifts = [abs(variant[key]["arrival"] - path["arrival"]) / path["arrival"]
                  for variant in (doubled, swapped)]
        print(f"  {key}: doubled sigma moves the arrival by {shifts[0]:.2e}, "
              f"swapped sides by {shifts[1]:.2e}, margin {MARGIN:.0e}")
        assert not close(path["arrival"], doubled[key]["arrival"])
        assert not close(path["arrival"], swapped[key]["arrival"])
