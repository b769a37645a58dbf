import sys
from pathlib import Path

import pya
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from common import LAYERS, TableError, check_ties, far_from_ties  # noqa: E402


# the layouts of the cells below, which must outlive their cells
LAYOUTS = []


def cell(*shapes):
    """A cell of (layer, x1, y1, x2, y2) boxes in um."""
    layout = pya.Layout()
    LAYOUTS.append(layout)
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for layer, *box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(*box))
    return top


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def nplus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def test_diffusion_within_reach_passes():
    # the far end is 19.5 um right of the tie's edge
    assert far_from_ties(cell(*tie(0, 0, 1, 1), *nplus(2, 0, 20.5, 1))) == []


def test_far_end_of_a_near_diffusion_is_reported():
    # the diffusion starts 1 um from the tie, so the kit's deck would pass it; its last 0.5 um is out
    (x1, y1, x2, y2), = far_from_ties(cell(*tie(0, 0, 1, 1), *nplus(2, 0, 21.5, 1)))
    assert x1 == pytest.approx(21.0, abs=0.01)
    assert x2 == pytest.approx(21.5, abs=0.001)
    assert (y1, y2) == (0, 1)


def test_far_end_on_the_left_is_reported_there():
    (x1, _, x2, _), = far_from_ties(cell(*tie(0, 0, 1, 1), *nplus(-20.5, 0, -1, 1)))
    assert x1 == pytest.approx(-20.5, abs=0.001)
    assert x2 == pytest.approx(-20.0, abs=0.01)


def test_reach_is_round_not_square():
    # from the tie's corner at (1, 1): (15.5, 15.5) is 20.5 um away, which a square reach of 20 um
    # would pass; (15, 15) is 19.8 um and (16, 14) 19.85 um away
    assert far_from_ties(cell(*tie(0, 0, 1, 1), *nplus(13, 13, 15.5, 15.5)))
    assert far_from_ties(cell(*tie(0, 0, 1, 1), *nplus(13, 13, 15, 15))) == []
    assert far_from_ties(cell(*tie(0, 0, 1, 1), *nplus(13, 13, 16, 14))) == []


def test_two_ties_each_reach_their_half():
    # 30 um of diffusion between two ties, each 1 um from an end; either alone leaves 11 um out
    both = tie(0, 0, 1, 1) + nplus(2, 0, 32, 1) + tie(33, 0, 34, 1)
    assert far_from_ties(cell(*both)) == []
    (left, *_), = far_from_ties(cell(*tie(0, 0, 1, 1), *nplus(2, 0, 32, 1)))
    (_, _, right, _), = far_from_ties(cell(*nplus(2, 0, 32, 1), *tie(33, 0, 34, 1)))
    assert left == pytest.approx(21.0, abs=0.01)
    assert right == pytest.approx(13.0, abs=0.01)


def test_diffusion_in_nwell_needs_no_substrate_tie():
    assert far_from_ties(cell(*tie(0, 0, 1, 1), *nplus(40, 0, 41, 1), ("NWell", 39, -1, 42, 2))) == []


def test_tie_in_nwell_does_not_count():
    shapes = tie(0, 0, 1, 1) + nplus(2, 0, 3, 1) + [("NWell", -1, -1, 1.5, 2)]
    assert far_from_ties(cell(*shapes)) == [(2, 0, 3, 1)]


def test_check_names_the_cell_and_place():
    with pytest.raises(TableError, match=r"t: N\+ Activ farther than 20 um .* at \(21\.0"):
        check_ties(cell(*tie(0, 0, 1, 1), *nplus(2, 0, 21.5, 1)))


def test_cell_without_activ_fails():
    with pytest.raises(TableError, match="no Activ"):
        far_from_ties(cell(("Metal1", 0, 0, 1, 1)))
