import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll.divider_measure import (REQUIRED_PAIRS, chain_delay, count_periods, crossings,  # noqa: E402
                                 first_count, judge_segments, main, missing_pairs, parse_segment,
                                 start_right,
                                 taken_after)
from pll.waves import WaveError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_IN = 4.2e9
VDD = 1.2
SEQUENCE = [0, 3, 1, 2, 3, 0, 2, 1, 1, 3, 0, 0, 2, 3, 1]


def synthetic(values, extra=None, high_of=lambda n: 2e-9, launch=0.3e-9, step=5e-12):
    """div and p waveforms where the bits launched at edge k set period k to k+1."""
    extra = extra or {}
    edges = [10e-9]
    for k, value in enumerate(values):
        edges.append(edges[-1] + (28 + value + extra.get(k, 0)) / F_IN)
    time = np.arange(0, edges[-1] + 3e-9, step)
    div = np.zeros_like(time)
    for k, edge in enumerate(edges):
        modulus = 28 + values[min(k, len(values) - 1)]
        div[(time >= edge) & (time < edge + high_of(modulus))] = VDD
    p0 = np.zeros_like(time)
    p1 = np.zeros_like(time)
    for k, value in enumerate(values):
        after = time >= edges[k] + launch
        p0[after] = VDD * (value & 1)
        p1[after] = VDD * (value >> 1)
    return (time, div), (time, p0), (time, p1), edges


def test_known_answer():
    div, p0, p1, _ = synthetic(SEQUENCE * 3)
    miscounts, periods = count_periods(div, p0, p1, F_IN, VDD, 0, 40)
    assert miscounts == 0
    assert len(periods) == 45
    assert [expected for _, _, expected in periods[:4]] == [28, 31, 29, 30]


def test_wrong_periods_counted():
    div, p0, p1, _ = synthetic(SEQUENCE * 3, extra={5: 1, 17: -1, 30: 2})
    assert count_periods(div, p0, p1, F_IN, VDD, 0, 40)[0] == 3


def test_swapped_bits_caught():
    div, p0, p1, _ = synthetic(SEQUENCE * 3)
    assert count_periods(div, p1, p0, F_IN, VDD, 0, 40)[0] > 0


def test_late_bits_caught():
    # bits applied one period late, the k+2 timing, must not pass
    values = SEQUENCE * 3
    div, _, _, _ = synthetic(values)
    _, p0, p1, _ = synthetic(values[1:] + values[:1])
    assert count_periods(div, p0, p1, F_IN, VDD, 0, 40)[0] > 30


def test_falling_edge_caught():
    div, p0, p1, _ = synthetic(SEQUENCE * 3, high_of=lambda n: (n - 20) * 0.2e-9)
    inverted = (div[0], VDD - div[1])
    assert count_periods(inverted, p0, p1, F_IN, VDD, 0, 40)[0] > 0


def test_factor_of_two_caught():
    div, p0, p1, _ = synthetic(SEQUENCE * 3)
    assert count_periods(div, p0, p1, F_IN / 2, VDD, 0, 40)[0] == 45


def test_undefined_bit_is_a_miscount():
    div, p0, p1, edges = synthetic(SEQUENCE * 3)
    time, value = p0
    value = value.copy()
    value[(time > edges[10] - 1e-9) & (time < edges[10] + 0.1e-9)] = VDD / 2
    assert count_periods(div, (time, value), p1, F_IN, VDD, 0, 40)[0] == 1


def test_short_record_counts_missing_periods():
    div, p0, p1, _ = synthetic(SEQUENCE)
    assert count_periods(div, p0, p1, F_IN, VDD, 0, 40)[0] == 25


def test_no_period_after_start_raises():
    div, p0, p1, _ = synthetic(SEQUENCE)
    with pytest.raises(ValueError):
        count_periods(div, p0, p1, F_IN, VDD, 1e-6, 40)


def test_flat_div_raises():
    div, p0, p1, _ = synthetic(SEQUENCE * 3)
    with pytest.raises(ValueError):
        count_periods((div[0], np.zeros_like(div[1])), p0, p1, F_IN, VDD, 0, 40)


