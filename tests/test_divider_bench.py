
import pytest
from bench_module import load

from pll.divider_measure import REQUIRED_PAIRS, STOP_SETTLE



def bench():
    return load("divider", alias="divider_bench")


def test_sequence_covers_every_pair_in_order():
    divider = bench()
    pairs = set(zip(divider.SEQUENCE[:-1], divider.SEQUENCE[1:]))
    assert set(REQUIRED_PAIRS) <= pairs
    assert divider.JUDGED == len(divider.SEQUENCE)


def test_segments_hold_their_periods_and_stop_on_reference_edges():
    divider = bench()
    segments, stop = divider.timeline()
    assert [f for f, _, _, _ in segments] == list(divider.FREQUENCIES)
    needed = max(divider.SEQUENCE) + sum(divider.SEQUENCE) + divider.START_SPARE
    for index, (f, t_start, t_end, switch) in enumerate(segments):
        assert (t_start - divider.REF0) / divider.TREF == pytest.approx(round((t_start - divider.REF0) / divider.TREF))
        assert t_end - t_start >= needed / f + divider.LATENCY - 1e-15
        if switch is None:
            assert index == len(segments) - 1 and t_end == stop
            continue
        # stops on the first reference edge after the periods
        assert t_end - divider.TREF < t_start + needed / f + divider.LATENCY
        assert switch == pytest.approx(t_end + divider.TREF / 2)
        assert segments[index + 1][1] == pytest.approx(t_end + divider.HOLD * divider.TREF)


def pwl_points(text):
    values = [float(x) for x in text.split()]
    return list(zip(values[0::2], values[1::2]))


def high_between(points, t_from, t_to, level):
    times = [t for t, v in points if t_from <= t <= t_to and v > level]
    return bool(times)


def test_restart_and_ring_reset_fall_inside_each_hold():
    divider = bench()
    segments, _ = divider.timeline()
    restart = pwl_points(divider.restart_source(segments, 1.2))
    reset = pwl_points(divider.ring_reset_source(segments, 1.2))
    for index, (_, t_start, _, _) in enumerate(segments):
        # ring reset in the last reference period before the start, with restart already low
        assert high_between(reset, t_start - divider.TREF, t_start, 0.6)
        assert not high_between(reset, t_start - divider.RING_RESET + 0.6e-9, t_start + 1e-9, 0.6)
        assert not high_between(restart, t_start - divider.TREF + divider.LAUNCH + 0.1e-9, t_start + 1e-9, 0.6)

        # and after the chain's rest-high edge that follows the stop
        t_stop = segments[index - 1][2] if index else divider.REF0
        assert not high_between(reset, t_stop, t_stop + STOP_SETTLE, 0.6)
        if index:
            assert high_between(restart, t_stop - divider.TREF, t_stop, 0.6)
