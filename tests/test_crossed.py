import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossed  # noqa: E402

DECK = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
x1 a b c bias
.end
"""


def test_crossing_sets_every_corner_line():
    deck = crossed.at_crossing(DECK, "ff", 1.08, 105, "bcs")
    assert deck.count("mos_ff") == 2 and "res_bcs" in deck and "cap_bcs" in deck and "dio_ff" in deck
    assert ".temp 105" in deck and ".param vdd=1.08" in deck
    assert "mos_tt" not in deck and "res_typ" not in deck and ".temp 27" not in deck


def test_crossing_keeps_the_circuit():
    deck = crossed.at_crossing(DECK, "ss", 1.32, -40, "wcs")
    assert "x1 a b c bias" in deck and ".temp -40" in deck and ".param vdd=1.32" in deck


@pytest.mark.parametrize("line", [".temp 27\n", ".param vdd=1.2\n", ".lib /kit/models/cornerRES.lib res_typ\n"])
def test_deck_without_a_corner_line_fails(line):
    with pytest.raises(crossed.CrossError):
        crossed.at_crossing(DECK.replace(line, ""), "ff", 1.08, 105, "bcs")


def test_crossings_leave_the_locked_corners_out():
    locked = {("tt", 1.2, 27, "typ"), ("ss", 1.08, 105, "wcs"), ("ss", 1.08, -40, "wcs"),
              ("ff", 1.32, 105, "bcs"), ("ff", 1.32, -40, "bcs")}
    assert not locked & set(crossed.CROSSINGS.values())
