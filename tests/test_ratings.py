import shutil
from pathlib import Path

import numpy as np
import pytest

from pll import ratings

CARDS = Path(__file__).parent / "cases" / "ratings_cards"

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

# unequal figures, so that a pair read from the wrong key shows
LIMITS = {
    "sg13_lv_nmos": {"vgs": 1.51, "vgd": 1.52, "vgb": 1.53, "vds": 1.54, "vdb": 1.45, "vsb": 1.56},
    "sg13_lv_pmos": {"vgs": 1.61, "vgd": 1.62, "vgb": 1.63, "vds": 1.64, "vdb": 1.65, "vsb": 1.66},
    "sg13_hv_nmos": {"vgs": 3.01, "vgd": 3.02, "vgb": 3.03, "vds": 3.04, "vdb": 1.61, "vsb": 1.62},
    "sg13_hv_pmos": {"vgs": 3.11, "vgd": 3.12, "vgb": 3.13, "vds": 3.14, "vdb": 1.71, "vsb": 1.72},
    "npn13g2": {"vbe": 1.41, "vce": 1.42, "vbc": 5.2},
}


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


def keys(found):
    return [(name, quantity) for name, _, quantity, _, _ in found]


# model cards

def test_limits_read_from_each_card():
    assert ratings.card_limits(CARDS) == LIMITS


def test_kit_cards():
    limits = ratings.card_limits()
    assert limits["sg13_lv_nmos"]["vsb"] == 1.6
    assert limits["sg13_hv_pmos"]["vgs"] == 3.0
    assert limits["sg13_hv_nmos"]["vdb"] == 1.6
    assert limits["npn13g2"]["vce"] == 1.6
    assert set(limits["sg13_hv_nmos"]) == set(ratings.MOS_PAIRS)


def copy_cards(tmp_path, name, old, new):
    folder = tmp_path / "cards"
    shutil.copytree(CARDS, folder)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


def test_card_without_a_limit_fails(tmp_path):
    folder = copy_cards(tmp_path, "sg13g2_moshv_parm.lib", "VSB_MAX = 1.62", "")
    with pytest.raises(ratings.RatingError):
        ratings.card_limits(folder)


def test_garbled_limit_fails(tmp_path):
    folder = copy_cards(tmp_path, "sg13g2_hbt_mod.lib", "vce_max = 1.42", "vce_max = 1.4x2")
    with pytest.raises(ratings.RatingError):
        ratings.card_limits(folder)


def test_missing_card_file_fails(tmp_path):
    folder = tmp_path / "cards"
    shutil.copytree(CARDS, folder)
    (folder / "sg13g2_moslv_parm.lib").unlink()
    with pytest.raises(ratings.RatingError):
        ratings.card_limits(folder)


def test_missing_subcircuit_fails(tmp_path):
    folder = copy_cards(tmp_path, "sg13g2_moshv_mod.lib", ".subckt sg13_hv_pmos", ".subckt other_pmos")
    with pytest.raises(ratings.RatingError):
        ratings.card_limits(folder)


def test_npn_card_without_vbc_is_read(tmp_path):
    folder = copy_cards(tmp_path, "sg13g2_hbt_mod.lib", "+ vbc_max = 5.2\n", "")
    assert ratings.card_limits(folder)["npn13g2"] == {"vbe": 1.41, "vce": 1.42}


# netlist

def test_flatten_maps_ports_and_internal_nodes():
    found = {name: terminals for name, _, terminals in devices()}
    assert found["xtop.xmn"] == ["load", "drive", "xtop.mid", "0"]
    assert found["xtop.xmp"] == ["load", "drive", "supply", "supply"]
    assert found["xtop.xq"] == ["xtop.mid", "xtop.bias", "0", "0"]
    assert len(found) == 3


def test_known_stresses():
    stress = by_key(ratings.stresses(devices(), waves(), hv_supply=3.3, limits=LIMITS))
    # nmos d load, g drive, s mid, b 0
    assert stress[("xtop.xmn", "vds")] == pytest.approx(3.1)
    assert stress[("xtop.xmn", "vgs")] == pytest.approx(1.7)
    assert stress[("xtop.xmn", "vgd")] == pytest.approx(3.3)
    assert stress[("xtop.xmn", "vgb")] == pytest.approx(2.0)
    assert stress[("xtop.xmn", "vdb")] == pytest.approx(3.3)
    assert stress[("xtop.xmn", "vsb")] == pytest.approx(0.4)
    # pmos against its source and bulk at 3.3 V
    assert stress[("xtop.xmp", "vgs")] == pytest.approx(3.3)
    assert stress[("xtop.xmp", "vds")] == pytest.approx(2.8)
    assert stress[("xtop.xmp", "vgb")] == pytest.approx(3.3)
    assert stress[("xtop.xmp", "vsb")] == pytest.approx(0.0)
    # npn c mid, b bias, e 0
    assert stress[("xtop.xq", "vce")] == pytest.approx(0.4)
    assert stress[("xtop.xq", "vbe")] == pytest.approx(0.8)
    assert stress[("xtop.xq", "vbc")] == pytest.approx(0.6)


