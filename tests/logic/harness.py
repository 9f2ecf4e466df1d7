import json
import math
import os

from cocotb.triggers import ReadOnly, Timer

from dayguard.plant import OUTPUT_DELAY_PS, Plant, PlantParameters

OUTPUTS = (("band", 4), ("hard", 1), ("filt", 1), ("s_sel", 1), ("cp_en", 1), ("preset", 1), ("cal_gate", 1),
           ("div_rst", 1), ("vco_en", 1), ("locked", 1), ("ref_lost", 1))
CONTROLS = set(Plant.CONTROLS)
INTERNAL = ("trip", "trip_ack", "restarts")   # inside pll_ctrl: watchdog trip, its clear, restart count

# REGISTERS
CTRL, BAND, STATUS = 0, 1, 2
LOCKED, LOST, CAL_DONE, CAL_FAIL, REF_LOST = (1 << bit for bit in range(5))

US = 1_000_000
NS = 1_000
LOCK_LIMIT = 8 * US
RELOCK_LIMIT = 2 * US


def ctrl(enable=1, hard=1, n32=1, recal=0, manual=0):
    return enable | hard << 1 | n32 << 2 | recal << 3 | manual << 4


def controller_parameters(params):
    """pll_ctrl timing parameters that match a plant."""
    return {"BIAS_NS": math.ceil(params.bias_settle_s * 1e9 - 1e-6),
            "PRESET_NS": math.ceil(params.preset_time_s * 1e9 - 1e-6)}


def parameters_from_environment():
    path = os.environ.get("LOGIC_PARAMS")
    return PlantParameters.from_json(path) if path else PlantParameters()


def expected_codes(params, mode, target_hz, tolerance_hz=7.25e6):
    """Codes whose frequency at the preset lies within the count resolution of the nearest one."""
    preset = params.preset_v[mode]
    errors = [abs(params.frequency(mode, code, preset) - target_hz) for code in range(16)]
    best = min(errors)
    return [code for code, error in enumerate(errors) if error <= best + tolerance_hz]


