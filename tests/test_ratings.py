import numpy as np
import pytest

from pll import ratings

NETLIST = """
* a cell with one of each rated device
.subckt pair vdd vss in out
XMn out in mid vss sg13_hv_nmos w=1u l=1u ng=1  $ comment
XMp out in vdd vdd sg13_hv_pmos w=2u l=1u
+ ng=1
XQ mid bias vss vss npn13G2 Nx=1
XR bias vss vss rppd w=1u l=2u
.ends pair
"""

DECK = """
Xtop supply 0 drive load pair
Vsup supply 0 3.3
"""


def devices():
    cells = ratings.subcircuits(NETLIST)
    return ratings.flatten(cells, ratings.instance_lines(DECK, cells))


def waves(**override):
    time = np.linspace(0, 1e-6, 5)
    base = {
        "time": time,
        "supply": np.full(5, 3.3),
        "drive": np.array([0.0, 1.0, 2.0, 1.0, 0.0]),
        "load": np.array([3.3, 2.0, 0.5, 2.0, 3.3]),
        "xtop.mid": np.array([0.2, 0.4, 0.3, 0.4, 0.2]),
        "xtop.bias": np.full(5, 0.8),
    }
    base.update(override)
    return base


def by_key(found):
    return {(name, quantity): volts for name, _, quantity, volts, _ in found}


def test_flatten_maps_ports_and_internal_nodes():
    found = {name: terminals for name, _, terminals in devices()}
    assert found["xtop.xmn"] == ["load", "drive", "xtop.mid", "0"]
    assert found["xtop.xmp"] == ["load", "drive", "supply", "supply"]
    assert found["xtop.xq"] == ["xtop.mid", "xtop.bias", "0", "0"]
    assert len(found) == 3


def test_known_stresses():
    stress = by_key(ratings.stresses(devices(), waves()))
    # nmos: vds = load - mid, largest 3.1 at the first point; vgs = drive - mid, largest 1.7
    assert stress[("xtop.xmn", "vds")] == pytest.approx(3.1)
    assert stress[("xtop.xmn", "vgs")] == pytest.approx(1.7)
    assert stress[("xtop.xmn", "vgd")] == pytest.approx(3.3)
    # pmos against its source at 3.3 V: |vgs| 3.3 at drive 0, |vds| 2.8 at load 0.5
    assert stress[("xtop.xmp", "vgs")] == pytest.approx(3.3)
    assert stress[("xtop.xmp", "vds")] == pytest.approx(2.8)
    # npn: vce = mid, largest 0.4
    assert stress[("xtop.xq", "vce")] == pytest.approx(0.4)


def test_over_lists_excess_largest_first():
    found = ratings.stresses(devices(), waves())
    excess = [(name, quantity) for name, _, quantity, _, _ in ratings.over(found)]
    # three at 3.3 V, then the nmos vds at 3.1 V
    assert set(excess[:3]) == {("xtop.xmn", "vgd"), ("xtop.xmp", "vgs"), ("xtop.xmp", "vgd")}
    assert excess[3:] == [("xtop.xmn", "vds")]


def test_vce_over_rating_is_caught():
    found = ratings.stresses(devices(), waves(**{"xtop.mid": np.array([0.2, 0.4, 1.9, 0.4, 0.2])}))
    assert ("xtop.xq", "vce") in [(name, quantity) for name, _, quantity, _, _ in ratings.over(found)]


def test_worst_in_either_order():
    high_first = [("a", "npn13g2", "vce", 1.5, 1.6), ("b", "npn13g2", "vce", 1.2, 1.6)]
    assert ratings.worst(high_first, "npn13g2", "vce")[0] == "a"
    assert ratings.worst(list(reversed(high_first)), "npn13g2", "vce")[0] == "a"
    assert ratings.worst(high_first, "sg13_hv_nmos", "vds") is None


def test_missing_node_raises():
    data = waves()
    del data["xtop.mid"]
    with pytest.raises(ratings.RatingError):
        ratings.stresses(devices(), data)


def test_non_finite_raises():
    with pytest.raises(ratings.RatingError):
        ratings.stresses(devices(), waves(load=np.array([3.3, np.nan, 0.5, 2.0, 3.3])))


def test_short_device_line_raises():
    with pytest.raises(ratings.RatingError):
        ratings.subcircuits(".subckt bad a b\nXM a b sg13_hv_nmos w=1u l=1u\n.ends bad\n")


def test_unknown_cell_raises():
    with pytest.raises(ratings.RatingError):
        ratings.flatten(ratings.subcircuits(NETLIST), [("Xother", "missing", ["a"])])


def test_wrong_port_count_raises():
    with pytest.raises(ratings.RatingError):
        ratings.flatten(ratings.subcircuits(NETLIST), [("Xtop", "pair", ["a", "b"])])


def test_no_rated_device_raises():
    with pytest.raises(ratings.RatingError):
        ratings.stresses([], waves())
