import json
import math
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

MODES = ("hardened", "fallback")
BANDS = 16

# COMPARATORS, PFD AND COUNTER
COMPARATOR_MARGIN_V = 0.2
COMPARATOR_HYSTERESIS_V = 0.02
LATE_WIDTH_PS = 1000
LATE_STRETCH = 3
OUTPUT_DELAY_PS = 100         # PFD, comparator and counter outputs after a reference edge
RESET_DELAY_PS = 500          # later PFD input edge to pfd_reset_b falling, 484 to 504 ps at tt
RESET_WIDTH_PS = 420          # pfd_reset_b low, 418 ps at tt
RELEASE_LEAD_PS = 75          # state flops released one buffer delay before pfd_reset_b rises
FB_WIDTH_PS = 2000
WD_HALF_CYCLES = 64           # bit 5 of the prescaler count toggles every 64 oscillator cycles
COUNT_MODULUS = 2048          # 11-bit ripple count
SYNC_STAGES = 3               # ckw flops from cal_gate to the count's gated clock
PRESET_TIME_CONSTANTS = 5     # preset_time_s is five time constants
SIMPSON_INTERVALS = 8


class PlantError(ValueError):
    """Plant parameters that are missing, unknown or out of range."""


def default_bands(offset_hz=0.0):
    step = (6.85e9 - 5.75e9) / (BANDS - 1)
    return [6.85e9 - offset_hz - code * step for code in range(BANDS)]


@dataclass
class PlantParameters:
    vdd: float = 1.2
    reference_hz: float = 200e6
    band_hz: dict = field(default_factory=lambda: {"hardened": default_bands(), "fallback": default_bands(10e6)})
    kvco_hz_per_v: dict = field(default_factory=lambda: {"hardened": -350e6, "fallback": -330e6})
    tuning_low_v: float = 0.15
    tuning_high_v: float = 1.05
    icp_a: float = 400e-6
    r_ohm: float = 7.1e3
    c1_f: float = 40e-12
    c2_f: float = 1.4e-12
    preset_v: dict = field(default_factory=lambda: {"hardened": 0.6, "fallback": 0.6})
    preset_time_s: float = 0.3e-6
    bias_settle_s: float = 1e-6
    count_keep: float = 1.0         # share of ckw edges that cal_count counts, as its own run reads it

    def __post_init__(self):
        self.validate()

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise PlantError(f"{path}: {error}") from error
        if not isinstance(data, dict):
            raise PlantError(f"{path}: not a JSON object")
        names = {item.name for item in fields(cls)}
        missing = sorted(names - data.keys())
        unknown = sorted(data.keys() - names)
        if missing or unknown:
            raise PlantError(f"{path}: missing keys {missing}, unknown keys {unknown}")
        return cls(**data)

    def to_json(self, path):
        Path(path).write_text(json.dumps({item.name: getattr(self, item.name) for item in fields(self)}, indent=1))

    def validate(self):
        def number(name, value, low=None, high=None):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PlantError(f"{name} is not a finite number: {value!r}")
            if low is not None and value <= low or high is not None and value >= high:
                raise PlantError(f"{name} = {value} outside ({low}, {high})")
            return float(value)

        def per_mode(name, value):
            if not isinstance(value, dict) or set(value) != set(MODES):
                raise PlantError(f"{name} must have exactly the keys {MODES}")
            return value

        number("vdd", self.vdd, 0)
        number("reference_hz", self.reference_hz, 0)
        for mode, bands in per_mode("band_hz", self.band_hz).items():
            if not isinstance(bands, list) or len(bands) != BANDS:
                raise PlantError(f"band_hz[{mode}] must list {BANDS} frequencies")
            for code, value in enumerate(bands):
                number(f"band_hz[{mode}][{code}]", value, 0)
            if any(low >= high for high, low in zip(bands, bands[1:])):
                raise PlantError(f"band_hz[{mode}] must fall with the code")
        for mode, value in per_mode("kvco_hz_per_v", self.kvco_hz_per_v).items():
            number(f"kvco_hz_per_v[{mode}]", value)
            if value == 0:
                raise PlantError(f"kvco_hz_per_v[{mode}] is zero")
        number("tuning_low_v", self.tuning_low_v, 0, self.vdd)
        number("tuning_high_v", self.tuning_high_v, self.tuning_low_v, self.vdd)
        for name in ("icp_a", "r_ohm", "c1_f", "c2_f", "preset_time_s", "bias_settle_s"):
            number(name, getattr(self, name), 0)
        for mode, value in per_mode("preset_v", self.preset_v).items():
            number(f"preset_v[{mode}]", value, 0, self.vdd)
        number("count_keep", self.count_keep, 0, 2)

    def frequency(self, mode, band, vtune):
        clipped = min(max(vtune, self.tuning_low_v), self.tuning_high_v)
        return self.band_hz[mode][band] + self.kvco_hz_per_v[mode] * (clipped - self.vdd / 2)

    def shifted(self, offset_hz=0.0, scale=1.0):
        """The same plant with every band moved, as a temperature drift or a wrong bank would."""
        bands = {mode: [value * scale + offset_hz for value in self.band_hz[mode]] for mode in MODES}
        return replace(self, band_hz=bands)

    def reach_hz(self, mode, band):
        """Lowest and highest frequency of a band over the tuning range."""
        ends = (self.frequency(mode, band, self.tuning_low_v), self.frequency(mode, band, self.tuning_high_v))
        return min(ends), max(ends)


