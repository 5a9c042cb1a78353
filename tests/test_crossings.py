# Crossings table tests

import pytest

from renlo import crossings

LINES = {
    "tt_cold": ["step tt_cold temp=-40.0 vdd=3.3: dip_mv=170.7, peak_mv=127.0, recover_down_us=4.73",
                "linestep tt_cold iload=50u tedge=5u: dev_mv=107.9, cq_forward_mv=87.3"],
    "tt_cold_2v3": ["step tt_cold_2v3 temp=-40.0 vdd=2.3: dip_mv=191.3, peak_mv=135.0, recover_down_us=5.14",
                    "linestep tt_cold_2v3 iload=50u tedge=5u: dev_mv=99.9, cq_forward_mv=80.1"],
}


def cells(tmp_path, order):
    results = [line for name in order for line in LINES[name]]
    path = tmp_path / "table.rst"
    crossings.write_table(results, path, "a test")
    rows = {}
    for row in path.read_text().split("   * - ")[2:]:
        values = [value.strip() for value in row.split("\n     - ")]
        rows[values[0]] = values
    print(rows["tt_cold"], rows["tt_cold_2v3"])
    return rows


# A crossing whose name begins another's keeps its own figures, in both orders
@pytest.mark.parametrize("order", [["tt_cold", "tt_cold_2v3"], ["tt_cold_2v3", "tt_cold"]])
def test_step_and_line_figures_stay_with_their_crossing(tmp_path, order):
    rows = cells(tmp_path, order)
    assert rows["tt_cold"][12] == "170.7" and rows["tt_cold"][10] == "107.9"
    assert rows["tt_cold_2v3"][12] == "191.3" and rows["tt_cold_2v3"][10] == "99.9"


def test_figure_not_run_reads_missing(tmp_path):
    rows = cells(tmp_path, ["tt_cold", "tt_cold_2v3"])
    assert rows["tt_hot"][12] == "missing"
