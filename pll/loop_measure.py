"""Closed-loop figures from simulated waveforms: phase error, counts, pump sign, power."""

import numpy as np

N_BASE = 28


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _check_wave(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError(f"{name}: time and value arrays differ in shape")
    if t.size < 2:
        raise MeasureError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: non-finite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time is not monotonic")
    return t, v


def crossings(t, v, level, rising=True, name="signal"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _check_wave(t, v, name)
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[idx], t[idx + 1]
    v0, v1 = v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pair_edges(t_ref, t_div, period):
    """Pairs each reference edge with the div edge within half a period of it.

    Returns (ref, div) arrays of paired edge times. A reference edge with no
    div edge inside its half-period window is a slip and raises, because a
    phase error cannot be given for it.
    """
    t_ref = np.asarray(t_ref, dtype=float)
    t_div = np.asarray(t_div, dtype=float)
    if t_ref.size == 0 or t_div.size == 0:
        raise MeasureError("no edges to pair")
    ref_out, div_out = [], []
    for edge in t_ref:
        near = t_div[np.abs(t_div - edge) < period / 2]
        if near.size != 1:
            raise MeasureError(f"{near.size} div edges within half a period of the reference edge at {edge:.4e} s")
        ref_out.append(edge)
        div_out.append(near[0])
    return np.array(ref_out), np.array(div_out)


def phase_errors(t_ref, t_div, period):
    """Detector phase error of each cycle, t_div - t_ref (positive: div lags)."""
    ref, div = pair_edges(t_ref, t_div, period)
    return div - ref


def lock_error(errors, last=10):
    """Largest magnitude of the phase error over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < last:
        raise MeasureError(f"{errors.size} cycles measured, {last} needed")
    if not np.all(np.isfinite(errors[-last:])):
        raise MeasureError("non-finite phase error")
    return float(np.max(np.abs(errors[-last:])))


def settled_error(errors, static, last=10):
    """Largest phase error after settling, from a run cut short and the loop's static error.

    A type-II loop settles to the error at which the pump's offset charge is cancelled
    (static = -q0 / icp). A run stopped before that point is reached reads low, so the
    figure is the larger of the run's last cycles and the static error.
    """
    if not np.isfinite(static):
        raise MeasureError("non-finite static error")
    return max(lock_error(errors, last), abs(float(static)))


def settled_error_parts(errors, run_static, statics, last=10):
    """Worst settled error at any operating point in the window, and the terms that set it.

    The run's last cycles are taken about its own static point run_static, which leaves the
    dynamic residue, and that residue is added with its sign to each static error in statics
    (the errors at which the pump's offset is cancelled over the window). Returns (settled,
    residue, static): the worst |residue + static| and the two terms that give it.
    """
    errors = np.asarray(errors, dtype=float)
    statics = np.asarray(statics, dtype=float)
    if errors.size < last:
        raise MeasureError(f"{errors.size} cycles measured, {last} needed")
    if statics.size == 0:
        raise MeasureError("no static error to add")
    if not (np.all(np.isfinite(errors[-last:])) and np.all(np.isfinite(statics))
            and np.isfinite(run_static)):
        raise MeasureError("non-finite phase or static error")
    residues = errors[-last:] - float(run_static)
    totals = np.abs(residues[:, None] + statics[None, :])
    k, m = np.unravel_index(np.argmax(totals), totals.shape)
    return float(totals[k, m]), float(residues[k]), float(statics[m])


def modulus(p1, p0):
    """Divider modulus of the bits p1, p0."""
    return N_BASE + 2 * int(p1) + int(p0)


def counts_per_period(t_div, t_osc):
    """Oscillator edges inside each divided period [div_k, div_k+1)."""
    t_div = np.asarray(t_div, dtype=float)
    t_osc = np.asarray(t_osc, dtype=float)
    if t_div.size < 2:
        raise MeasureError("fewer than two div edges")
    if t_osc.size == 0:
        raise MeasureError("no oscillator edges")
    if t_osc[0] > t_div[0] or t_osc[-1] < t_div[-1]:
        raise MeasureError("oscillator edges do not span the divided periods")
    return np.diff(np.searchsorted(t_osc, t_div))


def miscounts(counted, expected):
    """Divided periods whose length differs from the modulus sequence."""
    counted = np.asarray(counted, dtype=int)
    expected = np.asarray(expected, dtype=int)
    if counted.size == 0 or counted.size != expected.size:
        raise MeasureError(f"{counted.size} periods counted against {expected.size} expected")
    return int(np.count_nonzero(counted != expected))


def cycle_charges(t, v_ctrl, v_c1, t_edges, c1, c2):
    """Net charge into the loop filter over each interval between edges.

    The charge is C1 dV(C1) + C2 dV(vctrl), so no meter sits between the pump
    and the filter.
    """
    t, v_ctrl = _check_wave(t, v_ctrl, "vctrl")
    _, v_c1 = _check_wave(t, v_c1, "c1 node")
    t_edges = np.asarray(t_edges, dtype=float)
    if t_edges.size < 2 or t_edges[0] < t[0] or t_edges[-1] > t[-1]:
        raise MeasureError("edges outside the waveform")
    vc = np.interp(t_edges, t, v_ctrl)
    v1 = np.interp(t_edges, t, v_c1)
    return c1 * np.diff(v1) + c2 * np.diff(vc)


MIN_EACH_SIGN = 3


def wrong_sign_cycles(errors, charges, min_error, min_each=MIN_EACH_SIGN):
    """Cycles whose pump charge opposes the phase error.

    A positive error (div lags) must give a positive charge, which raises
    vctrl and the oscillator frequency. Cycles with |error| below min_error
    are not judged because the pump's static offset sets their sign. Unless
    each sign of error is judged in at least min_each cycles the count proves
    nothing (a dead source reads 0 wrong when every error has one sign), so
    that raises. Returns (wrong, judged).
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size == 0 or errors.size != charges.size:
        raise MeasureError(f"{errors.size} errors against {charges.size} charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("non-finite error or charge")
    judged = np.abs(errors) >= min_error
    late = int(np.count_nonzero(judged & (errors > 0)))
    early = int(np.count_nonzero(judged & (errors < 0)))
    if late < min_each or early < min_each:
        raise MeasureError(f"{late} positive and {early} negative errors judged, "
                           f"{min_each} of each needed")
    wrong = judged & (np.sign(errors) != np.sign(charges))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def charge_ratio(errors, charges, min_error):
    """Least-squares slope of charge against error over the judged cycles, in A.

    In lock the pump's charge is Icp times the error plus a small offset, so the
    slope with an intercept is the pump current the loop sees.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size != charges.size:
        raise MeasureError(f"{errors.size} errors against {charges.size} charges")
    judged = np.abs(errors) >= min_error
    if np.count_nonzero(errors[judged] > 0) < 1 or np.count_nonzero(errors[judged] < 0) < 1:
        raise MeasureError("charge ratio needs judged errors of both signs")
    if not (np.all(np.isfinite(errors[judged])) and np.all(np.isfinite(charges[judged]))):
        raise MeasureError("non-finite error or charge")
    slope, _ = np.polyfit(errors[judged], charges[judged], 1)
    return float(slope)


def charge_zero(errors, charges, min_error):
    """Error at which the fitted charge per cycle is zero, the loop's own static error.

    The line is fitted over the judged cycles as in charge_ratio.
    """
    slope = charge_ratio(errors, charges, min_error)
    if slope <= 0:
        raise MeasureError(f"charge falls with a late div edge ({slope * 1e6:.1f} uA)")
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    judged = np.abs(errors) >= min_error
    _, intercept = np.polyfit(errors[judged], charges[judged], 1)
    return float(-intercept / slope)


def metered_charges(t, current, bounds):
    """Charge that a meter's current carries between successive bounds (trapezoidal)."""
    t, current = _check_wave(t, current, "meter current")
    bounds = np.asarray(bounds, dtype=float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("cycle bounds must rise")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise MeasureError("cycle bounds outside the waveform")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(bounds, t, cumulative))


def outside_window(vctrl, low=0.3, high=0.9):
    """Indices of the samples of vctrl outside the control window."""
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl.size == 0 or not np.all(np.isfinite(vctrl)):
        raise MeasureError("no finite vctrl samples")
    return np.nonzero((vctrl < low) | (vctrl > high))[0]


def average_power(t, currents, volts, t_start, t_stop):
    """Average power from the supplies between two times.

    currents holds each supply's current drawn (positive out of the supply).
    """
    if t_stop <= t_start:
        raise MeasureError("empty power window")
    total = 0.0
    for current, volt in zip(currents, volts, strict=True):
        tt, ii = _check_wave(t, current, "supply current")
        if t_start < tt[0] or t_stop > tt[-1]:
            raise MeasureError("power window outside the waveform")
        mask = (tt >= t_start) & (tt <= t_stop)
        grid = np.concatenate(([t_start], tt[mask], [t_stop]))
        vals = np.interp(grid, tt, ii)
        total += volt * np.trapezoid(vals, grid) / (t_stop - t_start)
    return float(total)


def agreement_pct(errors_model, errors_other, step):
    """Largest difference of two phase-step responses as a share of the step."""
    a = np.asarray(errors_model, dtype=float)
    b = np.asarray(errors_other, dtype=float)
    if a.size == 0 or a.size != b.size:
        raise MeasureError(f"responses of {a.size} and {b.size} cycles")
    if step == 0:
        raise MeasureError("zero step")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError("non-finite response")
    return float(100.0 * np.max(np.abs(a - b)) / abs(step))