def test_limits_follow_the_card_and_the_supply():
    found = ratings.stresses(devices(), waves(), hv_supply=3.465, limits=LIMITS)
    limit = {(name, quantity): value for name, _, quantity, _, value in found}
    assert limit[("xtop.xmn", "vgs")] == 3.01
    assert limit[("xtop.xmp", "vds")] == 3.14
    assert limit[("xtop.xq", "vbc")] == 5.2
    # hv drain-bulk and source-bulk are held to the supply, not to the card's figure
    assert limit[("xtop.xmn", "vdb")] == 3.465
    assert limit[("xtop.xmp", "vsb")] == 3.465


def test_over_lists_excess_largest_first():
    found = ratings.stresses(devices(), waves(), hv_supply=3.465, limits=LIMITS)
    excess = keys(ratings.over(found))
    # 0.28 over on the nmos vgd, 0.19 and 0.18 on the pmos vgs and vgd, 0.17 on the pmos vgb,
    # 0.06 on the nmos vds
    assert excess == [("xtop.xmn", "vgd"), ("xtop.xmp", "vgs"), ("xtop.xmp", "vgd"),
                      ("xtop.xmp", "vgb"), ("xtop.xmn", "vds")]


LV_CELL = """
.subckt one d g s b
XM d g s b sg13_lv_nmos w=1u l=0.13u
.ends one
"""

# each case puts exactly one pair over its rating: (d, g, s, b) in volts
ONE_PAIR = {
    "vgs": (0.8, 1.58, 0.0, 0.3),
    "vgd": (0.0, 1.58, 0.8, 0.3),
    "vgb": (0.8, 1.20, 0.6, -0.4),
    "vds": (1.57, 0.8, 0.0, 0.3),
    "vdb": (1.2, 0.8, 0.6, -0.3),
    "vsb": (0.6, 0.8, 1.2, -0.4),
}


@pytest.mark.parametrize("quantity", sorted(ONE_PAIR))
def test_each_mos_pair_is_caught(quantity):
    cells = ratings.subcircuits(LV_CELL)
    found_devices = ratings.flatten(cells, [("X1", "one", ["d", "g", "s", "b"])])
    levels = dict(zip(("d", "g", "s", "b"), ONE_PAIR[quantity]))
    data = {"time": np.zeros(3)} | {node: np.array([0.0, volts, 0.0]) for node, volts in levels.items()}
    found = ratings.stresses(found_devices, data, hv_supply=3.3, limits=LIMITS)
    assert keys(ratings.over(found)) == [("x1.xm", quantity)]


# vbc = vbe - vce, so the card's 5.2 V cannot be passed alone and that case takes 1 V
@pytest.mark.parametrize("quantity,nodes,vbc", [
    ("vbe", (0.5, 1.45, 0.0), 5.2),
    ("vce", (1.45, 0.8, 0.0), 5.2),
    ("vbc", (0.0, 1.2, 0.9), 1.0),
])
def test_each_npn_pair_is_caught(quantity, nodes, vbc):
    cells = ratings.subcircuits(".subckt q c b e\nXQ c b e 0 npn13G2\n.ends q\n")
    found_devices = ratings.flatten(cells, [("X1", "q", ["c", "b", "e"])])
    data = {"time": np.zeros(2)} | {node: np.array([0.0, v]) for node, v in zip("cbe", nodes)}
    limits = LIMITS | {"npn13g2": LIMITS["npn13g2"] | {"vbc": vbc}}
    found = ratings.stresses(found_devices, data, limits=limits)
    assert keys(ratings.over(found)) == [("x1.xq", quantity)]


def test_hv_bulk_over_the_card_is_listed_and_held_to_the_supply():
    # nmos drain to bulk 3.3 V: over the card's 1.61 V, within a 3.465 V supply
    found = ratings.stresses(devices(), waves(), hv_supply=3.465, limits=LIMITS)
    assert ("xtop.xmn", "vdb") not in keys(ratings.over(found))
    listed = ratings.over_card(found, LIMITS)
    assert listed == [("xtop.xmn", "sg13_hv_nmos", "vdb", pytest.approx(3.3), 1.61),
                      ("xtop.xmp", "sg13_hv_pmos", "vdb", pytest.approx(2.8), 1.71)]
    # the same stress against a 3.135 V supply is over the check's limit
    low = ratings.stresses(devices(), waves(), hv_supply=3.135, limits=LIMITS)
    assert ("xtop.xmn", "vdb") in keys(ratings.over(low))


