import os
import shutil
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from resistance import config, report  # noqa: E402

SOURCE = os.path.join(ROOT, config.SOURCE)
CASES = os.path.join(ROOT, "tests", "cases", "resistance")
CORNERS = ["tt", "ss_cold", "ss_hot"]


def source_text():
    with open(SOURCE) as handle:
        return handle.read()


def make_run(folder, values, cells):
    os.makedirs(os.path.join(folder, "spec"))
    shutil.copy(os.path.join(CASES, values), os.path.join(folder, "spec", "values.csv"))
    for corner in CORNERS:
        bench = os.path.join(folder, "spec", "tail_dc", corner)
        os.makedirs(bench)
        shutil.copy(os.path.join(CASES, cells), os.path.join(bench, "cells.spice"))
    return folder


def compare(tmp_path, rc_values="rc_values.csv", rc_cells="rc_cells.spice"):
    c_run = make_run(str(tmp_path / "c"), "c_values.csv", "c_cells.spice")
    rc_run = make_run(str(tmp_path / "rc"), rc_values, rc_cells)
    return c_run, rc_run, report.report(c_run, rc_run, CORNERS, ["make resistance"], source=SOURCE)


def table_line(text, corner, figure):
    block = text.split(f"## {corner}\n", 1)[1].split("\n## ", 1)[0]
    return next(line for line in block.splitlines() if line.startswith(f"| {figure} |"))


# CONFIGURATION COPIES
def test_rc_copy_marks_exactly_the_drawn_cells():
    copy = tomllib.loads(config.copy_text(source_text(), "rc"))
    marked = sorted(cell["name"] for cell in copy["cell"] if cell.get("parasitics") == "rc")
    assert marked == ["vd_out", "vd_stage4"]
    assert all(cell.get("layout") for cell in copy["cell"])


def test_c_copy_marks_no_cell():
    copy = tomllib.loads(config.copy_text(source_text(), "c"))
    assert not any("parasitics" in cell for cell in copy["cell"])


def test_copies_keep_the_source_and_add_the_bench():
    source = tomllib.loads(source_text())
    for kind in ("c", "rc"):
        copy = tomllib.loads(config.copy_text(source_text(), kind))
        assert copy["include"] == source["include"]
        assert copy["library"] == source["library"]
        assert copy["bench"][:-1] == source["bench"]
        assert copy["bench"][-1]["deck"] == "benches/tail_dc.sp"
        assert copy["spec"][:len(source["spec"])] == source["spec"]
        figures = {spec["figure"] for spec in copy["spec"][len(source["spec"]):]}
        assert figures == {f"tail_dc.{figure}" for _, figure, _, _ in config.FIGURES}


def test_copy_refuses_a_source_that_already_sets_parasitics():
    text = source_text().replace('name = "vd_out"\n', 'name = "vd_out"\nparasitics = "c"\n')
    with pytest.raises(config.ConfigError, match="already sets parasitics"):
        config.copy_text(text, "rc")


# REPORT
def test_report_flags_a_miss_and_passes_a_small_difference(tmp_path):
    _, _, (text, problems) = compare(tmp_path)
    assert problems == []
    high_max = table_line(text, "tt", "tail_high_max_ma")
    assert "+1.50%" in high_max and "**miss**" in high_max
    high_min = table_line(text, "tt", "tail_high_min_ma")
    assert "+0.50%" in high_min and "within 1%" in high_min
    low_min = table_line(text, "ss_hot", "tail_low_min_ma")
    assert "-1.50%" in low_min and "**miss**" in low_min
    assert "2 of 18 compared figures differ by more than 1%" in text
    assert "3 wire resistors to vd_out" in text


def test_report_main_exits_zero_with_misses(tmp_path):
    c_run = make_run(str(tmp_path / "c"), "c_values.csv", "c_cells.spice")
    rc_run = make_run(str(tmp_path / "rc"), "rc_values.csv", "rc_cells.spice")
    out = tmp_path / "resistance.md"
    report.main(["--c", c_run, "--rc", rc_run, "--command", "make resistance", "--out", str(out)])
    assert "**miss**" in out.read_text()


@pytest.mark.parametrize("values", ["missing_values.csv", "truncated_values.csv"])
def test_report_fails_on_a_missing_figure_or_a_truncated_file(tmp_path, values):
    c_run = make_run(str(tmp_path / "c"), "c_values.csv", "c_cells.spice")
    rc_run = make_run(str(tmp_path / "rc"), values, "rc_cells.spice")
    out = tmp_path / "resistance.md"
    with pytest.raises(SystemExit) as exit_info:
        report.main(["--c", c_run, "--rc", rc_run, "--command", "make resistance", "--out", str(out)])
    assert exit_info.value.code not in (0, None)
    assert "## Failures" in out.read_text()


def test_truncated_line_is_not_read():
    with pytest.raises(report.ReportError, match="line 19"):
        report.read_values(os.path.join(CASES, "truncated_values.csv"))


def test_missing_figure_is_named(tmp_path):
    _, _, (text, problems) = compare(tmp_path, rc_values="missing_values.csv")
    assert problems == [f"rc run: no stage4_tail_ma at ss_cold in {tmp_path / 'rc' / 'spec' / 'values.csv'}"]
    assert "| stage4_tail_ma | mA | 4.25 | no value | | failed |" in text


def test_rc_run_without_wire_resistors_fails(tmp_path):
    _, _, (_, problems) = compare(tmp_path, rc_cells="c_cells.spice")
    assert len(problems) == len(CORNERS)
    assert all("not extracted with resistance" in problem for problem in problems)
