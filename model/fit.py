# Fits of the loop's block parameters to block runs at one corner

import math

import numpy as np


class FitError(ValueError):
    """Block data that cannot give a parameter: missing, garbled or out of range."""


def _finite(name, *arrays):
    out = []
    for array in arrays:
        values = np.asarray(array, dtype=float)
        if values.size == 0:
            raise FitError(f"{name}: no data")
        if not np.all(np.isfinite(values)):
            raise FitError(f"{name}: non-finite data")
        out.append(values)
    return out


# Oscillator

def trap_corrected(f_sim, step):
    """Trapezoidal steps of h lower a frequency f to atan(pi f h)/(pi h): f = tan(pi f_sim h)/(pi h)."""
    if step <= 0:
        return f_sim
    x = math.pi * f_sim * step
    if not 0 < x < math.pi / 2:
        raise FitError(f"step {step:.3g} s is too long for {f_sim:.4g} Hz")
    return math.tan(x) / (math.pi * step)


def fit_tuning(vctrl, freqs, v0=0.6):
    """f(vctrl) = f0 + k1 (vctrl - v0) + k2 (vctrl - v0)^2 + ..., the polynomial through every point.

    Three points give (f0, k1, k2), five a quartic whose slope near the window's edges comes
    from the points beside them. Returns the coefficients in rising powers of (vctrl - v0).
    """
    vctrl, freqs = _finite("tuning curve", vctrl, freqs)
    if vctrl.size != freqs.size or not 3 <= vctrl.size <= 5:
        raise FitError(f"tuning curve: {freqs.size} frequencies at {vctrl.size} control points, need 3 to 5")
    if np.unique(vctrl).size != vctrl.size:
        raise FitError("tuning curve: control points repeat")
    coeffs = np.polyfit(vctrl - v0, freqs, vctrl.size - 1)[::-1]
    slopes = np.polyval(np.polyder(coeffs[::-1]), vctrl - v0)
    if np.any(slopes <= 0):
        raise FitError(f"tuning curve falls with vctrl ({np.min(slopes) / 1e6:.1f} MHz/V)")
    return tuple(float(c) for c in coeffs)


class Tuning:
    """f(band, vctrl) from the fitted bands, linear in band between them.

    Each band's curve is a polynomial in (vctrl - v0) over span, the fitted points' range, and
    goes on with its edge slope beyond it, so that a curve of five points does not run away
    outside the window.
    """

    def __init__(self, bands, *coefficients, v0=0.6, span=(0.3, 0.9)):
        order = np.argsort(bands)
        self.bands = np.asarray(bands, dtype=float)[order]
        if len(coefficients) < 2:
            raise FitError("tuning table needs two or more coefficients a band")
        self.coeffs = np.array([np.asarray(c, dtype=float)[order] for c in coefficients])
        self.v0 = v0
        self.span = span
        if self.bands.size < 2 or np.unique(self.bands).size != self.bands.size:
            raise FitError("tuning table needs two or more distinct bands")

    @property
    def f0(self):
        return self.coeffs[0]

    @property
    def k1(self):
        return self.coeffs[1]

    @property
    def k2(self):
        return self.coeffs[2] if len(self.coeffs) > 2 else np.zeros_like(self.coeffs[0])

    def coefficients(self, band):
        if not self.bands[0] <= band <= self.bands[-1]:
            raise FitError(f"band {band} is outside the fitted bands {self.bands[0]:.0f} to {self.bands[-1]:.0f}")
        return tuple(float(np.interp(band, self.bands, c)) for c in self.coeffs)

    def quadratic(self, band, points=7):
        """(f0, k1, k2) of the least-squares quadratic through the band's curve over span."""
        volts = np.linspace(*self.span, points)
        k2, k1, f0 = np.polyfit(volts - self.v0, self.frequency(band, volts), 2)
        return float(f0), float(k1), float(k2)

    def _polynomial(self, band):
        return np.asarray(self.coefficients(band))[::-1]

    def frequency(self, band, vctrl):
        poly = self._polynomial(band)
        volts = np.asarray(vctrl, dtype=float)
        inside = np.clip(volts, *self.span)
        slope = np.polyval(np.polyder(poly), inside - self.v0)
        return _scalar(np.polyval(poly, inside - self.v0) + slope * (volts - inside))

    def kvco(self, band, vctrl):
        """df/dvctrl, the edge slope beyond span."""
        poly = self._polynomial(band)
        inside = np.clip(np.asarray(vctrl, dtype=float), *self.span)
        return _scalar(np.polyval(np.polyder(poly), inside - self.v0))


def _scalar(values):
    return float(values) if np.ndim(values) == 0 else values


# Pump

def fit_pump(errors, charges, about=0.0):
    """Charge per cycle q = icp * (t_div - t_refd) + q0, least squares. Returns (icp, q0).

    Errors must lie on both sides of about, the error the run was centred on, so that a
    one-sided pump cannot pass as linear. A pump whose offset lies beyond the run's widest
    error is then fitted and its static error reported, instead of no figure.
    """
    errors, charges = _finite("pump", errors, charges)
    if errors.size != charges.size:
        raise FitError(f"pump: {errors.size} errors for {charges.size} charges")
    if errors.size < 3 or np.count_nonzero(errors > about) < 1 or np.count_nonzero(errors < about) < 1:
        raise FitError("pump: needs three or more cycles with errors on both sides of the run's centre")
    icp, q0 = np.polyfit(errors, charges, 1)
    if icp <= 0:
        raise FitError(f"pump: charge falls with a late div edge ({icp * 1e6:.1f} uA)")
    residual = charges - (icp * errors + q0)
    return float(icp), float(q0), float(np.max(np.abs(residual)))


