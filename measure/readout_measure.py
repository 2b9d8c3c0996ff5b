"""Figures that the benches compute from ngspice waveforms."""

import math
import os
import sys

import numpy as np

DRIVE_HZ = 30e3
PERIOD_S = 1.0 / DRIVE_HZ
REF_PHASES_DEG = (22.5, 67.5)


class MeasureError(Exception):
    pass


# waveform files

def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    if len(header) < 2 or len(rows) < 2:
        raise MeasureError(f"{path}: no waveform data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    """A waveform by net name: NAME, v(NAME) or v(INSTANCE.NAME) when only one matches."""
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    inner = [key for key in waves if key.endswith(f".{name})")]
    if len(inner) == 1:
        return waves[inner[0]]
    raise MeasureError(f"waveform {name} is missing or ambiguous (have {', '.join(waves)})")


# edges and samples

def crossings(time, value, level, edge="both"):
    """Times where value crosses level, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    elif edge != "both":
        raise ValueError(edge)
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sample time outside the waveform")
    return np.interp(at, time, value)


# ripple

def check_chopper_edges(edge_times, start, stop, tolerance_deg=5.0):
    """Fail unless the chopper edges in [start, stop] are spaced as the references allow.

    Each reference toggles every half period, and a change of reference between
    periods moves one edge by 45 deg, so every gap is 135, 180 or 225 deg.
    """
    edges = np.asarray(edge_times, dtype=float)
    window = edges[(edges >= start) & (edges <= stop)]
    if len(window) < 2:
        raise MeasureError(f"only {len(window)} chopper edges between {start:g} s and {stop:g} s")
    longest = 225.0 + tolerance_deg
    if (window[0] - start) / PERIOD_S * 360.0 > longest or (stop - window[-1]) / PERIOD_S * 360.0 > longest:
        raise MeasureError("chopper edges missing at the ends of the ripple window")
    gaps = np.diff(window) / PERIOD_S * 360.0
    allowed = np.array([135.0, 180.0, 225.0])
    off = np.min(np.abs(gaps[:, None] - allowed[None, :]), axis=1)
    if np.any(off > tolerance_deg):
        worst = gaps[int(np.argmax(off))]
        raise MeasureError(f"irregular chopper edges: a gap of {worst:.1f} deg in the ripple window")


def ripple_pp(time, vdiff, edge_times, start, stop, swing):
    """Largest second difference of vdiff sampled at the chopper edges in [start, stop].

    A triangle of p-p amplitude A sampled at its corners gives exactly A, and a
    linear drift cancels. An output held at a rail also has no second difference,
    so the figure fails when vdiff leaves plus or minus swing in the window.
    """
    edges = np.asarray(edge_times, dtype=float)
    check_chopper_edges(edges, start, stop)
    pick = (time >= start) & (time <= stop)
    if np.any(np.abs(vdiff[pick]) > swing):
        raise MeasureError(f"integrator output beyond {swing} V between {start:g} s and {stop:g} s")
    x = sample(time, vdiff, edges)
    inner = [n for n in range(1, len(edges) - 1) if start <= edges[n] <= stop]
    if len(inner) < 2:
        raise MeasureError(f"only {len(inner)} chopper edges between {start:g} s and {stop:g} s")
    second = [x[n] - 0.5 * (x[n - 1] + x[n + 1]) for n in inner]
    return float(np.max(np.abs(second)))


def segment_slopes(time, vdiff, edge_times, start, stop, guard):
    """Slope of vdiff inside each interval between chopper edges that lies in [start, stop].

    guard is left out at both ends of each interval, where the edge itself moves charge.
    Returns the interval ends, the slopes and the interval middles.
    """
    edges = np.asarray(edge_times, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 6:
        raise MeasureError(f"only {len(edges)} chopper edges between {start:g} s and {stop:g} s")
    slopes = []
    for first, last in zip(edges[:-1], edges[1:]):
        if last - first <= 4 * guard:
            raise MeasureError(f"chopper edges {(last - first) * 1e6:.2f} us apart, too close for the slope fit")
        slopes.append(slope(time, vdiff, first + guard, last - guard))
    return edges, np.array(slopes), 0.5 * (edges[:-1] + edges[1:])


def ripple_floor(time, vdiff, chopper, level, edge_times, start, stop, swing, guard=1e-6):
    """Part of the ripple that does not follow the chopper, as ripple_pp would read it alone.

    Between chopper edges the integrator ramps at a slope a + b c, with c = +1 or -1 the
    chopper state, since every input current that CH1 chops changes sign with it. A slow
    change of either (the ripple loop settling) is a linear term in time. What the fitted
    slopes leave over, integrated across each interval, is an irregular walk of the
    integrator at the edges that no circuit state explains: the solver's floor. Its largest
    second difference at the edges is in the same units as ripple_pp.
    """
    pick = (time >= start) & (time <= stop)
    if np.any(np.abs(vdiff[pick]) > swing):
        raise MeasureError(f"integrator output beyond {swing} V between {start:g} s and {stop:g} s")
    edges, slopes, middles = segment_slopes(time, vdiff, edge_times, start, stop, guard)
    state = np.where(sample(time, chopper, middles) > level, 1.0, -1.0)
    if np.all(state == state[0]):
        raise MeasureError("the chopper stays in one state between its edges")
    if np.any(state[1:] == state[:-1]):
        raise MeasureError("two intervals in a row with the same chopper state")
    basis = np.column_stack([np.ones_like(slopes), state, middles - middles.mean()])
    fit, *_ = np.linalg.lstsq(basis, slopes, rcond=None)
    remainder = slopes - basis @ fit
    walk = np.concatenate([[0.0], np.cumsum(remainder * np.diff(edges))])
    second = walk[1:-1] - 0.5 * (walk[:-2] + walk[2:])
    return float(np.max(np.abs(second)))


def linear_extremes(time, value, vdiff, start, stop, swing, active=None):
    """Least and greatest value in [start, stop] while |vdiff| stays within swing.

    During the SAR the integrator rails on the large early residuals and is then
    shorted for the next bit, and the virtual grounds leave their level while its
    feedback is lost. The level matters while the OTA integrates in its linear range,
    so only those samples are taken (active, where given, marks the integrating ones).
    """
    pick = (time >= start) & (time <= stop)
    if not np.any(pick):
        raise MeasureError(f"no samples between {start:g} s and {stop:g} s")
    linear = pick & (np.abs(vdiff) <= swing)
    if active is not None:
        linear &= active
    if np.count_nonzero(linear) < 0.2 * np.count_nonzero(pick):
        raise MeasureError(f"the integrator is linear in under a fifth of {start:g} s to {stop:g} s")
    return float(np.min(value[linear])), float(np.max(value[linear]))


# phase and count

def filter_phase_deg(temp_c, spacing_um=24.0, drive_hz=DRIVE_HZ, diffusivity_27c=0.86):
    """Phase lag of the electro-thermal filter, s sqrt(pi f / D), with D scaling as T^-1.8."""
    kelvin = temp_c + 273.15
    diffusivity = diffusivity_27c * (kelvin / 300.15) ** -1.8 * 1e-4
    return math.degrees(spacing_um * 1e-6 * math.sqrt(math.pi * drive_hz / diffusivity))


def ones_fraction(phase_deg):
    """Share of periods that use ref1 when the loop balances at this filter phase."""
    low, high = REF_PHASES_DEG
    if not low < phase_deg < high:
        raise MeasureError(f"filter phase {phase_deg:.2f} deg is outside {low} to {high} deg")
    up = math.sin(math.radians(phase_deg - low))
    down = math.sin(math.radians(high - phase_deg))
    return up / (up + down)


def phase_from_fraction(mu):
    """Inverse of ones_fraction."""
    if not 0.0 < mu < 1.0:
        raise MeasureError(f"ones fraction {mu} has no phase")
    low, high = REF_PHASES_DEG
    span = math.radians(high - low)
    # mu sin(span - x) = (1 - mu) sin(x), with x = phi - low
    x = math.atan2(mu * math.sin(span), (1.0 - mu) + mu * math.cos(span))
    return low + math.degrees(x)


def period_bits(time, bitstream, first_edge, first, last, threshold):
    """Bitstream level in the middle of each drive period first..last."""
    at = first_edge + (np.arange(first, last + 1) + 0.5) * PERIOD_S
    return (sample(time, bitstream, at) > threshold).astype(int)


def count_error(bits, phase_deg):
    return float(np.sum(bits) - len(bits) * ones_fraction(phase_deg))


def period_steps(time, vdiff, periods, first_edge, first, at=2.0 / 16):
    """The integrator's step over each of periods drive periods from first on.

    vdiff is sampled a fraction at of a period after each drive edge, where no chopper or
    strobe edge falls, so a period's step holds the reference and chopper phase of its own
    bit only.
    """
    at_times = first_edge + (np.arange(first, first + periods + 1) + at) * PERIOD_S
    return np.diff(sample(time, vdiff, at_times))


def step_scatter(time, vdiff, bits, first_edge, first):
    """Largest spread of the integrator's step over one drive period among periods of the same bit.

    bits[n] is the bit of period first + n. In steady state every period of one bit
    integrates the same charge, and what spreads it is the solver.
    """
    bits = np.asarray(bits, dtype=int)
    steps = period_steps(time, vdiff, len(bits), first_edge, first)
    spreads = [np.ptp(steps[bits == bit]) for bit in (0, 1) if np.count_nonzero(bits == bit) >= 2]
    if not spreads:
        raise MeasureError("fewer than two periods of either bit")
    return float(max(spreads))


def balance_ones(time, vdiff, bits, first_edge, first):
    """Ones that balance the integrator's charge over the counted periods.

    A window's count differs from the loop's balance by the integrator's change across the
    window, which is worth up to a count or so. With the mean step of each bit, n1 s1 + n0 s0
    is that change exactly, so n1 - change / (s1 - s0) = -n s0 / (s1 - s0) is the count with
    the end states taken out, and it follows the loop's balance rather than one decision.
    """
    bits = np.asarray(bits, dtype=int)
    steps = period_steps(time, vdiff, len(bits), first_edge, first)
    if np.count_nonzero(bits == 1) < 1 or np.count_nonzero(bits == 0) < 1:
        raise MeasureError("the balance needs periods of both bits")
    ones, zeros = steps[bits == 1].mean(), steps[bits == 0].mean()
    if not ones < 0 < zeros and not zeros < 0 < ones:
        raise MeasureError(f"the steps of both bits have one sign ({ones * 1e3:.2f} and {zeros * 1e3:.2f} mV)")
    return float(-len(bits) * zeros / (ones - zeros))


# offset after trim

def slope(time, value, start, stop):
    pick = (time >= start) & (time <= stop)
    if np.count_nonzero(pick) < 3:
        raise MeasureError(f"fewer than three points between {start:g} s and {stop:g} s")
    return float(np.polyfit(time[pick], value[pick], 1)[0])


def residual_offset_mv(time, vdiff, first_window, second_window, step_mv, swing):
    """Input-referred offset from integrator slopes before and after a known input step.

    The slope is gm (Vos + step) / C_int, so the ratio of the two slopes gives Vos
    with gm and C_int cancelled.
    """
    for start, stop in (first_window, second_window):
        pick = (time >= start) & (time <= stop)
        if np.any(np.abs(vdiff[pick]) > swing):
            raise MeasureError(f"integrator beyond {swing} V between {start:g} s and {stop:g} s")
    before = slope(time, vdiff, *first_window)
    after = slope(time, vdiff, *second_window)
    if after == before:
        raise MeasureError("input step did not move the integrator slope")
    return step_mv * before / (after - before)
