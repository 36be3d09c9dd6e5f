import json

import pytest

import results_table


def make_run(tmp_path, logs):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nheld,tt,0.4,%,schematic\n")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"items": [
        {"name": "held", "status": "fail", "text": "1 of 2 runs gave no value"}]}}}))
    for (bench, corner, name), text in logs.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        (folder / name).write_text(text)
    return tmp_path


def test_figures_of_each_corner(tmp_path):
    run = make_run(tmp_path, {("trim", "tt", "command.log"): "trim_code = 2\nnote: text\n",
                              ("trim", "ss", "command.log"): "trim_code = -3\nmismatch_pct = 0.25\n"})
    results, rows, verdicts = results_table.collect(run)
    assert results["trim"]["tt"] == {"trim_code": 2.0}
    assert results["trim"]["ss"] == {"trim_code": -3.0, "mismatch_pct": 0.25}
    text = results_table.table(results, rows, verdicts, "make trim")
    assert "   * - trim_code\n     - -3\n     - 2\n" in text
    assert "     - 0.4\n" in text
    assert "   * - held\n     - fail\n     - 1 of 2 runs gave no value" in text


def test_a_measure_that_found_nothing_is_recorded(tmp_path):
    run = make_run(tmp_path, {("sag", "fast", "run.log"): "active_v = 3\nrest_us = \n"})
    results, _, _ = results_table.collect(run)
    assert results["sag"]["fast"] == {"active_v": 3.0, "rest_us": "no value"}


def test_a_missing_report_fails(tmp_path):
    run = make_run(tmp_path, {("trim", "tt", "command.log"): "trim_code = 2\n"})
    (run / "report.json").unlink()
    with pytest.raises(results_table.TableError):
        results_table.collect(run)


def test_a_failed_corner_fails(tmp_path):
    run = make_run(tmp_path, {("trim", "tt", "command.log"): "error: ngspice failed\n"})
    with pytest.raises(results_table.TableError):
        results_table.collect(run)


def test_a_garbled_figure_fails(tmp_path):
    run = make_run(tmp_path, {("trim", "tt", "command.log"): "trim_code = two\n"})
    with pytest.raises(results_table.TableError):
        results_table.collect(run)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.collect(tmp_path)
