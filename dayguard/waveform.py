import numpy as np


class WaveformError(ValueError):
    """A waveform that is too short, garbled or missing edges to be measured."""


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 3:
        raise WaveformError(f"only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("samples that are not finite")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated between samples."""
    t, v = _checked(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def edge_slews(t, v, vdd, edge):
    """20 to 80% transition time of every whole rising or falling edge of v."""
    low = crossings(t, v, 0.2 * vdd, edge)
    high = crossings(t, v, 0.8 * vdd, edge)
    first, last = (low, high) if edge == "rise" else (high, low)
    slews = []
    for index, start in enumerate(first):
        end = last[last > start]
        again = first[index + 1] if index + 1 < first.size else np.inf
        # An edge that turns back before the far level is a runt, not a transition.
        if end.size and end[0] < again:
            slews.append(end[0] - start)
    return np.array(slews)


def rise_time(t, v, vdd, start=0.0):
    """Mean 20 to 80% rise time of the rising edges after start."""
    t, v = _checked(t, v)
    after = t >= start
    slews = edge_slews(t[after], v[after], vdd, "rise")
    if not slews.size:
        raise WaveformError(f"no rising edge after {start * 1e9:.1f} ns")
    return float(np.mean(slews))


def require_span(t, start, stop, what):
    """Fail unless the waveform covers start to stop."""
    t = np.asarray(t, dtype=float)
    if t.size == 0 or t[0] > start or t[-1] < stop:
        span = "nothing" if t.size == 0 else f"{t[0]:.4g} to {t[-1]:.4g} s"
        raise WaveformError(f"{what} covers {span}, not {start:.4g} to {stop:.4g} s")


# PHASE ERROR AT THE DETECTOR

def phase_errors(ref_edges, fb_edges, period):
    """Feedback edge minus reference edge for each reference edge, positive when feedback lags.

    Each reference edge is paired with the feedback edge nearest to it. A reference edge with no feedback edge
    within half a period, or two reference edges sharing one feedback edge, is a slipped cycle and fails.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise WaveformError("no reference or no feedback edges")
    position = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1) if fb.size > 1 else np.zeros(ref.size, int)
    if fb.size > 1:
        earlier, later = fb[position - 1], fb[position]
        nearest = np.where(np.abs(earlier - ref) <= np.abs(later - ref), position - 1, position)
    else:
        nearest = position
    error = fb[nearest] - ref
    far = np.nonzero(np.abs(error) >= period / 2)[0]
    if far.size:
        raise WaveformError(f"reference edge {far[0]} at {ref[far[0]]:.4g} s has no feedback edge within half a period")
    if np.any(np.diff(nearest) == 0):
        raise WaveformError("two reference edges share one feedback edge")
    return error


def twin_residual(errors, twin, step_index, step, after=40):
    """Share of a phase step left `after` cycles past it, read against a step-free twin run with the same edges.

    Signed: a residual of the step's own sign is positive, an overshoot is negative.
    """
    errors = np.asarray(errors, dtype=float)
    twin = np.asarray(twin, dtype=float)
    if step == 0:
        raise ValueError("the step must not be zero")
    if errors.shape != twin.shape:
        raise WaveformError(f"the step run has {errors.size} cycles and its twin {twin.size}")
    if step_index < 1:
        raise WaveformError("no cycle before the step")
    if step_index + after >= errors.size:
        raise WaveformError(f"only {errors.size - step_index - 1} cycles after the step, {after} wanted")
    return float((errors[step_index + after] - twin[step_index + after]) / step)


def tail_drift(twin, last=8):
    """Drift per cycle of the last cycles of a run, from a straight-line fit."""
    twin = np.asarray(twin, dtype=float)
    if twin.size < last or last < 3:
        raise WaveformError(f"{twin.size} cycles, at least {max(last, 3)} wanted")
    return float(np.polyfit(np.arange(last), twin[-last:], 1)[0])


def settled_error(twin, last=8, max_drift=0.2e-12):
    """Mean error of the last cycles of a run, and its drift per cycle from a straight-line fit.

    A run whose error still moves by more than max_drift a cycle has not settled and fails.
    """
    twin = np.asarray(twin, dtype=float)
    drift = tail_drift(twin, last)
    tail = twin[-last:]
    if abs(drift) > max_drift:
        raise WaveformError(f"not settled: the error still moves {drift * 1e12:.3g} ps a cycle over the last {last} "
                            f"cycles, more than {max_drift * 1e12:.3g}")
    return float(np.mean(tail)), drift


def settling_cycles(errors, twin, step_index, step, band=0.02):
    """Cycles after the step until the step run stays within `band` of the step around its twin."""
    difference = (np.asarray(errors, dtype=float) - np.asarray(twin, dtype=float))[step_index:] / abs(step)
    outside = np.nonzero(np.abs(difference) > band)[0]
    if outside.size and outside[-1] >= difference.size - 2:
        raise WaveformError(f"not settled within {difference.size - 1} cycles: {abs(difference[-1]) * 100:.3g}% of "
                            f"the step left")
    return int(outside[-1] + 1) if outside.size else 0


# COUNTS, DUTY CYCLE AND POWER

def cycle_counts(osc_edges, fb_edges):
    """Oscillator edges in each feedback period (from one feedback edge up to the next)."""
    osc = np.asarray(osc_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if fb.size < 2:
        raise WaveformError(f"{fb.size} feedback edges, at least 2 wanted")
    if osc.size == 0 or osc[0] > fb[0] or osc[-1] < fb[-1]:
        raise WaveformError("oscillator edges do not cover the feedback periods")
    return np.diff(np.searchsorted(osc, fb))


def count_errors(counts, modulus):
    """Feedback periods whose count is not the modulus."""
    return int(np.count_nonzero(np.asarray(counts) != modulus))


def duty_cycles(t, v, level):
    """High time over period for each whole cycle, from rising edge to rising edge."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    if rise.size < 2:
        raise WaveformError(f"{rise.size} rising edges, at least 2 wanted")
    periods = np.diff(rise)
    uneven = np.nonzero(np.abs(periods / np.median(periods) - 1) > 0.2)[0]
    if uneven.size:
        raise WaveformError(f"the cycle starting at {rise[uneven[0]]:.4g} s is more than 20% off the median period")
    duty = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise WaveformError(f"{inside.size} falling edges in the cycle starting at {start:.4g} s")
        duty.append((inside[0] - start) / (stop - start))
    return np.array(duty)


def worst_from_half(values):
    """The value farthest from one half, with its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values")
    return float(values[np.argmax(np.abs(values - 0.5))])


def mean_power(t, current, voltage, start, stop):
    """Mean of voltage times current drawn, over start to stop, for a non-uniform time grid."""
    t, current = _checked(t, current)
    require_span(t, start, stop, "supply current")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise WaveformError("fewer than 3 samples in the power window")
    return float(np.trapezoid(current[inside], t[inside]) * voltage / (t[inside][-1] - t[inside][0]))


def frequency(t, v, level, start):
    """Mean frequency from rising crossings after start."""
    rise = crossings(t, v, level, "rise")
    rise = rise[rise >= start]
    if rise.size < 3:
        raise WaveformError(f"{rise.size} rising edges after {start:.4g} s, at least 3 wanted")
    return float((rise.size - 1) / (rise[-1] - rise[0]))
