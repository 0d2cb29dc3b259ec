import numpy as np
import pytest

from pll import loop_measure as lm
from pll import transistor_loop as tl


def op_text(count, bad=None):
    lines = [f"xtop.xbias.n{index} = {0.1 * index:.4e}" for index in range(count)]
    lines += ["xtop.xldo.vhold#branch = -4.4e-03", "n.xtop.xcore.q1#flow = 1", "vdd#branch = -1e-3",
              "ref = 1.2"]
    if bad:
        lines.append(bad)
    return "\n".join(lines) + "\n"


def test_read_op_keeps_circuit_nodes(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(op_text(60))
    volts = tl.read_op(path)
    assert volts["xtop.xbias.n7"] == pytest.approx(0.7)
    assert volts["vosc#branch"] == pytest.approx(-4.4e-3)
    assert "vdd#branch" not in volts
    assert "n.xtop.xcore.q1#flow" not in volts
    inside = tl.circuit_nodes(volts)
    assert "ref" not in inside and "vosc#branch" not in inside
    assert len(inside) == 60
    assert tl.circuit_nodes({"xldo.mid": 2.0, "vosc": 2.4}, "xtop.") == {"xtop.xldo.mid": 2.0,
                                                                          "xtop.vosc": 2.4}


def test_read_op_rejects_bad_files(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(op_text(60, bad="xtop.xcp.vbp = nan"))
    with pytest.raises(tl.SimulationError):
        tl.read_op(path)
    path.write_text(op_text(60, bad="xtop.xcp.vbp = garbage"))
    with pytest.raises(tl.SimulationError):
        tl.read_op(path)
    path.write_text(op_text(5))
    with pytest.raises(tl.SimulationError):
        tl.read_op(path)
    with pytest.raises(tl.SimulationError):
        tl.read_op(tmp_path / "missing.txt")


def tank(freq, stop=20e-9, step=2e-12):
    t = np.arange(0, stop, step)
    v = 0.3 * np.sin(2 * np.pi * freq * t)
    return {"time": t, "tankp": 2.4 + v / 2, "tankn": 2.4 - v / 2}


def test_frequency_of_the_tank():
    assert tl.frequency(tank(3.7e9), 5e-9) == pytest.approx(3.7e9, rel=1e-4)
    assert tl.frequency(tank(1.85e9), 5e-9) == pytest.approx(1.85e9, rel=1e-4)
    with pytest.raises(lm.MeasureError):
        tl.frequency(tank(3.7e9, stop=6e-9), 5e-9)


def test_expected_moduli_reads_bits_after_each_edge():
    t = np.linspace(0, 40e-9, 40001)
    div = np.array([1e-9, 9e-9, 17e-9, 25e-9])
    # p0 high in the first period only, p1 high from the second period on
    p0 = np.where(t < 8e-9, 1.2, 0.0)
    p1 = np.where(t > 9.4e-9, 1.2, 0.0)
    waves = {"time": t, "p0": p0, "p1": p1}
    assert list(tl.expected_moduli(waves, div, 1.2)) == [29, 30, 30]
    swapped = {"time": t, "p0": p1, "p1": p0}
    assert list(tl.expected_moduli(swapped, div, 1.2)) == [30, 29, 29]


def test_reference_edges_of_the_source():
    text = tl.pwl_clock([2e-9, 10e-9], 1.2, 20e-9)
    numbers = [float(x) for x in text[4:-1].split()]
    times, levels = numbers[0::2], numbers[1::2]
    rising = [t for t, v, v_next in zip(times, levels, levels[1:]) if v == 0 and v_next > 0]
    assert rising == pytest.approx([2e-9, 10e-9])
    assert np.all(np.diff(times) > 0)


TOP_TEXT = """* top
.subckt pll_top vdd vdd33 vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ band0 band1 band2 band3 band4 band5 icp0 icp1 icp2 icp3 icp4 preset p0 p1 div early outp outn
xbias vdd33 vss bias
.ends pll_top
"""


def test_top_ports_read_in_order(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP_TEXT)
    ports = tl.top_ports(path)
    assert ports[:4] == ["vdd", "vdd33", "vss", "ref"]
    assert ports[-4:] == ["div", "early", "outp", "outn"]
    assert len(ports) == 32
    assert tl.top_ports() == tl.top_ports(tl.TOP)


def test_top_ports_reject_unknown_and_missing(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP_TEXT.replace(" early ", " lockdet "))
    with pytest.raises(tl.SimulationError):
        tl.top_ports(path)
    path.write_text("* no top here\n")
    with pytest.raises(tl.SimulationError):
        tl.top_ports(path)
    with pytest.raises(tl.SimulationError):
        tl.top_ports(tmp_path / "missing.spice")



def test_unwarped_frequency_undoes_the_trapezoidal_step():
    step = 5e-12
    shown = 3.7e9
    true = tl.unwarped(shown, step)
    assert true - shown == pytest.approx((np.pi * shown * step) ** 2 / 3 * shown, rel=0.01)
    assert true - shown == pytest.approx(4.17e6, rel=0.01)
    assert np.arctan(np.pi * true * step) / (np.pi * step) == pytest.approx(shown, rel=1e-12)
    assert tl.unwarped(shown, 1e-15) == pytest.approx(shown, rel=1e-9)


def test_cosim_path_is_relative_and_lowercase(tmp_path):
    work = tmp_path / "work"
    (work / "transistor").mkdir(parents=True)
    vvp = work / "logic" / "pll_sdm_cosim.vvp"
    assert tl.cosim_path(vvp, work / "transistor") == "../logic/pll_sdm_cosim.vvp"
    assert tl.cosim_path(work / "compiled/lat0/x.vvp", work) == "compiled/lat0/x.vvp"


def test_cosim_path_with_capitals_fails(tmp_path):
    with pytest.raises(tl.SimulationError):
        tl.cosim_path(tmp_path / "Logic" / "pll_sdm_cosim.vvp", tmp_path)


def test_log_errors_catch_a_cosimulator_that_did_not_start():
    good = "Circuit: whole synthesiser\nNo. of Data Rows : 5140\nngspice-45 done\n"
    assert tl.log_errors(good) == ""
    dead = ("/tmp/ci.ss2n/p/logic/pll_sdm_cosim.vvp: Unable to open input file.\n" + good +
            "Instance: asdm   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n")
    found = tl.log_errors(dead)
    assert "Unable to open" in found and "input counts" in found
    assert "Error: no such vector" in tl.log_errors("Error: no such vector\n")


BIAS_POINT = {"vbg": 1.2, "vref": 1.2, "vb1": 0.55, "vb2": 0.9, "vb3": 1.25, "vpre_low": 0.3, "vpre": 0.6,
              "vpre_high": 0.9, "ib_cp": 0.175, "ib_vco": 0.7, "ib_buf": 0.7, "ib_div1": 0.7, "ib_div2": 0.7, "ib_c2c": 0.7, "ib_out": 1.4}


def test_bias_standin_holds_taps_and_currents():
    text = tl.bias_standin(BIAS_POINT)
    lines = text.splitlines()
    assert lines[0].split()[:4] == [".subckt", "bias", "vdd33", "vss"]
    assert lines[0].split()[4:] == list(tl.BIAS_TAPS + tl.BIAS_CURRENTS)
    assert "vhold_vb2 vb2 vss dc 0.9" in lines
    # current into the net, from the voltage it made across the load
    assert "ihold_ib_vco vdd33 ib_vco dc 0.0001" in lines
    assert "ihold_ib_out vdd33 ib_out dc 0.0002" in lines
    assert "ihold_ib_cp vdd33 ib_cp dc 2.5e-05" in lines
    assert lines[-1] == ".ends bias"


def test_bias_standin_needs_every_net():
    point = dict(BIAS_POINT)
    del point["ib_c2c"]
    with pytest.raises(tl.SimulationError):
        tl.bias_standin(point)


def test_hint_deck_needs_the_bias_point():
    setup = tl.Setup(band=14, vctrl=0.7, icp=0)
    with pytest.raises(tl.SimulationError):
        tl.deck(setup, "h.spice", "n.spice", "x.vvp", 1.2, 3.3, op_file="op.txt")
    text = tl.deck(setup, "h.spice", "n.spice", "x.vvp", 1.2, 3.3, op_file="op.txt", bias=BIAS_POINT)
    assert text.index(".subckt bias") < text.index(".include n.spice")
    assert "vop_ctrl xtop.vctrl vss dc 0.7" in text


def test_regulator_deck_loads_or_holds_the_currents():
    loaded = tl.regulator_deck("h.spice", "n.spice", 3.3, 4.4e-3, "op.txt")
    assert "rop_ib_vco ib_vco vss 7000" in loaded and "vop_" not in loaded
    held = {net: 0.5 + index / 10 for index, net in enumerate(tl.BIAS_CURRENTS)}
    text = tl.regulator_deck("h.spice", "n.spice", 3.3, 4.4e-3, "op.txt", held)
    assert "vop_ib_cp ib_cp vss dc 0.5" in text and "vop_ib_out ib_out vss dc 1.1" in text
    assert "rop_" not in text
    assert "iload vosc vss dc 0.0044" in text


def test_supplies_check_takes_a_running_bandgap_and_regulator():
    tl.check_supplies({"vbg": 1.2, "vref": 1.2, "vosc": 2.41, "xbias.core": 1.03})


@pytest.mark.parametrize("bad", [{"vbg": 0.0, "vref": 0.0}, {"vbg": 1.45, "vref": 1.45}, {"vosc": 0.3},
                                 {"vosc": 3.1}, {"vref": 1.1}, {"vbg": 1.11}])
def test_supplies_check_refuses_a_wrong_point(bad):
    volts = {"vbg": 1.2, "vref": 1.2, "vosc": 2.41} | bad
    with pytest.raises(tl.SimulationError):
        tl.check_supplies(volts)


def test_supplies_check_refuses_a_missing_net():
    with pytest.raises(tl.SimulationError):
        tl.check_supplies({"vbg": 1.2, "vosc": 2.41})


def held_waves(vbg=1.2, vosc=2.4):
    t = np.linspace(0, 20e-9, 201)
    return {"time": t, "vbg": np.full(t.size, vbg), "vosc": np.full(t.size, vosc) + 0.01 * np.sin(t * 1e9)}


def test_held_bandgap_and_regulator_pass():
    tl.check_held(held_waves(), ("vbg", "vosc"))
    tl.check_held({"vbg": np.full(5, 1.2), "vref": np.full(5, 1.21)}, ("vbg", "vref"))


def test_collapsing_bandgap_or_regulator_fails():
    waves = held_waves()
    waves["vbg"][150:] = 0.4
    with pytest.raises(tl.SimulationError):
        tl.check_held(waves, ("vbg", "vosc"))
    with pytest.raises(tl.SimulationError):
        tl.check_held(held_waves(vosc=2.9), ("vbg", "vosc"))
    waves = held_waves()
    waves["vosc"][3] = np.nan
    with pytest.raises(tl.SimulationError):
        tl.check_held(waves, ("vbg", "vosc"))


def test_held_check_needs_its_waves():
    with pytest.raises(tl.SimulationError):
        tl.check_held(held_waves(), ("vbg", "vref"))
    with pytest.raises(tl.SimulationError):
        tl.check_held({"vbg": np.array([])}, ("vbg",))


def test_bias_nodes_keep_the_block_and_its_taps():
    volts = {"xbias.core": 1.03, "xbias.xq1.t": 0.17, "vbg": 1.2, "vpre": 0.6, "ib_cp": 0.16,
             "xldo.mid": 2.9, "vosc": 2.41}
    assert tl.bias_nodes(volts) == {"xbias.core": 1.03, "xbias.xq1.t": 0.17, "vbg": 1.2, "vpre": 0.6}
    assert "xtop.vbg" in tl.bias_nodes(volts, "xtop.")


CP_LINE = (".subckt cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 preset vpre0 vpre1 vpre_low\n"
           "+ vpre vpre_high ib_cp\n"
           "+ vctrl c1\n.ends cp\n")


def test_metered_top_puts_the_meter_at_the_pump(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CP_LINE)
    text = tl.metered_top(netlist)
    pump = [line for line in text.splitlines() if line.startswith("xcp ")]
    assert len(pump) == 1
    assert pump[0].split()[-3:] == ["vctrl_cp", "c1", "cp"]
    assert f"{tl.METER} vctrl_cp vctrl 0" in text.splitlines()
    # the filter and the bank stay on vctrl
    assert any(line.startswith("xlpf vctrl ") for line in text.splitlines())
    assert ".subckt pll_top" in text and ".ends pll_top" in text


def test_metered_top_fails_on_a_wrong_pump(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CP_LINE.replace("vctrl c1", "out c1"))
    with pytest.raises(tl.SimulationError):
        tl.metered_top(netlist)
    netlist.write_text(CP_LINE.replace("+ vctrl c1", "+ c1 vctrl"))
    with pytest.raises(tl.SimulationError):
        tl.metered_top(netlist)
    netlist.write_text(CP_LINE)
    top = tmp_path / "top.spice"
    top.write_text(tl.TOP.read_text().replace("\nxcp ", "\n*xcp "))
    with pytest.raises(tl.SimulationError):
        tl.metered_top(netlist, top)
    with pytest.raises(tl.SimulationError):
        tl.metered_top(tmp_path / "missing.spice")
