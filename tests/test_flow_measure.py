import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll.flow_measure import (ReportError, read_report, router_violations, total_power_mw,  # noqa: E402
                              worst_over_corners, worst_slacks)

CASES = ROOT / "tests" / "cases"


def test_slack_report():
    setup, hold = worst_slacks(read_report(CASES / "flow_slack_slow.rpt"))
    assert setup == pytest.approx(0.4123, abs=1e-6)
    assert hold == pytest.approx(0.0712, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    setup, hold = worst_slacks(read_report(CASES / "flow_slack_fast.rpt"))
    assert setup == pytest.approx(1.905, abs=1e-6)
    assert hold == pytest.approx(-0.023, abs=1e-6)


def test_worst_over_corners_in_both_orders():
    slow = worst_slacks(read_report(CASES / "flow_slack_slow.rpt"))
    fast = worst_slacks(read_report(CASES / "flow_slack_fast.rpt"))
    for slacks in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup, hold = worst_over_corners(slacks)
        assert setup == pytest.approx(0.4123, abs=1e-6)
        assert hold == pytest.approx(-0.023, abs=1e-6)


def test_no_corner_fails():
    with pytest.raises(ReportError):
        worst_over_corners({})


@pytest.mark.parametrize("name", ["flow_slack_twice.rpt", "flow_slack_inf.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(ReportError):
        worst_slacks(read_report(CASES / name))


def test_slack_report_without_hold_fails():
    with pytest.raises(ReportError):
        worst_slacks("worst slack max 0.4123\n")


def test_slack_report_with_other_text_fails():
    with pytest.raises(ReportError):
        worst_slacks("worst slack max 0.4123\nworst slack min 0.0712\nError: no paths\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read_report(tmp_path / "slack_slow.rpt")


def test_power_report():
    assert total_power_mw(read_report(CASES / "flow_power_typical.rpt")) == pytest.approx(4.0122, abs=1e-6)


def test_truncated_power_report_fails():
    with pytest.raises(ReportError):
        total_power_mw(read_report(CASES / "flow_power_truncated.rpt"))


def test_power_total_that_is_not_the_sum_fails():
    text = read_report(CASES / "flow_power_typical.rpt").replace("4.012200e-03 100.0%", "8.012200e-03 100.0%")
    with pytest.raises(ReportError):
        total_power_mw(text)


def test_empty_power_report_fails():
    with pytest.raises(ReportError):
        total_power_mw("")


def test_router_violations():
    assert router_violations(read_report(CASES / "flow_drc_three.rpt")) == 3


def test_clean_route_has_an_empty_report():
    assert router_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        router_violations("Error: could not open the database\n")
