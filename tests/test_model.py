from pathlib import Path

import numpy as np
import pytest

from model import loop as model
from pll.loop_measure import MeasureError

CASES = Path(__file__).parent / "cases"
TREF = 8e-9
FVCO = 3.7e9
TDIV = 400e-12


def typical(**changes):
    """A fit with the architecture's loop values, for tests only."""
    values = dict(f0=3.7e9, k1=32e6, k2=0.0, v0=0.6, tdiv=1.24e-9, tsample=2.4e-9, dtc_t0=300e-12,
                  dtc_lsb=0.4e-12, treset=100e-12, r1=31e3, c1=9.5e-12, c2=0.74e-12, c_vco=0.1e-12,
                  icp_codes=(8, 16, 24), icp_amps=(200e-6, 400e-6, 600e-6), q_offset=0.0)
    values.update(changes)
    return model.Fit(**values)


def pulses(t, edges, width, high=1.2, rise=30e-12):
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / rise + 0.5, 0, 1) * high
        v -= np.clip((t - edge - width) / rise + 0.5, 0, 1) * high
    return v


def steps(t, times, sizes, start=0.6):
    v = np.full_like(t, start)
    for when, size in zip(times, sizes):
        v += size * np.clip((t - when) / 50e-12, 0, 1)
    return v


@pytest.fixture
def loop_waves():
    """Seven divided periods of known count, phase error and filter charge."""
    counts = np.array([29, 30, 29, 30, 30, 29])
    errors = np.array([100, -40, 25, 0, 60, -10, 5]) * 1e-12
    t_count = 5e-9 + np.concatenate(([0], np.cumsum(counts))) / FVCO
    t_div = t_count + TDIV
    t_refd = t_div - errors
    t = np.arange(0, t_refd[-1] + 6e-9, 1e-12)
    y = np.sin(2 * np.pi * FVCO * (t - t_count[0]))
    mid_steps = np.array([3, -1, 2, 0, 4, -2, 1]) * 1e-3
    ctrl_steps = np.array([10, -4, 6, 0, 12, -3, 2]) * 1e-3
    vmid = steps(t, t_refd + 1e-9, mid_steps)
    vctrl = steps(t, t_refd + 0.5e-9, ctrl_steps)
    return dict(t=t, refd=pulses(t, t_refd, 4e-9), div=pulses(t, t_div, 2e-9), y=y,
                vmid=vmid, vctrl=vctrl, t_refd=t_refd, t_div=t_div, errors=errors,
                counts=counts, mid_steps=mid_steps, ctrl_steps=ctrl_steps)


def measure(w, **kw):
    return model.measure_cycles(w["t"], w["refd"], w["div"], w["vctrl"], w["vmid"], w["y"],
                                tdiv=TDIV, c1=9.5e-12, c2=0.74e-12, **kw)


def test_edges_and_phase_error(loop_waves):
    out = measure(loop_waves)
    assert np.allclose(out["t_refd"], loop_waves["t_refd"], atol=1e-14)
    assert np.allclose(out["t_div"], loop_waves["t_div"], atol=1e-14)
    assert np.allclose(out["error"], loop_waves["errors"], atol=1e-14)


def test_swapped_inputs_flip_the_sign(loop_waves):
    w = dict(loop_waves, refd=loop_waves["div"], div=loop_waves["refd"])
    out = measure(w)
    assert np.allclose(out["error"], -loop_waves["errors"], atol=1e-14)


def test_charge_and_vctrl_per_cycle(loop_waves):
    out = measure(loop_waves)
    charge = 9.5e-12 * loop_waves["mid_steps"] + 0.74e-12 * loop_waves["ctrl_steps"]
    assert np.allclose(out["charge"], charge, rtol=1e-6, atol=1e-20)
    assert np.allclose(out["vctrl"], 0.6 + np.cumsum(loop_waves["ctrl_steps"]), atol=1e-9)


def test_modulus_counts_oscillator_cycles(loop_waves):
    out = measure(loop_waves)
    assert np.isnan(out["modulus"][0])
    assert np.array_equal(out["modulus"][1:], loop_waves["counts"])


def test_first_skips_earlier_edges(loop_waves):
    out = measure(loop_waves, first=loop_waves["t_refd"][2] - TREF / 2)
    assert np.allclose(out["error"], loop_waves["errors"][2:], atol=1e-14)


def test_slip_gives_nan(loop_waves):
    w = dict(loop_waves)
    w["div"] = pulses(w["t"], np.delete(w["t_div"], 3), 2e-9)
    out = measure(w)
    assert np.isnan(out["error"][3])
    assert np.allclose(np.delete(out["error"], 3), np.delete(w["errors"], 3), atol=1e-14)


def test_missing_or_garbled_input_raises(loop_waves):
    w = dict(loop_waves, div=np.zeros_like(loop_waves["t"]))
    with pytest.raises(MeasureError):
        measure(w)
    w = dict(loop_waves, refd=loop_waves["refd"][:-5])
    with pytest.raises(MeasureError):
        measure(w)
    bad = loop_waves["refd"].copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        measure(dict(loop_waves, refd=bad))


