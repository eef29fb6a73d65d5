import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))

import cores  # noqa: E402
import current  # noqa: E402
from shapes import Sheet  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "wiring"


@pytest.fixture(scope="module")
def limits():
    return current.kit_limits()


@pytest.fixture(scope="module")
def drawn():
    return {sheet.cell.name: sheet for sheet in cores.sheets()}


# THE DRAWN CORES
@pytest.mark.parametrize("cell", ["vd_stage4", "vd_out"])
def test_every_current_path_within_density_and_budget(drawn, limits, cell):
    rows = current.net_table(drawn[cell].wires, cores.BUDGET[cell], limits)
    over = {row["net"]: row["over"] for row in rows if row["over"]}
    assert not over, current.format_table(cell, rows)


@pytest.mark.parametrize("cell, nets", [
    ("vd_stage4", {"vss", "vdd", "tail", "outp", "outn"}),
    ("vd_out", {"vss", "vterm", "tail_low", "tail_high", "stack_low", "stack_high", "outp", "outn", "nbout",
                "drain_base_high", "source_base_high"}),
])
def test_main_current_paths_are_logged(drawn, limits, cell, nets):
    rows = current.net_table(drawn[cell].wires, cores.BUDGET[cell], limits)
    assert nets <= {row["net"] for row in rows}
    for row in rows:
        assert row["wire"] is not None and row["cut"] is not None, row["net"]


# THE TABLE ITSELF
def sheet_with(width, cuts, peak, duty=1.0):
    sheet = Sheet("case")
    with sheet.carry("net", "bus", peak, duty, along="x"):
        sheet.rect("met2", 0, 0, 10, width)
    with sheet.carry("net", "vias", peak, duty):
        sheet.cuts("via", 0, 0, 0.15 + (cuts - 1) * 0.32, 0.15)
    return sheet


def test_density_over_the_limit_fails(limits):
    # 3 mA on 1 um of met2 against 2.8 mA/um
    row, = current.net_table(sheet_with(1.0, 20, 3.0).wires, {"net": 100}, limits)
    assert row["wire"]["density"] == pytest.approx(3.0)
    assert any("mA/um on met2" in text for text in row["over"])


def test_duty_halves_the_average(limits):
    row, = current.net_table(sheet_with(1.0, 20, 3.0, duty=0.5).wires, {"net": 100}, limits)
    assert row["wire"]["density"] == pytest.approx(1.5)
    assert row["wire"]["rms_density"] == pytest.approx(3.0 / 2 ** 0.5)
    assert not row["over"]


def test_too_few_cuts_fail(limits):
    # 1 mA through 3 vias is 0.33 mA a cut against 0.29
    row, = current.net_table(sheet_with(2.0, 3, 1.0).wires, {"net": 100}, limits)
    assert row["cut"]["cuts"] == 3
    assert any("a cut on via" in text for text in row["over"])


def test_drop_adds_stages_and_checks_the_budget(limits):
    # 10 um by 1 um of met2 is 1.25 ohm, 20 vias 0.225 ohm: 2 mA gives 2.95 mV
    wires = sheet_with(1.0, 20, 2.0).wires
    row, = current.net_table(wires, {"net": 3.0}, limits)
    assert row["drop_mv"] == pytest.approx(2.0 * (0.125 * 10 + 4.5 / 20), rel=1e-3)
    assert not row["over"]
    row, = current.net_table(wires, {"net": 2.5}, limits)
    assert any(text.startswith("drop") for text in row["over"])


def test_net_without_budget_fails(limits):
    with pytest.raises(current.WiringError):
        current.net_table(sheet_with(1.0, 20, 1.0).wires, {}, limits)


def test_layer_without_limit_fails():
    limits = current.kit_limits(CASES / "no_met2_limit.lef")
    with pytest.raises(current.WiringError):
        current.net_table(sheet_with(1.0, 20, 1.0).wires, {"net": 100}, limits)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        current.kit_limits(tmp_path / "absent.lef")
