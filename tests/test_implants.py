"""Implant enclosure of the drawn cores: psdm and nsdm 0.125 um past the diffusion and tap under them.

The kit's rules psd.5a/b and nsd.5a/b. A butting edge, where the neighbouring diffusion is under the other
implant, is exempt. signoff's drc passed psdm cut flush with a tap's end, so this check stands in for these rules.
"""
import pathlib
import sys

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))

import cores  # noqa: E402
from shapes import LAYER  # noqa: E402

ENCLOSURE = 0.125
SHORT = 0.0001   # grown by a hair less than the rule, so an exact 0.125 um passes


@pytest.fixture(scope="module")
def drawn():
    return {sheet.cell.name: sheet.cell for sheet in cores.sheets()}


def layer(cell, name):
    number, datatype = LAYER[name]
    return cell.get_polygons(layer=number, datatype=datatype)


def short_enclosures(cell, implant, other):
    under = gdstk.boolean(layer(cell, "diff") + layer(cell, "tap"), layer(cell, implant), "and")
    grown = gdstk.offset(under, ENCLOSURE - SHORT, join="miter", use_union=True)
    covered = layer(cell, implant) + layer(cell, other)
    return [polygon for polygon in gdstk.boolean(grown, covered, "not") if polygon.area() > 1e-6]


@pytest.mark.parametrize("cell", ["vd_stage4", "vd_out"])
@pytest.mark.parametrize("implant, other", [("psdm", "nsdm"), ("nsdm", "psdm")])
def test_implant_encloses_diffusion_and_tap(drawn, cell, implant, other):
    places = [tuple(round(value, 3) for value in polygon.bounding_box()[0])
              for polygon in short_enclosures(drawn[cell], implant, other)]
    assert not places, f"{implant} less than {ENCLOSURE} um past diffusion or tap at {places[:8]}"


# THE CHECK ITSELF
def tap_cell(past, butting=False):
    cell = gdstk.Cell("case")
    number, datatype = LAYER["tap"]
    cell.add(gdstk.rectangle((0, 0), (5, 0.41), layer=number, datatype=datatype))
    number, datatype = LAYER["psdm"]
    cell.add(gdstk.rectangle((-0.125, -0.125), (5 + past, 0.535), layer=number, datatype=datatype))
    if butting:
        # n-diffusion under nsdm abutting the tap's right end
        number, datatype = LAYER["diff"]
        cell.add(gdstk.rectangle((5, 0), (7, 0.41), layer=number, datatype=datatype))
        number, datatype = LAYER["nsdm"]
        cell.add(gdstk.rectangle((5, -0.125), (7.125, 0.535), layer=number, datatype=datatype))
    return cell


@pytest.mark.parametrize("past, butting, places", [(0.125, False, 0), (0.0, False, 1), (0.12, False, 1),
                                                   (0.0, True, 0)])
def test_check_finds_a_short_end_and_passes_a_butting_one(past, butting, places):
    assert len(short_enclosures(tap_cell(past, butting), "psdm", "nsdm")) == places
