import pytest

from escarp import report


def csv_file(tmp_path, rows):
    p = tmp_path / "reference.tt_027C_1v80.csv"
    p.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n" + "".join(
        f"{c},CLK-Q,rising_edge,cell_rise,0 {i},{own},{kit}\n" for i, (c, own, kit) in enumerate(rows)))
    return p


def test_kit_median_by_cell_hand_calculation(tmp_path):
    # a: errors 10%, 20%, 50% -> median 20%; b: 5%, 15% -> median 10%
    rows = [("a", 110, 100), ("a", 80, 100), ("a", 150, 100), ("b", 105, 100), ("b", 85, 100)]
    for order in (rows, rows[::-1]):
        med = report.kit_median_by_cell(csv_file(tmp_path, order))
        assert med["a"] == (pytest.approx(20.0), 3)
        assert med["b"] == (pytest.approx(10.0), 2)


@pytest.mark.parametrize("rows", [[("a", "x", 100)], [("a", 100, 0)]])
def test_garbled_csv_fails(tmp_path, rows):
    with pytest.raises(report.ReportError):
        report.kit_median_by_cell(csv_file(tmp_path, rows))


def test_missing_or_empty_csv_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.kit_median_by_cell(tmp_path / "none.csv")
    with pytest.raises(report.ReportError):
        report.kit_median_by_cell(csv_file(tmp_path, []))


def test_ci_wall(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("...\nci: make test exited 0 after 412 s on 2 cores\n")
    assert report.ci_wall(log) == (0, 412, 2)
    log.write_text("ci: make test exited\n")
    with pytest.raises(report.ReportError):
        report.ci_wall(log)