class Plant:
    """Oscillator, divider, counter, PFD, pump, filter and comparators around pll_ctrl.

    Time runs in whole picoseconds from event to event. Between events the pump current is constant, so the
    filter is advanced exactly and the oscillator phase by Simpson's rule over the clipped tuning curve.
    """

    CONTROLS = ("band", "hard", "filt", "s_sel", "cp_en", "preset", "cal_gate", "div_rst", "vco_en")

    def __init__(self, params):
        self.params = params
        self.period_ps = round(1e12 / params.reference_hz)
        self.time_ps = 0

        # controller outputs, as after reset
        self.band = 0
        self.hard = 1
        self.filt = 0
        self.s_sel = 1
        self.cp_en = 0
        self.preset = 0
        self.cal_gate = 0
        self.div_rst = 1
        self.vco_en = 0

        # reference
        self.reference_on = True
        self.ref_rise_ps = self.period_ps
        self.ref_fall_ps = None
        self.ref_edges = 0
        self.dropped_edges = 0

        # filter and oscillator
        self.vtune = 0.0
        self.vc1 = 0.0
        self.phase = 0.0
        self.running = False
        self.start_ps = None

        # divider and watchdog bit
        self.fb_next = None
        self.fb_fall_ps = None
        self.fb_edges = 0

        # PFD and late
        self.up_since = None
        self.dn_since = None
        self.widest_ps = 0
        self.reset_pin = []           # (time, level) of pfd_reset_b still to come
        self.held_until_ps = None     # both state flops set or held in reset until then
        self.late_left = 0
        self.late_forced = False

        # calibration count, in ckw edges (every second oscillator cycle, at even phases)
        self.count = 0
        self.count_before = 0         # shown until the first synchroniser flop takes a rising cal_gate
        self.gate_seen = None         # ckw edge that takes the rise
        self.gate_dropped = None      # ckw edge that takes the fall
        self.window_count = None      # the last window's whole count, known once the gate falls
        self.count_marks = []         # phases at which cnt changes between reference edges
        self.count_keep = params.count_keep
        self.window_keep = params.count_keep      # count_keep as the window's gate was taken
        self.wd_origin = 0.0          # phase at which the watchdog divider left its clear
        self.status_ps = None

        # pins of pll_ctrl
        self.pins = {"clk_ref": 0, "fb": 0, "wd": 0, "late": 0, "cnt": 0, "vtune_low": 1, "vtune_high": 0,
                     "pfd_reset_b": 1}

    # STATE

    @property
    def mode(self):
        return "hardened" if self.hard else "fallback"

    @property
    def modulus(self):
        return 32 if self.s_sel else 31

    def frequency_hz(self, vtune=None):
        return self.params.frequency(self.mode, self.band, self.vtune if vtune is None else vtune)

    def current_a(self):
        if not self.cp_en:
            return 0.0
        return self.params.icp_a * ((self.dn_since is not None) - (self.up_since is not None))

    def set_reference(self, on):
        if on and not self.reference_on:
            self.ref_rise_ps = self.time_ps + self.period_ps
        self.reference_on = on

    def drop_reference_edge(self, edges=1):
        """Leave out the next rising reference edges and keep the later ones on their grid."""
        if isinstance(edges, bool) or not isinstance(edges, int) or edges < 1:
            raise ValueError(f"edges to drop must be a whole number of at least 1: {edges!r}")
        if not self.reference_on:
            raise ValueError("no reference edge to drop while the reference is stopped")
        self.dropped_edges += edges

    def inject_late(self):
        self.late_forced = True

    def jitter(self, delay_ps):
        """Move the oscillator's phase so that the next fb edge comes delay_ps later (earlier if negative)."""
        self.phase -= delay_ps * 1e-12 * self.frequency_hz()

    # FILTER AND PHASE

    def _trajectory(self):
        """vtune(s) over the next interval and the state at its end, for the present controls."""
        p = self.params
        v0, c0 = self.vtune, self.vc1
        if self.preset:
            target = p.preset_v[self.mode]
            tau = p.preset_time_s / PRESET_TIME_CONSTANTS

            def state(s):
                decay = math.exp(-s / tau)
                return target + (v0 - target) * decay, target + (c0 - target) * decay
            return state

        current = self.current_a()
        total = p.c1_f + p.c2_f
        tau = p.r_ohm * p.c1_f * p.c2_f / total
        mean0 = (p.c1_f * c0 + p.c2_f * v0) / total
        split0 = v0 - c0
        split_end = current * tau / p.c2_f

        def state(s):
            split = split_end + (split0 - split_end) * math.exp(-s / tau)
            mean = mean0 + current * s / total
            vtune = mean + p.c1_f / total * split
            return vtune, vtune - split
        return state

    def _phase_gain(self, state, seconds):
        if not self.running or seconds <= 0:
            return 0.0
        step = seconds / SIMPSON_INTERVALS
        total = 0.0
        for index in range(SIMPSON_INTERVALS + 1):
            weight = 1 if index in (0, SIMPSON_INTERVALS) else (4 if index % 2 else 2)
            total += weight * self.frequency_hz(state(index * step)[0])
        return total * step / 3

    def _time_to(self, state, gain, horizon_s):
        """Seconds until the phase has grown by gain, or None beyond the horizon."""
        if self._phase_gain(state, horizon_s) < gain:
            return None
        low, high = 0.0, horizon_s
        s = min(max(gain / self.frequency_hz(), 0.0), horizon_s)
        for _ in range(40):
            error = self._phase_gain(state, s) - gain
            if abs(error) < 1e-7:
                break
            if error > 0:
                high = s
            else:
                low = s
            guess = s - error / self.frequency_hz(state(s)[0])
            s = guess if low < guess < high else (low + high) / 2
        return s

    # EVENTS

    def next_event_ps(self):
        now = self.time_ps
        fixed = [now + self.period_ps]
        if self.reference_on:
            fixed.append(self.ref_rise_ps)
        for pending in (self.ref_fall_ps, self.fb_fall_ps, self.status_ps, self.start_ps, self.held_until_ps):
            if pending is not None:
                fixed.append(pending)
        fixed += [time for time, _ in self.reset_pin]
        nearest = max(min(fixed), now + 1)
        if not self.running:
            return nearest

        state = self._trajectory()
        horizon_s = (nearest - now) * 1e-12
        gains = [mark - self.phase for mark in self.count_marks[:1]]
        if self.div_rst:
            divided = self.phase - self.wd_origin
            gains.append(WD_HALF_CYCLES * (math.floor(divided / WD_HALF_CYCLES) + 1) - divided)
        if self.fb_next is not None:
            gains.append(self.fb_next - self.phase)
        for gain in gains:
            seconds = self._time_to(state, max(gain, 0.0), horizon_s)
            if seconds is not None:
                nearest = min(nearest, max(now + math.ceil(seconds * 1e12 - 1e-6), now + 1))
        return nearest

    def advance_to(self, time_ps):
        """Integrate up to time_ps, handle every event due then, and return the pins that changed."""
        if time_ps < self.time_ps:
            raise ValueError(f"time runs backwards: {time_ps} < {self.time_ps} ps")
        seconds = (time_ps - self.time_ps) * 1e-12
        state = self._trajectory()
        self.phase += self._phase_gain(state, seconds)
        self.vtune, self.vc1 = state(seconds)
        self.vtune = min(max(self.vtune, 0.0), self.params.vdd)
        self.time_ps = time_ps
        before = dict(self.pins)

        if self.start_ps is not None and time_ps >= self.start_ps:
            self.start_ps = None
            self.running = True
        if self.ref_fall_ps is not None and time_ps >= self.ref_fall_ps:
            self.ref_fall_ps = None
            self.pins["clk_ref"] = 0
        while self.reset_pin and time_ps >= self.reset_pin[0][0]:
            self.pins["pfd_reset_b"] = self.reset_pin.pop(0)[1]
        if self.held_until_ps is not None and time_ps >= self.held_until_ps:
            self.held_until_ps = None
        if self.reference_on and time_ps >= self.ref_rise_ps:
            if self.dropped_edges:
                self.dropped_edges -= 1
                self.ref_rise_ps += self.period_ps
            else:
                self._reference_edge()
        if self.fb_fall_ps is not None and time_ps >= self.fb_fall_ps:
            self.fb_fall_ps = None
            self.pins["fb"] = 0
        if self.fb_next is not None and self.phase >= self.fb_next - 1e-6:
            self._feedback_edge()
        if not self.div_rst:
            self.pins["wd"] = 0
        elif self.running:
            self.pins["wd"] = math.floor((self.phase - self.wd_origin) / WD_HALF_CYCLES + 1e-9) % 2
        self.count = self._count_value()
        while self.count_marks and self.phase >= self.count_marks[0] - 1e-6:
            self.count_marks.pop(0)
            self.pins["cnt"] = self.count % COUNT_MODULUS
        if self.status_ps is not None and time_ps >= self.status_ps:
            self.status_ps = None
            self._outputs()
        return {name: value for name, value in self.pins.items() if before[name] != value}

    def _reference_edge(self):
        now = self.time_ps
        self.ref_edges += 1
        self.pins["clk_ref"] = 1
        self.ref_rise_ps = now + self.period_ps
        self.ref_fall_ps = now + self.period_ps // 2
        self.status_ps = now + OUTPUT_DELAY_PS

        # widest PFD pulse of the cycle just ended
        for since in (self.up_since, self.dn_since):
            if since is not None:
                self.widest_ps = max(self.widest_ps, now - since)
        self.late_left = max(self.late_left - 1, 0)
        if self.widest_ps > LATE_WIDTH_PS or self.late_forced:
            self.late_left = LATE_STRETCH
        self.widest_ps = 0
        self.late_forced = False

        if self.held_until_ps is not None:
            return
        if self.dn_since is not None:
            self.widest_ps = max(self.widest_ps, now - self.dn_since)
            self.dn_since = None
            self._reset(now)
        elif self.up_since is None and not self.div_rst:
            self.up_since = now

    def _feedback_edge(self):
        now = self.time_ps
        self.fb_edges += 1
        self.fb_next += self.modulus
        self.pins["fb"] = 1
        self.fb_fall_ps = now + FB_WIDTH_PS
        if self.held_until_ps is not None:
            return
        if self.up_since is not None:
            self.widest_ps = max(self.widest_ps, now - self.up_since)
            self.up_since = None
            self._reset(now)
        elif self.dn_since is None:
            self.dn_since = now

    def _reset(self, now):
        # Both pump switches conduct until the reset, so the pump's net charge ends at the second edge. The
        # state flops are set or held in reset until one buffer delay before pfd_reset_b rises, and ignore
        # both inputs until then. An edge after that is seen by the PFD while the watchdog's count is still
        # held clear.
        self.reset_pin += [(now + RESET_DELAY_PS, 0), (now + RESET_DELAY_PS + RESET_WIDTH_PS, 1)]
        self.held_until_ps = now + RESET_DELAY_PS + RESET_WIDTH_PS - RELEASE_LEAD_PS

    def _outputs(self):
        p = self.params
        low, high = self.pins["vtune_low"], self.pins["vtune_high"]
        bottom = COMPARATOR_MARGIN_V
        top = p.vdd - COMPARATOR_MARGIN_V
        if low and self.vtune > bottom + COMPARATOR_HYSTERESIS_V or not low and self.vtune < bottom:
            low ^= 1
        if high and self.vtune < top - COMPARATOR_HYSTERESIS_V or not high and self.vtune > top:
            high ^= 1
        self.pins["vtune_low"], self.pins["vtune_high"] = low, high
        self.pins["late"] = int(self.late_left > 0)
        self.pins["cnt"] = self.count % COUNT_MODULUS

    # CALIBRATION COUNT
    # cal_gate passes three flops on ckw. The count is cleared while the first has taken a rising gate and the
    # second has not, and it counts while the third is high, so both ends of a window come three ckw edges late
    # and the count holds from the third flop's fall until the next window is taken.

    def _ckw_edge(self):
        return math.floor(self.phase / 2 + 1e-6)

    def _count_value(self):
        edge = self._ckw_edge()
        if self.gate_seen is None or edge < self.gate_seen:
            return self.count_before
        start = self.gate_seen + SYNC_STAGES - 1
        stop = edge if self.gate_dropped is None else min(edge, self.gate_dropped + SYNC_STAGES - 1)
        return math.floor(max(stop - start, 0) * self.window_keep + 1e-9)

    # CONTROLLER OUTPUTS

    def set_controls(self, **controls):
        unknown = set(controls) - set(self.CONTROLS)
        if unknown:
            raise ValueError(f"no such controls: {sorted(unknown)}")
        old = {name: getattr(self, name) for name in self.CONTROLS}
        for name, value in controls.items():
            setattr(self, name, int(value))

        if self.vco_en and not old["vco_en"]:
            self.start_ps = self.time_ps + round(self.params.bias_settle_s * 1e12)
        if not self.vco_en:
            self.start_ps = None
            self.running = False
        if self.div_rst:
            # A state left by fb is answered by the next reference edge as usual, but the reference's own
            # flop is held clear, so the loop closes phase-aligned.
            self.fb_next = None
            self.up_since = None
        elif old["div_rst"]:
            self.fb_next = self.phase + self.modulus

        # ckw stands high while the loop is closed, with the count and the watchdog divider cleared
        if not self.div_rst:
            if old["div_rst"]:
                self.count = self.count_before = 0
                self.gate_seen = self.gate_dropped = self.window_count = None
                self.count_marks = [self.phase]
            return
        if not old["div_rst"]:
            self.wd_origin = 2 * math.floor(self.phase / 2)
        if self.cal_gate and not old["cal_gate"]:
            self.count_before = self.count
            self.gate_seen = self._ckw_edge() + 1
            self.gate_dropped = self.window_count = None
            self.window_keep = self.count_keep
            self.count_marks = [2 * self.gate_seen]
        elif not self.cal_gate and old["cal_gate"] and self.gate_seen is not None:
            self.gate_dropped = self._ckw_edge() + 1
            self.window_count = math.floor(max(self.gate_dropped - self.gate_seen, 0) * self.window_keep + 1e-9)
            self.count_marks.append(2 * (self.gate_dropped + SYNC_STAGES - 1))
