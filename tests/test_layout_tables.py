import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from common import Plan, TableError, Via, Wire, check_centroids, crossing  # noqa: E402

SWAP = {"A": "B", "B": "A"}
NETS = {"A", "B", "S"}


def plan(side=(), middle=(), devices=()):
    wiring = Plan("test", SWAP)
    wiring.side, wiring.middle, wiring.devices = list(side), list(middle), list(devices)
    return wiring


# A on a track of the P half with a device's via at each end, and a shared S track to the centre
CLEAN = [Wire("A", "Metal2", -6.0, 1.0, -2.0, 1.0, 0.3), Wire("S", "Metal2", -6.0, 2.0, 0.0, 2.0, 0.3)]
TERMINALS = [Via("A", -6.0, 1.0), Via("A", -2.0, 1.0), Via("B", 6.0, 1.0), Via("B", 2.0, 1.0),
             Via("S", -6.0, 2.0), Via("S", 6.0, 2.0)]


def test_mirrored_table_passes():
    plan(CLEAN, devices=TERMINALS).check(NETS)


def test_terminal_without_track_fails():
    with pytest.raises(TableError, match="no A wire"):
        plan(CLEAN, devices=TERMINALS + [Via("A", -4.0, 3.0)]).check(NETS)


def test_track_of_unused_net_fails():
    with pytest.raises(TableError, match="no device uses"):
        plan(CLEAN + [Wire("Q", "Metal2", -6.0, 3.0, -2.0, 3.0, 0.3)], devices=TERMINALS).check(NETS)


def test_tracks_of_two_nets_crossing_fail():
    crossing_s = Wire("S", "Metal2", -4.0, 0.0, -4.0, 2.0, 0.3)
    with pytest.raises(TableError, match="cross or come too close"):
        plan(CLEAN + [crossing_s], devices=TERMINALS).check(NETS)


def test_differential_track_to_the_centre_fails():
    side = [Wire("A", "Metal2", -6.0, 1.0, 0.0, 1.0, 0.3), CLEAN[1]]
    with pytest.raises(TableError, match="own mirror image"):
        plan(side, devices=TERMINALS).check(NETS)


def test_entry_beyond_the_centre_fails():
    with pytest.raises(TableError, match="beyond the centre line"):
        plan(CLEAN + [Wire("S", "Metal3", 1.0, 0.0, 1.0, 2.0, 0.3)], devices=TERMINALS).check(NETS)


def test_differential_net_outside_the_mirrored_table_fails():
    with pytest.raises(TableError, match="outside the mirrored table"):
        plan(CLEAN, middle=[Wire("A", "Metal3", -3.0, 0.0, -3.0, 1.0, 0.3)], devices=TERMINALS).check(NETS)


def test_net_in_two_pieces_fails():
    side = [Wire("A", "Metal2", -6.0, 1.0, -5.0, 1.0, 0.3), Wire("A", "Metal2", -3.0, 1.0, -2.0, 1.0, 0.3), CLEAN[1]]
    with pytest.raises(TableError, match="A is drawn in 2 pieces"):
        plan(side, devices=TERMINALS).check(NETS)


def test_crossing_joins_the_halves():
    # A on the upper track at the left and the lower one at the right, B the other way round
    side = [Wire("A", "Metal2", -6.0, 3.0, -2.0, 3.0, 0.2), Wire("B", "Metal2", -6.0, 1.0, -2.0, 1.0, 0.2)]
    terminals = [Via("A", -6.0, 3.0), Via("B", 6.0, 3.0), Via("B", -6.0, 1.0), Via("A", 6.0, 1.0)]
    wiring = plan(side, devices=terminals)
    wires, vias = crossing("A", "B", (3.0, 2.0, 1.0), (-2.0, -2.0), 0.0, 0.8, ("Metal2", "Metal3"), 0.2)
    wiring.crossings = wires + vias
    wiring.check(NETS)
    wiring.crossings = []
    with pytest.raises(TableError, match="pieces"):
        wiring.check(NETS)


def test_common_centroid_passes_and_a_slip_fails():
    def units(pattern):
        return [("P" if letter == "A" else "M", float(index), 0.0, 1.0) for index, letter in enumerate(pattern)]

    check_centroids("test", units("ABBA"), [("P", "M")])
    check_centroids("test", units("ABBA"), [("M", "P")])
    for pattern in ("AABB", "BBAA", "ABBAB"):
        with pytest.raises(TableError, match="centroid"):
            check_centroids("test", units(pattern), [("P", "M")])
    with pytest.raises(TableError, match="no drawn"):
        check_centroids("test", units("AAAA"), [("P", "M")])