def test_crossings_direction():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * np.pi * time / 2)
    assert np.allclose(crossings(time, value, 0.0), [2.0], atol=1e-9)
    assert np.allclose(crossings(time, value, 0.0, rising=False), [1.0, 3.0], atol=1e-9)


def test_chain_delay_known_answer():
    stages = [
        (np.array([1.0, 5.0, 9.0]), "b"),
        (np.array([0.5, 4.0, 4.5, 8.0]), "a"),
    ]
    assert chain_delay(10.0, stages) == pytest.approx(2.0)
    assert chain_delay(6.0, stages) == pytest.approx(1.5)


def test_chain_delay_missing_edge_raises():
    with pytest.raises(ValueError):
        chain_delay(1.0, [(np.array([2.0]), "late")])


def test_stop_time_limits_the_judged_periods():
    div, p0, p1, edges = synthetic(SEQUENCE * 3, extra={30: 1})
    miscounts, periods = count_periods(div, p0, p1, F_IN, VDD, 0, 20, t_stop=edges[25] + 1e-12)
    assert (miscounts, len(periods)) == (0, 25)
    # the stretched period 30 is judged only when the window reaches it
    assert count_periods(div, p0, p1, F_IN, VDD, edges[20], 5, t_stop=edges[40])[0] == 1


def test_segments_at_two_frequencies():
    # the first half counted at f, the second at f * 29 / 28: each must use its own rate
    div, p0, p1, edges = synthetic([1] * 20)
    first = count_periods(div, p0, p1, F_IN, VDD, 0, 10, t_stop=edges[10])
    wrong_rate = count_periods(div, p0, p1, F_IN * 29 / 28, VDD, 0, 10, t_stop=edges[10])
    assert first[0] == 0
    assert wrong_rate[0] == 10


def modout_pulses(edges, time, after, width):
    """Differential modout, +0.3 V for width from after each div edge, else -0.3 V."""
    value = np.full_like(time, -0.3)
    for edge in edges:
        value[(time >= edge + after) & (time < edge + after + width)] = 0.3
    return value


def test_taken_after_known_answer():
    div, _, _, edges = synthetic(SEQUENCE)
    time = div[0]
    # modout rises 1.5 ns and falls 2.0 ns after each edge, so p is taken at 2.0 ns
    taken = taken_after(div, (time, modout_pulses(edges, time, 1.5e-9, 0.5e-9)), VDD, 0, time[-1])
    assert len(taken) == len(SEQUENCE)
    assert np.allclose(taken, 2.0e-9, atol=10e-12)


def test_taken_after_takes_the_falling_edge():
    div, _, _, edges = synthetic(SEQUENCE)
    time = div[0]
    # an inverted modout falls where the pulse starts, 1.5 ns after div
    inverted = -modout_pulses(edges, time, 1.5e-9, 0.5e-9)
    assert np.allclose(taken_after(div, (time, inverted), VDD, 0, time[-1]), 1.5e-9, atol=10e-12)


def test_taken_after_unequal_periods():
    div, _, _, edges = synthetic(SEQUENCE)
    time = div[0]
    value = modout_pulses(edges[:5], time, 1.0e-9, 0.5e-9) + modout_pulses(edges[5:], time, 2.0e-9, 0.5e-9) + 0.3
    taken = taken_after(div, (time, value), VDD, 0, time[-1])
    assert taken.min() == pytest.approx(1.5e-9, abs=10e-12)
    assert taken.max() == pytest.approx(2.5e-9, abs=10e-12)


def test_taken_after_missing_or_double_fall_raises():
    div, _, _, edges = synthetic(SEQUENCE)
    time = div[0]
    missing = modout_pulses(edges[:3] + edges[4:], time, 1.5e-9, 0.5e-9)
    with pytest.raises(ValueError):
        taken_after(div, (time, missing), VDD, 0, time[-1])
    double = modout_pulses(edges, time, 1.5e-9, 0.5e-9) + modout_pulses(edges, time, 3.0e-9, 0.5e-9) + 0.3
    with pytest.raises(ValueError):
        taken_after(div, (time, double), VDD, 0, time[-1])


