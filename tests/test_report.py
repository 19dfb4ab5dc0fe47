"""Report figures"""

import pytest

from pilot_skew.report import ReportError, arc_errors


def item(name, table, measured):
    return {"name": name, "status": "pass", "text": "", "table_ps": table, "ngspice_ps": [measured]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_is_picked_in_either_order(order):
    items = [item("c1/tt/delay/A-Y/rise", 100.0, 101.0),
             item("c1/tt/slew/A-Y/fall/between", 50.0, 52.0)][::order]
    worst = arc_errors({"checks": {"arcs": {"items": items}}})
    print(f"  order {order}: {worst}")
    error_pct, error_ps, where = worst["c1"]
    assert where == "slew/A-Y/fall/between"
    assert error_pct == pytest.approx(2 / 52 * 100)
    assert error_ps == pytest.approx(2.0)


def test_report_without_arcs_fails():
    with pytest.raises(ReportError):
        arc_errors({"checks": {}})


def test_item_without_ngspice_value_fails():
    with pytest.raises(ReportError):
        arc_errors({"checks": {"arcs": {"items": [item("c1/tt/delay/A-Y/rise", 1.0, 1.0) | {"ngspice_ps": []}]}}})
