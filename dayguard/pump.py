import numpy as np

from dayguard.waveform import WaveformError, _checked, crossings, edge_slews, require_span  # noqa: F401


# CHARGE A CYCLE

def cycle_charges(t, current, boundaries):
    """Integral of current between each pair of consecutive boundaries, on a non-uniform time grid."""
    t, current = _checked(t, current)
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2:
        raise WaveformError(f"{boundaries.size} cycle boundaries, at least 2 wanted")
    if np.any(np.diff(boundaries) <= 0):
        raise WaveformError("cycle boundaries do not increase")
    require_span(t, boundaries[0], boundaries[-1], "current")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    return np.diff(np.interp(boundaries, t, cumulative))


def zero_charge_phase(phases, charges):
    """Phase at which a straight line through (phase, charge) crosses zero, and the line's slope.

    The slope is the pump current seen by the filter (charge over phase), so it must be non-zero and the phases must
    differ, or the crossing is meaningless.
    """
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.shape != charges.shape or phases.size < 2:
        raise WaveformError("at least two phase and charge pairs of equal number wanted")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise WaveformError("phases or charges that are not finite")
    if np.ptp(phases) <= 0:
        raise WaveformError("all phases are equal")
    slope, intercept = np.polyfit(phases, charges, 1)
    if slope == 0:
        raise WaveformError("the charge does not depend on the phase")
    return float(-intercept / slope), float(slope)


# TONES AND SPUR

def tone(t, v, frequency, start, stop):
    """Complex amplitude (peak) of one frequency in v over start to stop, after the straight-line drift is removed.

    The window should hold a whole number of periods. The integral runs over the simulator's own time points, so a
    non-uniform grid is allowed.
    """
    t, v = _checked(t, v)
    require_span(t, start, stop, "waveform")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 8:
        raise WaveformError("fewer than 8 samples in the window")
    ts, vs = t[inside], v[inside]
    drift = np.polyfit(ts, vs, 1)
    vs = vs - np.polyval(drift, ts)
    phasor = np.exp(-2j * np.pi * frequency * ts)
    return complex(2 * np.trapezoid(vs * phasor, ts) / (ts[-1] - ts[0]))


def fm_sideband_dbc(kvco, amplitude, modulation):
    """Narrowband FM sideband relative to the carrier: 20 log10(|K_vco| A / (2 f_m))."""
    if amplitude <= 0 or modulation <= 0 or kvco == 0:
        raise WaveformError("gain, amplitude and modulation frequency must be non-zero")
    return float(20 * np.log10(abs(kvco) * amplitude / (2 * modulation)))


# SETTLING

def settling_time(t, signals, targets, tolerance, start):
    """Time from start after which every signal stays within tolerance of its target to the end of the waveform."""
    latest = start
    for v, target in zip(signals, targets):
        t_checked, v = _checked(t, v)
        require_span(t_checked, start, start, "waveform")
        outside = np.nonzero((np.abs(v - target) > tolerance) & (t_checked >= start))[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if last == t_checked.size - 1:
            raise WaveformError(f"still {v[-1] - target:+.4g} from the target at the end of the waveform")
        latest = max(latest, t_checked[last + 1])
    return latest - start


# PULSES AND THRESHOLDS

def high_intervals(t, v, level):
    """(rise, fall) times of each pulse of v above level that both starts and ends inside the waveform."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    pulses = []
    for edge in rise:
        later = fall[fall > edge]
        if later.size:
            pulses.append((float(edge), float(later[0])))
    return pulses


def switching_input(t, v_in, v_out, level, edge):
    """Input voltage at each crossing of the output through level in the given direction."""
    t, v_in = _checked(t, v_in)
    times = crossings(t, v_out, level, edge)
    if times.size == 0:
        raise WaveformError(f"the output never crosses {level:.4g} ({edge})")
    return np.interp(times, t, v_in)


def late_errors(pulses, events, long, stretch, period, end):
    """Wrong outcomes of single phase-error events: a long event wants exactly one pulse of the stretch length
    within one period, a short one wants none, and no pulse may come before the first event.

    pulses are (rise, fall) times, events are (time, phase error) in time order, and each event owns the pulses
    that start between half a period before it and half a period before the next event (or end).
    """
    if not events:
        raise WaveformError("no events")
    errors = 0
    for number, (at, error) in enumerate(events):
        start = at - period / 2
        stop = events[number + 1][0] - period / 2 if number + 1 < len(events) else end
        inside = [pulse for pulse in pulses if start <= pulse[0] < stop]
        if abs(error) > long:
            if len(inside) != 1 or abs(inside[0][1] - inside[0][0] - stretch) > period:
                errors += 1
        elif inside:
            errors += 1
    if any(pulse[0] < events[0][0] - period / 2 for pulse in pulses):
        errors += 1
    return errors


# MATCHING LOOP

def return_margin(frequencies, ratio):
    """Phase margin in degrees and crossover in Hz of a return ratio that is above one and positive at its lowest
    frequency, read at its first fall through unity."""
    frequencies = np.asarray(frequencies, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size != ratio.size or frequencies.size < 3:
        raise WaveformError(f"{frequencies.size} frequencies against {ratio.size} values of the return ratio")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(ratio))) or np.any(np.diff(frequencies) <= 0):
        raise WaveformError("the return ratio has a garbled frequency grid or value")
    if ratio[0].real <= 0:
        raise WaveformError("the return ratio starts negative, so the loop feeds back positively")
    magnitude = np.abs(ratio)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise WaveformError("the return ratio does not fall through unity inside the frequency grid")
    index = below[0]
    phase = np.unwrap(np.angle(ratio))
    weight = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing = phase[index - 1] + weight * (phase[index] - phase[index - 1])
    crossover = np.exp(np.log(frequencies[index - 1]) + weight * np.log(frequencies[index] / frequencies[index - 1]))
    return 180 + float(np.degrees(crossing)), float(crossover)


# RESET PULSES AT A FLOP

def low_intervals(t, v, level):
    """(fall, rise) times of each pulse of v below level that both starts and ends inside the waveform."""
    return high_intervals(t, -np.asarray(v, dtype=float), -level)


def release_margins(releases, clock_edges):
    """Removal (release after the last clock edge before it) and recovery (next clock edge after the release) of each
    release of an asynchronous reset. A margin with no clock edge on its side is left out."""
    releases = np.asarray(releases, dtype=float)
    clock = np.sort(np.asarray(clock_edges, dtype=float))
    if releases.size == 0 or clock.size == 0:
        raise WaveformError("no releases or no clock edges")
    removal, recovery = [], []
    for release in releases:
        before = clock[clock <= release]
        after = clock[clock > release]
        if before.size:
            removal.append(release - before[-1])
        if after.size:
            recovery.append(after[0] - release)
    return np.array(removal), np.array(recovery)


def clear_failures(t, outputs, pulses, clock_edges, level):
    """Reset pulses after which an output stands above level at the release or rises above it before the next
    clock edge (or the end of the waveform)."""
    clock = np.asarray(clock_edges, dtype=float)
    checked = [_checked(t, v) for v in outputs]
    if not checked:
        raise WaveformError("no outputs")
    t = checked[0][0]
    failures = 0
    for _, release in pulses:
        require_span(t, release, release, "outputs")
        after = clock[clock > release]
        stop = after[0] if after.size else t[-1]
        inside = (t >= release) & (t <= stop)
        if any(np.interp(release, t, v) > level or np.any(v[inside] > level) for _, v in checked):
            failures += 1
    return failures