def test_parse_segment():
    assert parse_segment("3.7e9:96e-9:160e-9:7") == (3.7e9, 96e-9, 160e-9, 7)
    for text in ["3.7e9:96e-9:160e-9", "3.7e9:160e-9:96e-9:7", "0:1e-9:2e-9:3", "a:b:c:d", "3.7e9:1e-9:2e-9:0"]:
        with pytest.raises(ValueError):
            parse_segment(text)


def test_main_known_answer(tmp_path, capsys):
    div, p0, p1, edges = synthetic(SEQUENCE * 2)
    time = div[0]
    # clock and cell outputs that give the chain's delay: out3 falls 1 ns before each div edge
    clk = np.sin(2 * np.pi * F_IN * time)
    out3 = np.ones_like(time) * VDD
    for edge in edges:
        out3[(time >= edge - 1e-9) & (time < edge - 0.5e-9)] = 0
    rows = np.column_stack([time, div[1], p0[1], p1[1], clk, clk, clk, out3 * 0 + VDD / 2 + 0.1 * clk, out3])
    path = tmp_path / "waves.txt"
    np.savetxt(path, rows)
    main([str(path), "1.2", f"4.2e9:0:{edges[12] + 1e-10}:12", f"4.2e9:{edges[12] - 1e-10}:{edges[-1] + 1e-10}:18"])
    out = capsys.readouterr().out
    assert "miscounts = 0" in out
    assert "periods_measured = 30" in out
    # a wrong rate in the second segment counts every one of its periods
    main([str(path), "1.2", f"4.2e9:0:{edges[12] + 1e-10}:12", f"4.4e9:{edges[12] - 1e-10}:{edges[-1] + 1e-10}:18"])
    assert "miscounts = 18" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["divider_garbled.txt", "divider_nan.txt", "divider_missing.txt"])
def test_bad_files_raise(name):
    with pytest.raises(WaveError):
        main([str(CASES / name), "1.2", "4.2e9:30e-9:100e-9:4"])


def test_no_segment_raises():
    with pytest.raises(ValueError):
        main([str(CASES / "divider_garbled.txt"), "1.2"])


def window_module():
    sys.path.insert(0, str(ROOT / "benches"))
    import divider_window
    return divider_window


@pytest.mark.parametrize("knob", ["cell1", "cell2", "return", "cell3"])
def test_window_delays_one_input(knob):
    window = window_module()
    instance, pins, delayed, _ = window.KNOBS[knob]
    text = window.delayed_divider(knob, 150e-12)
    lines = [line for line in text.splitlines() if line.startswith(instance + " ")]
    assert len(lines) == 1 and delayed in lines[0]
    moved = [net for net, out in zip(pins.split(), delayed.split()) if net != out]
    assert text.count("td=1.5e-10") == len(moved) > 0
    assert ".subckt divider_window " in text


def test_window_zero_delay_has_no_line():
    window = window_module()
    text = window.delayed_divider("cell1", 0.0)
    assert "Tline" not in text
    assert "Eout_mod2p mod2p_d vss mod2p vss 1" in text


def test_window_unknown_pins_raise(monkeypatch):
    window = window_module()
    monkeypatch.setitem(window.KNOBS, "cell1", ("Xcell1", "nosuch pins", "nosuch_d pins", 1))
    with pytest.raises(ValueError):
        window.delayed_divider("cell1", 1e-10)


# restarts and coverage of the modulus sequence

def periods_of(moduli):
    return [(k * 8e-9, float(m), m) for k, m in enumerate(moduli)]


def test_missing_pairs_full_sequence():
    assert missing_pairs(periods_of([28, 28, 31, 31, 28, 29, 29, 30, 30, 28])) == []


def test_missing_pairs_each_order():
    # 28 to 31 without 31 to 28, and the other way round
    assert missing_pairs(periods_of([28, 28, 31, 31, 29, 29, 30, 30])) == [(31, 28)]
    assert missing_pairs(periods_of([31, 31, 28, 28, 29, 29, 30, 30])) == [(28, 31)]