def test_over_card_in_either_order():
    found = [("a", "sg13_hv_nmos", "vsb", 2.0, 3.3), ("b", "sg13_hv_pmos", "vdb", 3.2, 3.3),
             ("c", "sg13_lv_nmos", "vdb", 3.0, 1.45), ("d", "sg13_hv_nmos", "vds", 3.2, 3.04)]
    for order in (found, found[::-1]):
        assert [s[0] for s in ratings.over_card(order, LIMITS)] == ["b", "a"]


def test_supply_bound():
    assert ratings.supply_bound(("a", "sg13_hv_nmos", "vds", 3.4, 3.0), 3.465)
    assert ratings.supply_bound(("a", "sg13_hv_pmos", "vdb", 3.46, 3.3), 3.465)
    assert not ratings.supply_bound(("a", "sg13_hv_nmos", "vds", 3.5, 3.0), 3.465)
    assert not ratings.supply_bound(("a", "sg13_hv_nmos", "vgs", 3.4, 3.0), 3.465)
    assert not ratings.supply_bound(("a", "sg13_lv_nmos", "vds", 1.7, 1.6), 3.465)
    assert not ratings.supply_bound(("a", "sg13_hv_nmos", "vds", 2.9, 3.0), 3.465)


def test_hv_supply_from_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD33", "3.135")
    found = ratings.stresses(devices(), waves(), limits=LIMITS)
    assert ("xtop.xmn", "vdb") in keys(ratings.over(found))


@pytest.mark.parametrize("value", [None, "", "3.3V", "33"])
def test_unknown_hv_supply_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD33", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD33", value)
    with pytest.raises(ratings.RatingError):
        ratings.stresses(devices(), waves(), limits=LIMITS)


def test_report():
    found = ratings.stresses(devices(), waves(), hv_supply=3.465, limits=LIMITS)
    lines = ratings.report(found, 3.465, LIMITS)
    assert "hv_nmos_vdb_max_v = 3.300" in lines
    assert "npn13g2_vbe_max_v = 0.800" in lines
    # nmos vds 3.1 V is over 3.04 V within the supply; vgd and three pmos pairs are not
    assert "rating_violations = 4" in lines
    assert "rating_supply_bound = 1" in lines
    assert "  xtop.xmn vds 3.100 V over 3.04 V, within vdd33 of 3.465 V" in lines
    assert "hv_bulk_over_card = 2" in lines
    assert lines.index("hv_bulk_over_card = 2") == len(lines) - 3


def test_worst_in_either_order():
    high_first = [("a", "npn13g2", "vce", 1.5, 1.6), ("b", "npn13g2", "vce", 1.2, 1.6)]
    assert ratings.worst(high_first, "npn13g2", "vce")[0] == "a"
    assert ratings.worst(list(reversed(high_first)), "npn13g2", "vce")[0] == "a"
    assert ratings.worst(high_first, "sg13_hv_nmos", "vds") is None


def test_supply_read_in_the_last_place_is_not_over():
    at_supply = [("a", "sg13_hv_nmos", "vdb", 3.4650000000000003, 3.465)]
    assert ratings.over(at_supply) == []
    assert ratings.over([("a", "sg13_hv_nmos", "vdb", 3.466, 3.465)]) != []


def test_over_in_either_order():
    found = [("a", "sg13_lv_nmos", "vsb", 1.7, 1.6), ("b", "sg13_lv_nmos", "vgb", 1.9, 1.6)]
    for order in (found, found[::-1]):
        assert [s[0] for s in ratings.over(order)] == ["b", "a"]


def test_missing_node_raises():
    data = waves()
    del data["xtop.mid"]
    with pytest.raises(ratings.RatingError):
        ratings.stresses(devices(), data, hv_supply=3.3, limits=LIMITS)


def test_non_finite_raises():
    with pytest.raises(ratings.RatingError):
        ratings.stresses(devices(), waves(load=np.array([3.3, np.nan, 0.5, 2.0, 3.3])),
                         hv_supply=3.3, limits=LIMITS)


def test_model_without_limits_raises():
    partial = {k: v for k, v in LIMITS.items() if k != "sg13_hv_pmos"}
    with pytest.raises(ratings.RatingError):
        ratings.stresses(devices(), waves(), hv_supply=3.3, limits=partial)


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
        ratings.stresses([], waves(), hv_supply=3.3, limits=LIMITS)
