import json

import pytest

from sorezo.errors import SorezoError
from sorezo.spec import evaluate, format_table, load_spec


def _report(tmp_path, cell, views, layout=None, has_layout=False):
    d = tmp_path / cell
    d.mkdir()
    (d / "report.json").write_text(json.dumps({"cell": cell, "views": views, "layout": layout or {},
                                               "has_layout": has_layout}))


def test_every_row_stays_and_unmeasured_rows_do_not_pass(tmp_path):
    corners, rows = load_spec()
    res = evaluate(corners, rows, build=tmp_path)
    assert len(res) == len(rows) and not any(r.passed for r in res)
    assert "not measured" in format_table(corners, res)
    assert {"sndr", "power_total", "area_total", "res_f0", "res_q"} <= {r.id for r in rows}


def test_row_passes_only_inside_limits_in_every_corner_and_view(tmp_path):
    corners, rows = load_spec()
    row = next(r for r in rows if r.id == "res_f0")
    good = {c: {"f0_mhz": 300.0} for c in corners}
    _report(tmp_path, "resonator", {"schematic": good, "extracted": dict(good, ss={"f0_mhz": 310.0})},
            has_layout=True)
    r = next(x for x in evaluate(corners, [row], build=tmp_path))
    assert r.measured and not r.passed
    (tmp_path / "resonator" / "report.json").write_text(json.dumps(
        {"views": {"schematic": good, "extracted": good}, "has_layout": True}))
    assert evaluate(corners, [row], build=tmp_path)[0].passed


def test_missing_extracted_view_fails_a_laid_out_cell(tmp_path):
    corners, rows = load_spec()
    row = next(r for r in rows if r.id == "res_f0")
    _report(tmp_path, "resonator", {"schematic": {c: {"f0_mhz": 300.0} for c in corners}}, has_layout=True)
    assert not evaluate(corners, [row], build=tmp_path)[0].passed


def test_bad_spec_file(tmp_path):
    with pytest.raises(SorezoError, match="not found"):
        load_spec(tmp_path / "none.yaml")


def test_write_all_docs_without_reports_writes_nothing(tmp_path):
    from sorezo.datasheet import write_all_docs
    assert write_all_docs(tmp_path) == []
