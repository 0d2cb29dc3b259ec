import numpy as np
import pytest

from model import blocks
from model.netlist import NetlistError, instance, subckt_ports

NETLIST = """* cells
.subckt cp vdd vss up upb dn dnb icp0 icp1
+ icp2 icp3 icp4 preset vpre0 vpre1 vpre_low vpre vpre_high ib_cp vctrl c1
XM1 a b c d sg13_lv_nmos w=1u l=1u
.ends cp
.subckt lpf vctrl vss w=1u
.ends lpf
"""


def test_ports_follow_continuation_lines_and_skip_parameters():
    ports = subckt_ports(NETLIST, "cp")
    assert ports[:3] == ["vdd", "vss", "up"] and ports[-1] == "c1" and len(ports) == 20
    assert subckt_ports(NETLIST, "LPF") == ["vctrl", "vss"]


def test_instance_by_port_name():
    ports = subckt_ports(NETLIST, "lpf")
    assert instance("Xlpf", "lpf", {"vctrl": "vc", "vss": "0"}, ports) == "Xlpf vc 0 lpf"


def test_missing_cell_or_port_fails():
    with pytest.raises(NetlistError):
        subckt_ports(NETLIST, "pfd")
    with pytest.raises(NetlistError):
        instance("Xlpf", "lpf", {"vctrl": "vc"}, ["vctrl", "vss"])


def test_crossings_of_a_known_sine_both_ways():
    t = np.linspace(0, 0.99e-9, 9901)
    v = np.sin(2 * np.pi * 4e9 * t)
    up = blocks.crossings(t, v, 0.0)
    down = blocks.crossings(t, v, 0.0, rising=False)
    assert up == pytest.approx(np.arange(1, 4) * 250e-12, abs=1e-15)
    assert down == pytest.approx(125e-12 + np.arange(4) * 250e-12, abs=1e-15)


def test_corner_without_signoff_variables_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.corner_from_env()


def test_top_wire_is_read_from_the_top_level():
    line = blocks.top_wire("vctrl")
    assert line.startswith("Xw_vctrl vctrl 0 cparasitic c=")
    with pytest.raises(blocks.BlockError):
        blocks.top_wire("no_such_net")


def test_filter_follows_the_unit_count_between_the_load_bands():
    fewest, most = blocks.LOAD_BANDS
    filters = {(fewest, 0.6): (31e3, 9.5e-12, 0.6e-12, 0.1e-12), (most, 0.6): (31e3, 9.5e-12, 0.9e-12, 0.4e-12)}
    assert blocks.units(fewest) == 0 and blocks.units(most) == 7 and blocks.units(37) == 4
    assert blocks.filter_at(filters, 37, 0.6)[2] == pytest.approx(0.6e-12 + 4 / 7 * 0.3e-12)
    assert blocks.filter_at(filters, 63, 0.6)[3] == pytest.approx(0.4e-12)
    assert blocks.filter_at(filters, 5, 0.6)[2] == pytest.approx(0.6e-12)
    with pytest.raises(blocks.BlockError):
        blocks.filter_at(filters, 37, 0.36)