class Bench:
    """Runs pll_ctrl around the plant, event by event, and keeps what the checks need."""

    def __init__(self, dut, case, params=None):
        self.dut = dut
        self.case = case
        self.params = params or parameters_from_environment()
        self.checks = []
        self.figures = {}
        self.plant = None

    # RUN

    async def reset(self, params=None, held_ps=0):
        """Reset the controller and a fresh plant. With held_ps the plant runs that long with rst_n low, and its
        clock keeps counting from there."""
        if params is not None:
            self.params = params
        await Timer(1, unit="ps")
        self.plant = Plant(self.params)
        self.outputs = {}
        self.internal = {}
        self.history = []
        self.ref_edges = []
        self.fb_edges = []
        self.wd_edges = []
        self.pfd_resets = []
        self.vtune_at_ref = []
        self.actions = []
        self.read_value = None
        self.window_counts = []
        self.clean_run = 0
        self.longest_clean = 0
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        for name, value in self.plant.pins.items():
            getattr(dut, name).value = value
        await Timer(20 * NS, unit="ps")
        await ReadOnly()
        self._sample()
        if held_ps:
            await Timer(1, unit="ps")
            await self.run(held_ps)
        await Timer(1, unit="ps")
        dut.rst_n.value = 1
        if not held_ps:
            self.plant.time_ps = 0
        await ReadOnly()

    @property
    def now(self):
        return self.plant.time_ps

    async def run(self, duration_ps, until=None):
        """Run for duration_ps, or until until() holds after an event; return whether it did."""
        end = self.now + duration_ps
        while self.now < end:
            due = min([self.plant.next_event_ps(), end] + [time for time, *_ in self.actions])
            await Timer(due - self.now, unit="ps")
            changes = self.plant.advance_to(due)
            for name, value in changes.items():
                getattr(self.dut, name).value = value
            ready = [action for action in self.actions if action[0] <= due]
            self.actions = [action for action in self.actions if action[0] > due]
            for _, before, _ in ready:
                if before:
                    before()
            await ReadOnly()
            self._sample()
            if changes.get("clk_ref") == 1:
                self.ref_edges.append(due)
                self.vtune_at_ref.append((due, self.plant.vtune))
                closed = not self.outputs["div_rst"]
                self.clean_run = 0 if self.plant.pins["late"] or not closed else self.clean_run + 1
                self.longest_clean = max(self.longest_clean, self.clean_run)
            if changes.get("fb") == 1:
                self.fb_edges.append(due)
            if changes.get("wd") == 1:
                self.wd_edges.append(due)
            if changes.get("pfd_reset_b") == 0:
                self.pfd_resets.append(due)
            for _, _, after in ready:
                if after:
                    after()
            if until is not None and until():
                return True
        return False

    def _sample(self):
        gate = self.outputs.get("cal_gate")
        word = int(self.dut.outputs.value)
        values = {}
        shift = sum(width for _, width in OUTPUTS)
        for name, width in OUTPUTS:
            shift -= width
            values[name] = word >> shift & ((1 << width) - 1)
        controls = {}
        for name, value in values.items():
            if self.outputs.get(name) != value:
                self.history.append((self.plant.time_ps, name, value))
                if name in CONTROLS:
                    controls[name] = value
        self.outputs = values
        for name in INTERNAL:
            handle = getattr(self.dut.dut, name).value
            value = int(handle) if handle.is_resolvable else None
            if self.internal.get(name, -1) != value:
                self.history.append((self.plant.time_ps, name, value))
                self.internal[name] = value
        if controls:
            self.plant.set_controls(**controls)
        if gate == 1 and values["cal_gate"] == 0:
            self.window_counts.append((values["band"], self.plant.window_count))

    async def wait_for(self, name, value, timeout_ps):
        return await self.run(timeout_ps, until=lambda: self.outputs[name] == value)

    # REGISTER BUS

    async def write(self, address, data):
        """One write, held for two reference cycles so that the 100 MHz clock takes it exactly once."""
        start = self.plant.ref_rise_ps + 2 * OUTPUT_DELAY_PS
        period = self.plant.period_ps

        def begin():
            self.dut.reg_addr.value = address
            self.dut.reg_wdata.value = data
            self.dut.reg_we.value = 1

        def end():
            self.dut.reg_we.value = 0

        self.actions += [(start, begin, None), (start + 2 * period, end, None)]
        await self.run(start + 2 * period + 1 - self.now)

    async def read(self, address):
        def begin():
            self.dut.reg_addr.value = address

        def after():
            self.read_value = int(self.dut.reg_rdata.value)

        self.read_value = None
        self.actions.append((self.now + 1, begin, after))
        await self.run(2)
        return self.read_value

    # HISTORY

    def changes(self, name, value=None, after=0):
        return [time for time, signal, level in self.history
                if signal == name and time >= after and (value is None or level == value)]

    def first(self, name, value, after=0):
        times = self.changes(name, value, after)
        return times[0] if times else None

    async def mean_frequency(self, window_ps):
        """Mean oscillator frequency over the next window, from the plant's phase."""
        phase = self.plant.phase
        await self.run(window_ps)
        return (self.plant.phase - phase) / (window_ps * 1e-12)

    def expected_code(self, mode, target_hz, params=None):
        return expected_codes(params or self.params, mode, target_hz)

    # RESULTS

    def check(self, name, passed, detail=""):
        self.checks.append({"check": name, "passed": bool(passed), "detail": detail})
        self.dut._log.info("%s %s: %s %s", self.case, name, "pass" if passed else "FAIL", detail)
        return passed

    def figure(self, name, value):
        self.figures[name] = value

    def finish(self):
        record = {"case": self.case, "checks": self.checks, "figures": self.figures}
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as stream:
                stream.write(json.dumps(record) + "\n")


# SEQUENCES

def target_hz(bench, n32):
    return (32 if n32 else 31) * bench.params.reference_hz


def window(bench, vtune):
    return 0.2 <= vtune <= bench.params.vdd - 0.2


async def start(bench, hard=1, n32=1, manual=0, code=None, params=None):
    """Reset, then set the mode and ratio at once, so acquisition starts over within a few cycles."""
    await bench.reset(params)
    if code is not None:
        await bench.write(BAND, code)
    if (hard, n32, manual) != (1, 1, 0):
        await bench.write(CTRL, ctrl(hard=hard, n32=n32, manual=manual))


async def lock(bench, hard=1, n32=1, params=None):
    """Acquire from reset; return the lock time in ps from reset, or None."""
    await start(bench, hard, n32, params=params)
    if await bench.wait_for("locked", 1, 2 * LOCK_LIMIT - bench.now):
        return bench.now
    return None


async def locked(bench, what):
    """Lock from reset; a case that can't lock is finished here with its miss."""
    if bench.check(what, await lock(bench) is not None):
        return True
    bench.finish()
    return False


async def status(bench):
    return await bench.read(STATUS)