def test_tuning_curve_and_plan():
    fit = typical(k2=-8e6)
    v = model.locked_vctrl(fit, 29.7)
    assert model.frequency(fit, v) == pytest.approx(29.7 * 125e6, rel=1e-12)
    assert v == pytest.approx(0.6 + (32 - np.sqrt(32**2 - 4 * 8 * 12.5)) / 16)
    assert model.locked_vctrl(typical(), 29.6) == pytest.approx(0.6)
    assert model.locked_vctrl(typical(), 29.6 + 32e6 / 125e6) == pytest.approx(1.6)
    assert model.split_n(29.6) == (1, 10066330)
    assert model.split_n(28.0) == (0, 0)
    assert model.split_n(31.0) == (3, 0)
    with pytest.raises(model.ModelError):
        model.split_n(31.5)
    assert model.dtc_gain(typical(dtc_lsb=0.4e-12), 29.6) == 676
    assert model.dtc_gain(typical(dtc_lsb=0.8e-12), 29.6) == 338


def test_behavioural_loop_locks(tmp_path):
    # needs ngspice, openvaf and iverilog: a missing tool fails here
    result = model.run_loop("behavioural", typical(), n=29.6, cycles=40, tstep=5e-12,
                            workdir=tmp_path)
    assert result.error.size == 40
    assert result.error[0] == pytest.approx(100e-12, abs=1e-12)
    assert result.charge[0] == pytest.approx(400e-6 * 100e-12, rel=0.03)
    assert result.vctrl[0] > result.settings["vctrl0"]
    assert np.max(np.abs(result.error[-20:])) < 20e-12
    assert set(result.modulus[1:].astype(int)) == {29, 30}
    assert np.sum(result.modulus[1:36]) == pytest.approx(29.6 * 35)


def mixed_cells(tmp_path):
    """A header and the netlist of the cells that a mixed deck instantiates."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vdd33=3.3\n")
    cells = Path(__file__).resolve().parent.parent / "cells"
    netlist.write_text("\n".join((cells / f"{name}.spice").read_text()
                                 for name in ("dtc", "pfd", "cp", "lpf", "bias")))
    return header, netlist


def test_mixed_deck_wires_cells_by_port_name_and_buffers_their_inputs(tmp_path):
    header, netlist = mixed_cells(tmp_path)
    deck = tmp_path / "loop.sp"
    model.write_deck(deck, "mixed", typical(), 29.6, 16, 0.6, 2e-9, 50e-9, 5e-12,
                     "sdm.vvp", "vco.osdi", close_time=22e-9, netlist=netlist, header=header)
    text = deck.read_text()
    lines = text.splitlines()
    cells = {line.split()[0]: line.split() for line in lines if line[:1] == "X"}
    assert cells["Xdtc"][-1] == "dtc" and cells["Xpfd"][-1] == "pfd"
    assert cells["Xcp"][-1] == "cp" and cells["Xlpf"][-1] == "lpf"
    assert cells["Xbias"][-1] == "bias"
    driven = {words[1] for words in cells.values() if words[-1] == "sg13g2_buf_2"}
    inputs = {f"code{bit}" for bit in range(10)} | {f"icp{bit}" for bit in range(5)}
    assert inputs | {"ref", "preset", "vpre0", "vpre1"} <= driven
    assert cells["Xdivbuf"][1] == "div" and cells["Xdivbuf"][-1] == "sg13g2_buf_4"
    assert cells["Xcp"][cells["Xcp"].index("vctrl") + 1] == "c1"
    assert cells["Xlpf"][1:4] == ["vctrl", "c1", "vss"]
    assert "Rref refsrc refin 50" in lines
    assert "dtc_model" not in text and "pfd_model" not in text and "cp_model" not in text
    assert "sg13g2_stdcell.spice" in text
    assert "v(vbg)" in next(line for line in lines if line.startswith("write loop.raw"))


def test_mixed_deck_starts_from_the_given_nodes(tmp_path):
    header, netlist = mixed_cells(tmp_path)
    deck = tmp_path / "loop.sp"
    start = {f"xbias.n{index}": 0.1 * index for index in range(10)} | {"vbg": 1.2}
    model.write_deck(deck, "mixed", typical(), 29.6, 16, 0.6, 2e-9, 50e-9, 5e-12,
                     "sdm.vvp", "vco.osdi", close_time=22e-9, netlist=netlist, header=header,
                     initial=start)
    items = [item for line in deck.read_text().splitlines() if line.startswith(".ic ")
             for item in line.split()[1:]]
    assert items[0] == "v(vctrl)=0.6"
    assert "v(vbg)=1.2" in items and "v(xbias.n7)=0.7" in items
    assert len(items) == 12


def test_behavioural_deck_saves_no_bias(tmp_path):
    deck = tmp_path / "loop.sp"
    model.write_deck(deck, "behavioural", typical(), 29.6, 16, 0.6, 2e-9, 50e-9, 5e-12,
                     "sdm.vvp", "vco.osdi", close_time=22e-9)
    text = deck.read_text()
    assert "v(vbg)" not in text
    assert [line for line in text.splitlines() if line.startswith(".ic ")] == [".ic v(vctrl)=0.6"]
