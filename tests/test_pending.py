"""Open items list rules"""

import pytest

from pilot_skew.pending import PendingError, accuracy_rows, main, read_rows


def test_rows_are_read():
    rows = read_rows("# comment\n\npilot-skew:lvf   not built: no Monte Carlo yet\n")
    assert rows == [("pilot-skew:lvf", "not built: no Monte Carlo yet")]


@pytest.mark.parametrize("key", ["sky130hd:arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise",
                                 "sg13g2:reference", "pilot-skew:heldout_gate"])
def test_accuracy_rows_are_refused(key):
    print(f"  row {key}")
    assert accuracy_rows(read_rows(f"{key}  left out: 7% error\n"))


def test_row_needs_a_known_reason_lead():
    assert accuracy_rows(read_rows("pilot-skew:rsm  later\n"))
    assert not accuracy_rows(read_rows("pilot-skew:rsm  not built: later\n"))
    assert not accuracy_rows(read_rows("sg13g2:liberty:sg13g2_mux2_1/tt/present  left out: 6.1% error\n"))


@pytest.mark.parametrize("text", ["no-colon-key  reason\n", "pilot-skew:lvf\n"])
def test_garbled_rows_fail(text):
    with pytest.raises(PendingError):
        read_rows(text)


def test_main_fails_on_missing_and_accuracy_rows(tmp_path, capsys):
    assert main([str(tmp_path / "absent")]) == 1
    path = tmp_path / "pending"
    path.write_text("sky130hd:arcs  left out: 3 ps\n")
    assert main([str(path)]) == 1
    path.write_text("pilot-skew:paths  not built: no path netlists yet\n")
    assert main([str(path)]) == 0