def cycle_charges(t, current, bounds):
    """Charge of current between successive bounds (trapezoidal)."""
    t, current = _finite("pump waveform", t, current)
    bounds = np.asarray(bounds, dtype=float)
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise FitError("pump waveform does not cover the cycles")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(bounds, t, cumulative))


# Filter

def fit_filter(freqs, admittance):
    """R1, C1 and C2 of Y(s) = s C2 + s C1 / (1 + s R1 C1) from an AC run of vctrl.

    With s = j w, 1 / (Y - j w C2) = R1 + 1 / (j w C1) for the right C2. For each trial C2,
    R1 and C1 are the medians of that series form, and C2 is the trial whose model misses
    the measured admittance least (a grid, then a finer grid around the best).
    """
    freqs, = _finite("filter", freqs)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.size != freqs.size or freqs.size < 6 or not np.all(np.isfinite(admittance)):
        raise FitError("filter: needs six or more finite admittance points")
    w = 2 * np.pi * freqs
    c_high = np.min(admittance.imag / w)
    if c_high <= 0:
        raise FitError("filter: admittance is not capacitive")

    def trial(c2):
        z = 1 / (admittance - 1j * w * c2)
        r1 = float(np.median(z.real))
        c1 = float(np.median(-1 / (w * z.imag)))
        model = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)
        return float(np.max(np.abs(model - admittance) / np.abs(admittance))), r1, c1

    low, high = 0.0, c_high
    for _ in range(4):
        grid = np.linspace(low, high, 41)[:-1] if high == c_high else np.linspace(low, high, 41)
        errors = [trial(c2)[0] for c2 in grid]
        best = int(np.argmin(errors))
        step = grid[1] - grid[0]
        low, high = max(0.0, grid[best] - step), min(c_high * (1 - 1e-9), grid[best] + step)
    c2 = float(grid[best])
    error, r1, c1 = trial(c2)
    if not (r1 > 0 and c1 > 0) or error > 0.05:
        raise FitError(f"filter: fit misses the admittance by {error * 100:.1f}%")
    return r1, c1, c2


# DTC

def fit_dtc(codes, delays):
    """Delay = t0 + lsb * code, least squares. Returns (t0, lsb)."""
    codes, delays = _finite("dtc", codes, delays)
    if codes.size != delays.size or np.unique(codes).size < 2:
        raise FitError("dtc: needs delays at two or more codes")
    lsb, t0 = np.polyfit(codes, delays, 1)
    if lsb <= 0:
        raise FitError(f"dtc: delay falls with code ({lsb * 1e12:.3f} ps)")
    return float(t0), float(lsb)


# Divider

def sampling_window(div_edges, counts, base, p_times, p_levels, weight):
    """Range of the time after a div edge at which one modulus bit is taken.

    Period k runs from div edge k to k+1 and counts base + weight * b_k + others. The bit's
    level at div_k + ts must be b_k for every k, where the bit is a known step waveform
    (p_times, p_levels: level p_levels[i] from p_times[i] on). Returns (earliest, latest)
    ts in the period that every cycle allows.
    """
    div_edges, counts = _finite("divider", div_edges, counts)
    if div_edges.size != counts.size + 1 or counts.size < 4:
        raise FitError("divider: needs four or more whole periods")
    p_times = np.asarray(p_times, dtype=float)
    p_levels = np.asarray(p_levels, dtype=int)
    bits = ((np.round(counts).astype(int) - base) // weight) & 1

    # A period can allow the bit at two separate times (it changes twice inside a long
    # period), so every interval still possible is carried until later periods decide.
    candidates = None
    for start, stop, bit in zip(div_edges[:-1], div_edges[1:], bits):
        if p_times[0] > start:
            continue
        level = p_levels[np.searchsorted(p_times, start, side="right") - 1]
        inside = [(t - start, lv) for t, lv in zip(p_times, p_levels) if start < t < stop]
        segments, t_prev, lv_prev = [], 0.0, level
        for offset, lv in inside:
            segments.append((t_prev, offset, lv_prev))
            t_prev, lv_prev = offset, lv
        segments.append((t_prev, stop - start, lv_prev))
        allowed = [(a, b) for a, b, lv in segments if lv == bit]
        if not allowed:
            raise FitError(f"divider: period from {start * 1e9:.2f} ns counts {counts[0]:.0f} with no matching bit")
        if candidates is None:
            candidates = allowed
        else:
            candidates = [(max(a, c), min(b, d)) for a, b in candidates for c, d in allowed
                          if min(b, d) > max(a, c)]
        if not candidates:
            raise FitError("divider: bit sampling moment is not consistent across periods")
    if candidates is None:
        raise FitError("divider: no period bounds the sampling moment")
    if len(candidates) != 1:
        spans = ", ".join(f"{a * 1e9:.2f} to {b * 1e9:.2f} ns" for a, b in candidates)
        raise FitError(f"divider: the bit's steps leave more than one sampling moment ({spans})")
    return candidates[0]