def test_missing_pairs_unread_bits_break_the_chain():
    periods = periods_of([28, 28, 31, 31, 28, 29, 29, 30, 30])
    periods[2] = (periods[2][0], 31.0, None)
    assert set(missing_pairs(periods)) == {(28, 31), (31, 31)}


def test_missing_pairs_empty_record():
    assert len(missing_pairs([])) == len(REQUIRED_PAIRS)


def start_waves(modulus, release, lag=0.3, f_in=F_IN, t_end=40e-9, step=1e-12):
    """div high while stopped, rising lag input periods after the modulus-th input edge after release.

    The input's rising edges fall on whole periods; the function returns them as the chain's
    only stage, so chain_delay traces div back to its launching edge.
    """
    time = np.arange(0, t_end, step)
    clock = np.arange(1, int(t_end * f_in)) / f_in
    first_edge = clock[clock > release][0]
    first = first_edge + (modulus - 1 + lag) / f_in
    div = np.where(time < first - 2e-9, VDD, 0.0)
    div[(time >= first) & (time < first + 2e-9)] = VDD
    p0 = np.full_like(time, VDD * ((modulus - 28) & 1))
    p1 = np.full_like(time, VDD * ((modulus - 28) >> 1))
    return (time, div), (time, p0), (time, p1), first, [(clock, "clock rising")]


@pytest.mark.parametrize("modulus", [28, 29, 30, 31])
def test_first_count_known_answer(modulus):
    release = 10.2e-9
    div, p0, p1, first, stages = start_waves(modulus, release)
    error, phase, found, end = first_count(div, p0, p1, release, 10e-9, F_IN, stages, VDD)
    assert (error, found) == (0, modulus)
    assert end == pytest.approx(first, abs=5e-12)
    # the first edge after 10.2 ns is 43/4.2 GHz = 10.238 ns
    assert phase == pytest.approx((43 / F_IN - release) * F_IN, abs=1e-3)
    assert start_right(error, phase)


def test_first_count_one_short_or_long():
    release = 10.2e-9
    for extra in (-1, 1, 2):
        div, p0, p1, _, stages = start_waves(30 + extra, release)
        # the bits still say 30
        p0 = (p0[0], np.zeros_like(p0[1]))
        p1 = (p1[0], np.full_like(p1[1], VDD))
        error, phase, found, _ = first_count(div, p0, p1, release, 10e-9, F_IN, stages, VDD)
        assert (error, found) == (extra, 30)
        assert not start_right(error, phase) or extra == 1


def test_start_right_late_release():
    assert start_right(0, 0.9)
    assert start_right(1, 0.2)
    assert not start_right(1, 0.8)
    assert not start_right(-1, 0.2)
    assert not start_right(2, 0.1)


def test_first_count_without_div_edge_raises():
    div, p0, p1, _, stages = start_waves(30, 10.2e-9, t_end=15e-9)
    with pytest.raises(ValueError):
        first_count(div, p0, p1, 10.2e-9, 10e-9, F_IN, stages, VDD)


def test_first_count_unreadable_bits_raise():
    div, p0, p1, _, stages = start_waves(30, 10.2e-9)
    with pytest.raises(ValueError):
        first_count(div, (p0[0], np.full_like(p0[1], VDD / 2)), p1, 10.2e-9, 10e-9, F_IN, stages, VDD)


def test_judge_segments_missing_or_garbled_waves_raise():
    div, p0, p1, _, stages = start_waves(30, 10.2e-9)
    time = div[0]
    waves = {"time": time, "div": div[1], "p0": p0[1], "p1": p1[1]}
    with pytest.raises(ValueError):
        judge_segments(waves, VDD, [(F_IN, 10e-9, 30e-9, None)], 10)
    names = ("clkp", "clkn", "xdiv.stop1", "xdiv.out1p", "xdiv.out1n", "xdiv.out2p", "xdiv.out2n",
             "xdiv.clk3", "xdiv.out3")
    waves.update({name: np.zeros_like(time) for name in names})
    waves["p0"] = p0[1].copy()
    waves["p0"][5] = np.nan
    with pytest.raises(ValueError):
        judge_segments(waves, VDD, [(F_IN, 10e-9, 30e-9, None)], 10)
