# ----------------------------------------------------------------------------
# test_report_arcs.py  worst arc error per cell
# ----------------------------------------------------------------------------
import json

import pytest

from vulpine import VulpineError
from vulpine.report import arcs


def item(name, table, *measured):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": list(measured)}


def report(*items):
    return {"verdict": "PASS", "figures": {}, "checks": {"arcs": {"items": list(items)}}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_item_wins_in_either_order(order):
    items = [item("inv/tt/delay/A-Y/rise", 102.0, 100.0), item("inv/tt/slew/A-Y/rise", 48.0, 50.0)][::order]
    name, table, measured, error = arcs.worst_arcs(report(*items))["inv"]
    assert name == "inv/tt/slew/A-Y/rise"
    assert error == pytest.approx(-4.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_ngspice_value_of_the_side_states_counts(order):
    _, _, measured, error = arcs.worst_arcs(report(item("buf/tt/delay/A-X/fall", 110.0, *[99.0, 104.0][::order])))["buf"]
    assert measured == 104.0
    assert error == pytest.approx(100 * (110 / 104 - 1), rel=1e-6, abs=0)


def test_cells_are_kept_apart():
    worst = arcs.worst_arcs(report(item("inv/tt/delay/A-Y/rise", 110.0, 100.0), item("buf/tt/delay/A-X/rise", 101.0, 100.0)))
    assert worst["inv"][3] == pytest.approx(10.0, rel=1e-6, abs=0)
    assert worst["buf"][3] == pytest.approx(1.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("broken", [{}, {"checks": {}}, report(), report(item("inv/tt/delay/A-Y/rise", 1.0))])
def test_report_without_arc_figures_fails(broken):
    with pytest.raises(VulpineError):
        arcs.worst_arcs(broken)


def test_garbled_or_missing_report_file_fails(tmp_path, capsys):
    garbled = tmp_path / "report.json"
    garbled.write_text("{not json")
    assert arcs.main([str(garbled)]) == 1
    assert arcs.main([str(tmp_path / "absent.json")]) == 1
    garbled.write_text(json.dumps(report(item("inv/tt/delay/A-Y/rise", 102.0, 100.0))))
    assert arcs.main([str(garbled)]) == 0
    assert "+2.00%" in capsys.readouterr().out
