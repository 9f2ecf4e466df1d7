import math
from dataclasses import replace

import cocotb

from dayguard.plant import MODES, WD_HALF_CYCLES
from harness import (CAL_DONE, CAL_FAIL, CTRL, LOCK_LIMIT, LOST, NS, REF_LOST, RELOCK_LIMIT, STATUS, US, Bench,
                     ctrl, lock, locked, start, status, target_hz, window)

DRIFT_LIMIT_V = 0.06
TEMPERATURE_SHIFT_HZ = 45e6     # -40 to 125 C, from the varactor threshold drift of about 1 mV/K
PLACEMENT_MARGIN_HZ = 8e6       # beyond one count of the prescaler over 64 reference cycles (6.25 MHz)
SEARCH_WINDOWS = 10             # five decisions, two agreeing windows each
TOGGLE_EDGES = 8                # reference edges between changes of the search watchdog's toggle
ALIGNED_CODE = 6                # the code nearest 6.4 GHz, first measured in the third decision
LONG_RESET_PS = 3 * US          # about twenty times what the search watchdog needs to trip


def shifted_reach(params, mode, target, short_hz):
    """Band table moved so that the highest reach in this mode ends short_hz below the target."""
    top = params.reach_hz(mode, 0)[1]
    return params.shifted(offset_hz=target - short_hz - top)


def watchdog_checks(bench, start_time, last, vtune):
    """The watchdog after an outage, counting fb edges from the PFD's last reset."""
    cleared = max(reset for reset in bench.pfd_resets if reset < bench.now)
    fb_after = [edge for edge in bench.fb_edges if edge > cleared]
    drop = bench.first("locked", 0, start_time)
    gate = bench.first("cp_en", 0, start_time)
    flag = bench.first("ref_lost", 1, start_time)
    drift = bench.plant.vtune - vtune
    bench.check("the PFD's last reset follows the last reference edge", last <= cleared < last + 2 * NS,
                f"{cleared - last} ps")
    bench.check("locked falls by the third fb edge after the PFD's last reset", drop is not None
                and len(fb_after) >= 3 and drop <= fb_after[2],
                f"{(drop - last) / NS:.2f} ns after the last reference edge" if drop else "never")
    bench.check("ref_lost pin set by the third fb edge", flag is not None and len(fb_after) >= 3
                and flag <= fb_after[2])
    bench.check("pump gated by the second fb edge", gate is not None and len(fb_after) >= 2
                and gate <= fb_after[1], f"{(gate - last) / NS:.2f} ns" if gate else "never")
    bench.check("vtune drift within 60 mV", abs(drift) <= DRIFT_LIMIT_V, f"{drift * 1e3:.1f} mV")
    bench.figure("drift_mv", drift * 1e3)


def release_checks(bench, since, back):
    """After a trip the flag holds until the controller's own clear, whatever the returning reference does, and
    the pump and locked stay off until the loop closes again."""
    trip = bench.first("trip", 1, since)
    cleared = bench.first("trip", 0, trip) if trip is not None else None
    clear = bench.first("trip_ack", 1, since)
    held = cleared if cleared is not None else bench.now
    edges = [edge for edge in bench.ref_edges if back <= edge < held]
    resets = [reset for reset in bench.pfd_resets if back <= reset < held]
    bench.check("trip held through the returning reference edges", trip is not None and cleared is not None
                and len(edges) >= 2, f"{len(edges)} reference edges and {len(resets)} reset pulses before it cleared")
    bench.check("trip cleared by the controller's own clear", cleared is not None and cleared == clear,
                f"cleared {(cleared - back) / NS:.1f} ns after the return" if cleared else "never cleared")
    closure = bench.first("div_rst", 0, back) or bench.now
    pumped = [time for time in bench.changes("cp_en", 1, trip or since) if time < closure]
    bench.check("pump off from the trip until the loop closes again", trip is not None and not pumped
                and bench.outputs["cp_en"] == 1, f"closed {(closure - back) / US:.3f} us after the return")
    rose = [time for time in bench.changes("locked", 1, since) if time < closure]
    bench.check("locked low until the loop closes again", not rose)
    return resets


async def nearest_band_and_frequency(bench):
    code = bench.outputs["band"]
    expected = bench.expected_code("hardened", target_hz(bench, 1))
    bench.check("band nearest the target", code in expected, f"code {code}, expected {expected}")
    frequency = await bench.mean_frequency(300 * NS)
    bench.check("oscillator at N times the reference", abs(frequency - target_hz(bench, 1)) < 1e6,
                f"{frequency / 1e6:.3f} MHz")


async def outage(bench, duration_ps):
    """Stop the reference between two of its edges and bring it back after duration_ps."""
    await bench.run(bench.plant.ref_rise_ps - bench.now + 1000)
    last = bench.ref_edges[-1]
    bench.plant.set_reference(False)
    await bench.run(duration_ps)
    bench.plant.set_reference(True)
    return last


# LOCK FROM RESET

async def lock_case(dut, hard, n32):
    mode = MODES[0] if hard else MODES[1]
    bench = Bench(dut, f"lock_{mode}_n{32 if n32 else 31}")
    target = target_hz(bench, n32)
    time = await lock(bench, hard, n32)
    bench.check("locked within 8 us of reset", time is not None and time <= LOCK_LIMIT,
                "never" if time is None else f"{time / US:.3f} us")
    if time is not None:
        bench.figure("lock_time_us", time / US)
    windows = len(bench.changes("cal_gate", 1))
    bench.check("five decisions in ten windows", windows == SEARCH_WINDOWS, f"{windows}")
    code = bench.outputs["band"]
    expected = bench.expected_code(mode, target)
    bench.check("band nearest the target at the preset", code in expected, f"code {code}, expected {expected}")

    frequency = await bench.mean_frequency(500 * NS)
    bench.check("oscillator at N times the reference", abs(frequency - target) < 1e6,
                f"{frequency / 1e6:.3f} MHz")
    vtune = bench.plant.vtune
    bench.check("vtune inside the window", window(bench, vtune), f"{vtune:.3f} V")
    bench.check("locked held", time is not None and bench.outputs["locked"] == 1
                and not bench.changes("locked", 0, time))
    bench.check("mode pins", (bench.outputs["hard"], bench.outputs["filt"], bench.outputs["s_sel"]) ==
                (hard, hard, n32), f"hard {bench.outputs['hard']} filt {bench.outputs['filt']} "
                f"s_sel {bench.outputs['s_sel']}")
    word = await status(bench)
    bench.check("status locked and cal_done only", word == 0b00101, f"STATUS {word:05b}")
    bench.finish()


def check_quiet_cal_fail(bench, word):
    """A search that ends in cal_fail on its own: no lost, no ref_lost, no trip, never locked, the pump off."""
    bench.check("cal_fail, no lost and no ref_lost, pump off, no trip, never locked", word & CAL_FAIL
                and not word & (LOST | REF_LOST) and bench.outputs["cp_en"] == 0
                and not bench.changes("trip", 1) and not bench.changes("locked", 1), f"STATUS {word:05b}")


@cocotb.test()
async def lock_hardened_n32(dut):
    await lock_case(dut, 1, 1)


@cocotb.test()
async def lock_hardened_n31(dut):
    await lock_case(dut, 1, 0)


@cocotb.test()
async def lock_fallback_n32(dut):
    await lock_case(dut, 0, 1)


@cocotb.test()
async def lock_fallback_n31(dut):
    await lock_case(dut, 0, 0)


# SEARCHES THAT CAN'T SUCCEED

async def no_lock_case(bench, params, hard=1, n32=1, railed=False):
    await start(bench, hard, n32, params=params)
    await bench.run(9 * US)
    word = await status(bench)
    bench.check("cal_fail set", word & CAL_FAIL, f"STATUS {word:05b}")
    bench.check("cal_done never set", not word & CAL_DONE, f"STATUS {word:05b}")
    bench.check("locked never rose", not bench.changes("locked", 1))
    bench.check("pump off", bench.outputs["cp_en"] == 0)
    if railed:
        bench.check("vtune railed below the window", bench.plant.pins["vtune_low"] == 1,
                    f"{bench.plant.vtune:.3f} V")
    bench.figure("longest_clean_cycles", bench.longest_clean)
    bench.dut._log.info("%s: longest run without late %d reference cycles", bench.case, bench.longest_clean)
    bench.finish()


@cocotb.test()
async def search_impossible(dut):
    bench = Bench(dut, "search_impossible")
    await no_lock_case(bench, bench.params.shifted(offset_hz=-1e9))


@cocotb.test()
async def railed_10mhz_short(dut):
    bench = Bench(dut, "railed_10mhz_short")
    params = shifted_reach(bench.params, "hardened", target_hz(bench, 1), 10e6)
    await no_lock_case(bench, params, railed=True)


@cocotb.test()
async def railed_after_lock(dut):
    """The band moves away under a locked loop until the target lies 10 MHz beyond its reach.

    The loop then slips once in 640 reference cycles and sees no late event for about 125 cycles after each
    slip, with equal counts, and no lock timeout applies. Only the vtune comparators keep locked low.
    """
    bench = Bench(dut, "railed_after_lock")
    base = bench.params
    if not await locked(bench, "locked first"):
        return
    code = bench.outputs["band"]
    target = target_hz(bench, 1)
    top = base.frequency("hardened", code, base.tuning_low_v)
    offset = target - 10e6 - top
    for step in range(1, 11):
        bench.plant.params = base.shifted(offset_hz=offset * step / 10)
        await bench.run(100 * NS)
    moved = bench.now
    bench.longest_clean = 0
    await bench.run(10 * US)
    bench.check("vtune railed below the window", bench.plant.pins["vtune_low"] == 1, f"{bench.plant.vtune:.3f} V")
    bench.check("locked never rises while railed", bench.outputs["locked"] == 0
                and not bench.changes("locked", 1, moved + 1 * US))
    bench.check("late-free runs of 64 cycles or more while railed", bench.longest_clean >= 64,
                f"{bench.longest_clean} cycles")
    word = await status(bench)
    bench.check("lost set", word & LOST, f"STATUS {word:05b}")
    bench.figure("longest_clean_cycles", bench.longest_clean)
    bench.finish()


async def reach_case(dut, short_hz):
    bench = Bench(dut, f"reach_{short_hz / 1e6:.0f}mhz_short")
    params = shifted_reach(bench.params, "fallback", target_hz(bench, 1), short_hz)
    await no_lock_case(bench, params, hard=0)


@cocotb.test()
async def reach_10mhz_short(dut):
    await reach_case(dut, 10e6)


@cocotb.test()
async def reach_20mhz_short(dut):
    await reach_case(dut, 20e6)


@cocotb.test()
async def reach_40mhz_short(dut):
    await reach_case(dut, 40e6)


# REFERENCE LOST

@cocotb.test()
async def ref_lost_locked(dut):
    bench = Bench(dut, "ref_lost_locked")
    if not await locked(bench, "locked before the outage"):
        return
    await bench.run(500 * NS)
    vtune = bench.plant.vtune
    start_time = bench.now
    last = await outage(bench, 400 * NS)
    watchdog_checks(bench, start_time, last, vtune)

    back = bench.now
    relocked = await bench.wait_for("locked", 1, LOCK_LIMIT)
    resets = release_checks(bench, start_time, back)
    bench.check("the returning reference's first reset pulse came before the clear", resets,
                f"{len(resets)} reset pulses")
    windows = len(bench.changes("cal_gate", 1, back))
    bench.check("search again and lock", relocked and windows == SEARCH_WINDOWS,
                f"{windows} windows, {(bench.now - back) / US:.3f} us")
    search = (bench.first("cal_gate", 1, back) or bench.now) - back
    bench.check("bias kept", not bench.changes("vco_en", 0, 1) and search < 0.5 * US,
                f"first window {search / US:.3f} us after the reference returns")
    word = await status(bench)
    bench.check("ref_lost stays set", word & REF_LOST and bench.outputs["ref_lost"] == 1, f"STATUS {word:05b}")
    await bench.write(STATUS, REF_LOST)
    word = await status(bench)
    bench.check("ref_lost clears on a write of 1", not word & REF_LOST and bench.outputs["ref_lost"] == 0,
                f"STATUS {word:05b}")
    bench.finish()


@cocotb.test()
async def ref_lost_fb_lagging(dut):
    """The reference stops just after an edge that fb lags, so the first fb edge after it is still answered."""
    bench = Bench(dut, "ref_lost_fb_lagging")
    if not await locked(bench, "locked before the outage"):
        return
    await bench.run(500 * NS)
    vtune = bench.plant.vtune
    start_time = bench.now
    await bench.run(bench.plant.ref_rise_ps - bench.now - 1000)
    bench.plant.jitter(300)
    last = await outage(bench, 400 * NS)
    lag = min(edge for edge in bench.fb_edges if edge > last) - last
    bench.check("fb lags the last reference edge", 250 < lag < 350, f"{lag} ps")
    watchdog_checks(bench, start_time, last, vtune)
    relocked = await bench.wait_for("locked", 1, LOCK_LIMIT)
    bench.check("locks again", relocked)
    bench.finish()


@cocotb.test()
async def ref_missing_one_edge_locked(dut):
    """One reference edge is left out while fb lags, then while it leads, by 300 ps.

    The fb edge in the gap is answered by the next reference edge. The fb edge beside that reference edge may be
    counted before the reset pulse, which gates the pump until that pulse, and no third edge follows, so the
    watchdog never trips. The gap makes a long dn pulse, whose late clears locked and sets lost, and the loop
    qualifies lock again on its own band.
    """
    bench = Bench(dut, "ref_missing_one_edge_locked")
    if not await locked(bench, "locked before the missing edge"):
        return
    code = bench.outputs["band"]
    period = bench.plant.period_ps
    for offset_ps, name in ((300, "fb lagging"), (-300, "fb leading")):
        await bench.run(500 * NS)
        await bench.write(STATUS, LOST)
        await bench.run(bench.plant.ref_rise_ps - bench.now - 1000)
        bench.plant.jitter(offset_ps)
        await bench.run(bench.plant.ref_rise_ps - bench.now + 1000)
        gap = bench.plant.ref_rise_ps
        answer = gap + period
        bench.plant.drop_reference_edge()
        relocked = await bench.run(2 * RELOCK_LIMIT, until=lambda: bench.changes("locked", 0, gap)
                                   and bench.outputs["locked"] == 1)

        around = [edge - gap for edge in bench.ref_edges if gap - 2 * period < edge < answer + 2 * period]
        bench.check(f"{name}: one reference edge missing", around == [-period, period, 2 * period],
                    f"reference edges at {[round(edge / NS) for edge in around]} ns from the missing one")
        gates = bench.changes("cp_en", 0, gap - period)
        releases = bench.changes("cp_en", 1, gap - period)
        resets = [reset for reset in bench.pfd_resets if reset >= gap - period]
        next_reset = min((reset for reset in resets if reset > answer - period // 2), default=None)
        bench.check(f"{name}: pump gated at most once, until the reset pulse after the gap",
                    len(gates) <= 1 and all(next_reset is not None and answer - period // 2 < time < next_reset
                                            for time in gates)
                    and releases == ([next_reset] if gates else []),
                    f"gated {[round((time - answer) / NS, 3) for time in gates]} ns, released "
                    f"{[round((time - answer) / NS, 3) for time in releases]} ns from the reference edge after "
                    "the gap")
        bench.check(f"{name}: no trip", not bench.changes("trip", 1, gap - period)
                    and not bench.changes("ref_lost", 1))
        drop = bench.first("locked", 0, gap)
        bench.check(f"{name}: late clears locked", drop is not None and answer < drop < answer + 10 * period,
                    f"{(drop - answer) / NS:.1f} ns after the reference edge that follows the gap"
                    if drop else "locked held")
        relock = (bench.now - gap) if relocked else None
        bench.check(f"{name}: locked again within 2 us", relocked and relock <= RELOCK_LIMIT,
                    f"{relock / US:.3f} us after the gap" if relocked else "never")
        if relocked:
            bench.figure(f"relock_{'lag' if offset_ps > 0 else 'lead'}_us", relock / US)
        bench.check(f"{name}: no new search, band kept", not bench.changes("cal_gate", 1, gap)
                    and bench.outputs["band"] == code and not bench.changes("div_rst", 1, gap))
        word = await status(bench)
        bench.check(f"{name}: status locked, lost and cal_done, never ref_lost", word == 0b00111,
                    f"STATUS {word:05b}")
    frequency = await bench.mean_frequency(300 * NS)
    bench.check("oscillator on target", abs(frequency - target_hz(bench, 1)) < 1e6, f"{frequency / 1e6:.3f} MHz")
    bench.finish()


@cocotb.test()
async def ref_lost_pins_restart(dut):
    bench = Bench(dut, "ref_lost_pins_restart")
    if not await locked(bench, "locked before the outage"):
        return
    await outage(bench, 2 * US)
    bench.check("pins show the loss while the reference is away", (bench.outputs["locked"],
                bench.outputs["ref_lost"], bench.outputs["cp_en"]) == (0, 1, 0),
                f"locked {bench.outputs['locked']} ref_lost {bench.outputs['ref_lost']} cp_en "
                f"{bench.outputs['cp_en']}")
    back = bench.now
    relocked = await bench.wait_for("locked", 1, LOCK_LIMIT)
    bench.check("locks again with no register write", relocked, f"{(bench.now - back) / US:.3f} us")
    await bench.run(1 * US)
    bench.check("ref_lost pin held until cleared", bench.outputs["ref_lost"] == 1)
    await bench.write(STATUS, REF_LOST)
    bench.check("ref_lost pin clears on a write of 1", bench.outputs["ref_lost"] == 0)
    bench.finish()


async def drift_to_cal_fail(bench):
    """The oscillator drifts 3 counts a window from the first decision, so the search ends in cal_fail."""
    base = bench.params
    counted = len(bench.window_counts)
    await next_window(bench)
    opened = bench.now
    rate = 3 * 6.25e6 / (35 * 10 * NS)
    while bench.outputs["cal_gate"] == 1 or len(bench.window_counts) - counted < 4:
        bench.plant.params = base.shifted(offset_hz=rate * (bench.now - opened))
        await bench.run(10 * NS)
        if bench.now - opened > 3 * US:
            break
    await bench.run(1 * US)


@cocotb.test()
async def ref_lost_after_cal_fail(dut):
    """The reference stops for 400 ns after cal_fail, once with the loop closed on a band that can't reach the
    target (the feedback watchdog) and once after a search that ended in cal_fail on drift (the search watchdog).
    Each loss must raise the ref_lost pin at once and set the register bit when the clock returns, and cal_fail
    holds until recal."""
    bench = Bench(dut, "ref_lost_after_cal_fail")
    base = bench.params
    for name in ("closed loop", "search"):
        if name == "closed loop":
            await start(bench, params=base.shifted(offset_hz=-1e9))
            await bench.run(9 * US)
        else:
            await start(bench, params=base)
            await drift_to_cal_fail(bench)
        before = await status(bench)
        bench.check(f"{name}: cal_fail and no ref_lost before the outage", before & CAL_FAIL
                    and not before & REF_LOST, f"STATUS {before:05b}")
        since = bench.now
        last = await outage(bench, 400 * NS)
        back = bench.now
        flag = bench.first("ref_lost", 1, since)
        bench.check(f"{name}: ref_lost pin set while the reference is away", flag is not None and flag < back,
                    f"{(flag - last) / NS:.1f} ns after the last reference edge" if flag else "never")
        await bench.run(2 * US)
        word = await status(bench)
        bench.check(f"{name}: status cal_fail and ref_lost after the return", word == 0b11000,
                    f"STATUS {word:05b}")
        bench.check(f"{name}: trip cleared, no new search, pump off, never locked",
                    bench.internal["trip"] == 0 and not bench.changes("cal_gate", 1, since)
                    and bench.outputs["cp_en"] == 0 and not bench.changes("locked", 1))
    bench.plant.params = base
    await bench.write(CTRL, ctrl(recal=1))
    relocked = await bench.wait_for("locked", 1, LOCK_LIMIT)
    bench.check("search: recal starts acquisition again and locks", relocked)
    bench.finish()


async def search_outage_case(dut, name, when):
    bench = Bench(dut, name)
    await start(bench)
    await when(bench)
    start_time = bench.now
    await outage(bench, 300 * NS)
    flag = bench.first("ref_lost", 1, start_time)
    bench.check("watchdog trips during the outage", flag is not None and flag < bench.now)
    back = bench.now
    relocked = await bench.wait_for("locked", 1, LOCK_LIMIT)
    windows = len(bench.changes("cal_gate", 1, back))
    bench.check("search from the top and lock", relocked and windows == SEARCH_WINDOWS,
                f"{windows} windows, {(bench.now - back) / US:.3f} us")
    await nearest_band_and_frequency(bench)
    bench.finish()


@cocotb.test()
async def ref_returns_during_search(dut):
    """The reference stops 100 ns into the fourth search window and returns 100 ns later, inside that window."""
    bench = Bench(dut, "ref_returns_during_search")
    await start(bench)
    await bench.run(8 * US, until=lambda: len(bench.changes("cal_gate", 1)) >= 4)
    opened = bench.now
    await bench.run(100 * NS)
    start_time = bench.now
    await outage(bench, 100 * NS)
    back = bench.now
    bench.check("outage inside the fourth window", bench.changes("cal_gate", 0, opened) == [] or
                bench.first("cal_gate", 0, opened) >= back,
                f"reference back {(back - opened) / NS:.0f} ns into the window")

    trip = bench.first("trip", 1, start_time)
    bench.check("search-time watchdog trips during the outage", trip is not None and trip < back,
                f"{(trip - start_time) / NS:.1f} ns into the outage" if trip else "never")
    relocked = await bench.wait_for("locked", 1, LOCK_LIMIT)
    release_checks(bench, start_time, back)

    discard = bench.first("cal_gate", 0, opened)
    windows = bench.changes("cal_gate", 1, back)
    first_code = next((level for time, name, level in bench.history if name == "band" and time >= discard),
                      None) if discard else None
    bench.check("window discarded once reference edges return", discard is not None and discard > back
                and discard < opened + 32 * 2 * bench.plant.period_ps,
                f"gate closed {(discard - back) / NS:.1f} ns after the return" if discard else "never closed")
    bench.check("search restarts from the top", first_code == 8 and len(windows) == SEARCH_WINDOWS
                and bench.first("cal_gate", 1, back) - back < 0.5 * US,
                f"first code {first_code}, {len(windows)} windows")
    bench.check("locked within 8 us of reset", relocked and bench.now <= LOCK_LIMIT,
                f"{bench.now / US:.3f} us from reset, {(bench.now - back) / US:.3f} us after the return"
                if relocked else "never")
    if relocked:
        bench.figure("lock_time_us", bench.now / US)
    await nearest_band_and_frequency(bench)
    word = await status(bench)
    bench.check("status locked, cal_done and ref_lost", word == 0b10101, f"STATUS {word:05b}")
    bench.finish()


@cocotb.test()
async def ref_lost_third_window(dut):
    async def third_window(bench):
        await bench.run(8 * US, until=lambda: len(bench.changes("cal_gate", 1)) >= 3)
        await bench.run(100 * NS)
        bench.check("outage inside the third window", bench.outputs["cal_gate"] == 1)

    await search_outage_case(dut, "ref_lost_third_window", third_window)


@cocotb.test()
async def ref_lost_settle_gap(dut):
    async def settle_gap(bench):
        # after the first decision's two windows, in the settle gap before the second decision
        await bench.run(8 * US, until=lambda: len(bench.changes("cal_gate", 0, after=1)) >= 2)
        await bench.run(20 * NS)
        bench.check("outage between decisions", bench.outputs["cal_gate"] == 0 and bench.outputs["div_rst"] == 1
                    and bench.outputs["band"] != 8, f"band {bench.outputs['band']}")

    await search_outage_case(dut, "ref_lost_settle_gap", settle_gap)


# SEARCH WATCHDOG AGAINST A wd LOCKED TO THE REFERENCE

def aligned_plant(params, ppm):
    """Band table moved so that ALIGNED_CODE runs at 6.4 GHz times (1 + ppm) at the preset, where a wd period is
    exactly four reference periods."""
    target = 32 * params.reference_hz * (1 + ppm * 1e-6)
    return params.shifted(offset_hz=target - params.frequency("hardened", ALIGNED_CODE, params.preset_v["hardened"]))


def toggle_changes(bench):
    """Times of the reference edges on which the watchdog's toggle changes.

    The controller's reference count starts with the plant's first edge, so it changes on every eighth of them.
    """
    return [time for index, time in enumerate(bench.ref_edges, 1) if index % TOGGLE_EDGES == 0]


def place_wd_edges(bench, offset_ps):
    """Advance the oscillator's phase so that wd rises offset_ps after a change of the toggle.

    The advance is less than one wd period, so at most one wd edge comes early and none is added.
    """
    plant = bench.plant
    frequency = plant.frequency_hz()
    cycles = 2 * WD_HALF_CYCLES             # oscillator cycles in a wd period
    wd_period = cycles / frequency * 1e12
    ahead = -(plant.ref_edges + 1) % TOGGLE_EDGES
    toggle = plant.ref_rise_ps + ahead * plant.period_ps
    rise_phase = cycles * (math.floor((plant.phase - WD_HALF_CYCLES) / cycles) + 1) + WD_HALF_CYCLES
    rise = bench.now + (rise_phase - plant.phase) / frequency * 1e12
    plant.jitter(-((rise - toggle - offset_ps) % wd_period))


def nearest_to_toggle(bench, since, until):
    """Signed offset of the wd edge nearest a change of the toggle between two times, in ps."""
    changes = toggle_changes(bench)
    offsets = [edge - min(changes, key=lambda change: abs(edge - change)) for edge in bench.wd_edges
               if since <= edge < until]
    return min(offsets, key=abs) if offsets and changes else None


async def aligned_search(bench, ppm, offset_ps, outage_ps=0):
    """One search from reset with wd placed against the toggle as the aligned code's decision starts."""
    params = aligned_plant(bench.params, ppm)
    await start(bench, params=params)
    found = await bench.run(8 * US, until=lambda: bench.outputs["band"] == ALIGNED_CODE)
    place_wd_edges(bench, offset_ps)
    placed = bench.now
    await bench.run(8 * US, until=lambda: bench.outputs["cal_gate"] == 1)
    opened = bench.now
    last = None
    if outage_ps:
        await bench.run(100 * NS)
        last = await outage(bench, outage_ps)
    closed = await bench.run(8 * US, until=lambda: bench.outputs["band"] != ALIGNED_CODE)
    offset = nearest_to_toggle(bench, opened, bench.now)
    bench.check(f"{ppm:+d} ppm, wd {offset_ps} ps from the toggle: aligned code measured", found and closed)
    return placed, last, offset


@cocotb.test()
async def search_watchdog_aligned(dut):
    """wd runs at exactly four reference periods, or a few ppm off, and rises on or beside a change of the
    toggle, where a watchdog that samples the reference directly would alias. The search must never trip, and an
    outage in the same window must."""
    bench = Bench(dut, "search_watchdog_aligned")
    for ppm, offset_ps in ((0, 0), (0, 1), (0, -1), (0, 10 * NS), (4, 1), (-4, -1)):
        placed, _, offset = await aligned_search(bench, ppm, offset_ps)
        await bench.run(8 * US, until=lambda: bench.outputs["div_rst"] == 0)
        bench.check(f"{ppm:+d} ppm, wd {offset_ps} ps from the toggle: placed", offset is not None
                    and abs(abs(offset) - abs(offset_ps)) <= 3, f"nearest wd edge {offset} ps from a change")
        bench.check(f"{ppm:+d} ppm, wd {offset_ps} ps from the toggle: no trip in the search",
                    not bench.changes("trip", 1) and not bench.changes("ref_lost", 1)
                    and bench.outputs["div_rst"] == 0, f"closed on code {bench.outputs['band']}")
        if abs(offset_ps) < NS:
            bench.figure(f"nearest_wd_edge_{ppm:+d}ppm_{offset_ps:+d}ps", offset)

    placed, last, offset = await aligned_search(bench, 0, 0, outage_ps=300 * NS)
    trip = bench.first("trip", 1, placed)
    bench.check("0 ppm, wd on the toggle: an outage trips", trip is not None and trip < last + 300 * NS,
                f"{(trip - last) / NS:.1f} ns after the last reference edge" if trip else "never")
    if trip is not None:
        bench.figure("trip_after_last_edge_ns", (trip - last) / NS)
    relocked = await bench.wait_for("locked", 1, 2 * LOCK_LIMIT)
    bench.check("0 ppm, after the outage: search again and lock", relocked
                and bench.outputs["band"] in bench.expected_code("hardened", target_hz(bench, 1)),
                f"code {bench.outputs['band']}")
    bench.finish()


@cocotb.test()
async def search_watchdog_start(dut):
    """The oscillator starts at 16 phases of the toggle, 2.5 ns apart, and its first wd edges must not trip the
    watchdog, whose synchroniser is still filling."""
    bench = Bench(dut, "search_watchdog_start")
    base = bench.params
    tripped = []
    for step in range(16):
        await start(bench, params=replace(base, bias_settle_s=base.bias_settle_s - step * 2.5e-9))
        await bench.run(8 * US, until=lambda: bench.outputs["cal_gate"] == 1)
        if bench.changes("trip", 1) or bench.changes("ref_lost", 1):
            tripped.append(step * 2.5)
    bench.check("no trip as wd starts", not tripped, f"tripped with the start {tripped} ns early")
    bench.figure("start_trips", len(tripped))
    bench.finish()


# MISSING REFERENCE EDGES IN A SEARCH WINDOW

async def search_gap_case(dut, name, decision, edges, windows, taken):
    """Reference edges left out 100 ns into some windows of one decision of the search.

    taken is the number of windows that the decision should take on its code, or "retry" where the fourth window
    still disagrees and the search should set ref_lost and start again.
    """
    bench = Bench(dut, name)
    await start(bench)
    period = bench.plant.period_ps
    first = 2 * decision - 1
    code = None
    for window in windows:
        await bench.run(8 * US, until=lambda: len(bench.changes("cal_gate", 1)) >= first + window - 1)
        code = bench.outputs["band"] if code is None else code
        await bench.run(100 * NS)
        gap = bench.plant.ref_rise_ps
        bench.plant.drop_reference_edge(edges)
        await bench.run(gap + edges * period + 1 - bench.now)
        around = [edge - gap for edge in bench.ref_edges if gap - 2 * period < edge <= gap + edges * period]
        bench.check(f"edges left out inside window {window}", bench.outputs["cal_gate"] == 1
                    and bench.outputs["band"] == code and around == [-period, edges * period],
                    f"edges at {[edge // NS for edge in around]} ns")

    time = bench.now if await bench.wait_for("locked", 1, 3 * LOCK_LIMIT - bench.now) else None
    on_code = 0
    for band, _ in bench.window_counts[first - 1:]:
        if band != code:
            break
        on_code += 1
    counts = ", ".join(f"({band}, {count})" for band, count in bench.window_counts)
    word = await status(bench)
    bench.check("no trip", not bench.changes("trip", 1))
    if taken == "retry":
        restart = bench.window_counts[first - 1 + on_code:][:1]
        bench.check("four windows that never agree, then ref_lost and a search from the top", on_code == 4
                    and word & REF_LOST and not word & LOST and not word & CAL_FAIL and restart
                    and restart[0][0] == 8,
                    f"{on_code} windows on code {code}, STATUS {word:05b}; windows {counts}")
        bench.check("locked after the second search", time is not None and word & CAL_DONE,
                    f"{time / US:.3f} us from reset" if time else "never")
        expected = bench.expected_code("hardened", target_hz(bench, 1))
        bench.check("band nearest the target", bench.outputs["band"] in expected,
                    f"code {bench.outputs['band']}, expected {expected}")
        bench.finish()
        return

    bench.check(f"{taken} windows on the code", on_code == taken,
                f"{on_code} windows on code {code}; windows {counts}")
    bench.check("locked", time is not None, f"{time / US:.3f} us from reset" if time else "never")
    expected = bench.expected_code("hardened", target_hz(bench, 1))
    bench.check("band nearest the target", bench.outputs["band"] in expected,
                f"code {bench.outputs['band']}, expected {expected}")
    bench.check("no cal_fail", not word & CAL_FAIL, f"STATUS {word:05b}")
    if time is not None:
        bench.figure("lock_time_us", time / US)
        bench.figure("vtune_v", bench.plant.vtune)
    bench.finish()


@cocotb.test()
async def search_gap_1_edge_decision_1(dut):
    await search_gap_case(dut, "search_gap_1_edge_decision_1", 1, 1, (1,), taken=3)


@cocotb.test()
async def search_gap_1_edge_decision_4(dut):
    await search_gap_case(dut, "search_gap_1_edge_decision_4", 4, 1, (1,), taken=3)


@cocotb.test()
async def search_gap_6_edges_decision_5(dut):
    await search_gap_case(dut, "search_gap_6_edges_decision_5", 5, 6, (1,), taken=3)


@cocotb.test()
async def search_gap_6_edges_decision_1(dut):
    await search_gap_case(dut, "search_gap_6_edges_decision_1", 1, 6, (1,), taken=3)


@cocotb.test()
async def search_gap_second_window(dut):
    """The stretched window is the second, so the third disagrees with it as well and a fourth is needed."""
    await search_gap_case(dut, "search_gap_second_window", 3, 1, (2,), taken=4)


@cocotb.test()
async def search_gap_alternate_windows(dut):
    """Every other window of one decision is stretched, so no two windows in a row agree. Each disagreement is one
    edge's worth of counts, so the search is taken as hit by the reference and starts again."""
    await search_gap_case(dut, "search_gap_alternate_windows", 3, 1, (1, 3), taken="retry")


async def fb_fast_case(dut, name, fast_pct, gates):
    bench = Bench(dut, name)
    params = bench.params.shifted(scale=1 + fast_pct / 100)
    code = bench.expected_code("hardened", target_hz(bench, 1))[0]
    await start(bench, manual=1, code=code, params=params)
    closed = await bench.wait_for("cp_en", 1, 4 * US)
    start_time = bench.now
    fast = (bench.plant.frequency_hz() / target_hz(bench, 1) - 1) * 100
    bench.check(f"fb about {fast_pct}% fast as the loop closes", closed and abs(fast - fast_pct) < 1,
                f"{fast:.1f}%")
    await bench.run(3 * US)
    fb_times = set(bench.fb_edges)
    gated = [time for time in bench.changes("cp_en", 0, start_time) if time in fb_times]
    if gates:
        bench.check("pump gated on a second fb edge", gated, f"{len(gated)} times")
    bench.figure("gates", len(gated))
    bench.check("watchdog never trips", not bench.changes("ref_lost", 1))
    word = await status(bench)
    bench.check("ref_lost never set", not word & REF_LOST, f"STATUS {word:05b}")
    bench.finish()


@cocotb.test()
async def fb_fast_acquisition(dut):
    """At 10% the extra fb edge always falls inside the PFD's reset, which ignores it, so fb never leads by two
    edges and the pump need not be gated."""
    await fb_fast_case(dut, "fb_fast_acquisition", 10, gates=False)


@cocotb.test()
async def fb_fast_30pct(dut):
    """fb gains more than the PFD's reset on every cycle, so it sometimes leads by two edges."""
    await fb_fast_case(dut, "fb_fast_30pct", 30, gates=True)


@cocotb.test()
async def fb_lag_then_lead(dut):
    """Jitter near lock puts fb after one reference edge and before the next, so two fb edges fall between two
    reference edges while the reference is present."""
    bench = Bench(dut, "fb_lag_then_lead")
    if not await locked(bench, "locked"):
        return
    start_time = bench.now
    period = bench.plant.period_ps
    for shift_ps in (5, 100, 400):
        await bench.run(300 * NS)
        await bench.run(bench.plant.ref_rise_ps - bench.now - 1000)
        reference = bench.plant.ref_rise_ps
        bench.plant.jitter(shift_ps)
        await bench.run(reference + 2000 - bench.now)
        bench.plant.jitter(-2 * shift_ps)
        await bench.run(reference + period + 2000 - bench.now)
        bench.plant.jitter(shift_ps)

        between = [edge for edge in bench.fb_edges if reference <= edge < reference + period]
        lag = between[0] - reference if between else None
        lead = reference + period - between[-1] if between else None
        bench.check(f"{shift_ps} ps: two fb edges between reference edges, lagging then leading",
                    len(between) == 2 and lag > 0 and lead > 0,
                    f"{len(between)} edges, lag {lag} ps, lead {lead} ps")
    await bench.run(1 * US)
    gated = bench.changes("cp_en", 0, start_time)
    bench.check("pump never gated", not gated, f"gated at {[round((t - start_time) / NS, 3) for t in gated]} ns")
    bench.check("watchdog never trips", not bench.changes("ref_lost", 1))
    bench.check("locked held", bench.outputs["locked"] == 1 and not bench.changes("locked", 0, start_time))
    word = await status(bench)
    bench.check("status locked and cal_done only", word == 0b00101, f"STATUS {word:05b}")
    bench.finish()


# LATE EVENTS

@cocotb.test()
async def late_both_phases(dut):
    bench = Bench(dut, "late_both_phases")
    if not await locked(bench, "locked"):
        return
    # outputs change on edges of the 100 MHz clock, which gives its phase against the reference
    clock_edge = bench.first("locked", 1)
    for phase in ("on", "between"):
        await bench.run(300 * NS)
        await bench.write(STATUS, LOST)
        while True:
            await bench.run(bench.plant.ref_rise_ps - bench.now + 200)
            on_edge = (bench.plant.ref_rise_ps - clock_edge) % (2 * bench.plant.period_ps) == 0
            if on_edge == (phase == "on"):
                break
        event = bench.plant.ref_rise_ps
        bench.plant.inject_late()
        dropped = await bench.wait_for("locked", 0, 100 * NS)
        bench.check(f"late {phase} a clock edge clears locked", dropped,
                    f"{(bench.now - event) / NS:.1f} ns after the late event" if dropped else "missed")
        word = await status(bench)
        bench.check(f"late {phase} a clock edge sets lost", word & LOST, f"STATUS {word:05b}")
        relocked = await bench.wait_for("locked", 1, 2 * US)
        bench.check(f"locked again after the late {phase} a clock edge", relocked)
    await bench.write(STATUS, LOST)
    word = await status(bench)
    bench.check("lost clears on a write of 1", not word & LOST, f"STATUS {word:05b}")
    bench.finish()


# MODE CHANGE

@cocotb.test()
async def mode_change(dut):
    bench = Bench(dut, "mode_change")
    if not await locked(bench, "locked"):
        return
    code = bench.outputs["band"]
    for hard, name in ((0, "fallback"), (1, "hardened")):
        await bench.run(500 * NS)
        changed = bench.now
        await bench.write(CTRL, ctrl(hard=hard))
        seen = {"dropped": False}

        def back_in_lock():
            seen["dropped"] |= bench.outputs["locked"] == 0
            return seen["dropped"] and bench.outputs["locked"] == 1

        relocked = await bench.run(4 * US, until=back_in_lock)
        relock = bench.now - changed
        bench.check(f"relock in {name} within 2 us", relocked and relock <= RELOCK_LIMIT,
                    f"{relock / US:.3f} us" if relocked else "never")
        bench.figure(f"relock_{name}_us", relock / US)
        bench.check(f"lock in {name} qualified afresh over 64 reference cycles",
                    relocked and relock >= 64 * bench.plant.period_ps, f"{relock / US:.3f} us")
        bench.check(f"no new search for {name}", not bench.changes("cal_gate", 1, changed)
                    and bench.outputs["band"] == code)
        bench.check(f"filt follows hard in {name}", bench.outputs["filt"] == hard)
        frequency = await bench.mean_frequency(300 * NS)
        bench.check(f"oscillator on target in {name}", abs(frequency - target_hz(bench, 1)) < 1e6,
                    f"{frequency / 1e6:.3f} MHz")
    word = await status(bench)
    bench.check("a mode change is not a loss of lock", not word & LOST, f"STATUS {word:05b}")
    bench.finish()


# BAND TABLE 2% HIGH

@cocotb.test()
async def bands_2pct_up(dut):
    bench = Bench(dut, "bands_2pct_up")
    params = bench.params.shifted(scale=1.02)
    for n32 in (1, 0):
        target = target_hz(bench, n32)
        time = await lock(bench, 1, n32, params=params)
        bench.check(f"N {31 + n32} locks", time is not None)
        counts = [count for _, count in bench.window_counts]
        first = bench.window_counts[0] if bench.window_counts else (None, 0)
        expected_first = round(params.frequency("hardened", first[0], params.preset_v["hardened"])
                               * 32 / params.reference_hz) if first[0] is not None else None
        bench.check(f"N {31 + n32} first count matches its frequency", expected_first is not None
                    and abs(first[1] - expected_first) <= 1, f"{first[1]} against {expected_first}")
        code = bench.outputs["band"]
        expected = bench.expected_code("hardened", target)
        bench.check(f"N {31 + n32} band nearest the target", code in expected,
                    f"code {code}, expected {expected}, counts {counts}")
        if n32:
            bench.check("a count above 1023 was taken whole", max(counts, default=0) > 1023, f"{counts}")
    bench.finish()


# TEMPERATURE

async def temperature_case(dut, hard):
    mode = MODES[0] if hard else MODES[1]
    bench = Bench(dut, f"temperature_{mode}")
    base = bench.params
    kvco = abs(base.kvco_hz_per_v[mode])
    half_step = (base.band_hz[mode][0] - base.band_hz[mode][-1]) / 15 / 2
    target = target_hz(bench, 1)
    code = bench.expected_code(mode, target, base)[0]
    centre = base.frequency(mode, code, base.preset_v[mode])
    for direction, sign in (("cold_to_hot", 1), ("hot_to_cold", -1)):
        # The target is placed PLACEMENT_MARGIN_HZ inside half a step from the band centre, on the side
        # that the drift adds to. Nearer the midpoint the count's resolution may pick the other band.
        placement = target - centre - sign * (half_step - PLACEMENT_MARGIN_HZ)

        def at(temperature):
            shift = temperature * TEMPERATURE_SHIFT_HZ / 2
            preset = {key: value + shift / kvco for key, value in base.preset_v.items()}
            return replace(base.shifted(offset_hz=shift + placement), preset_v=preset)

        start_params = at(sign)
        time = await lock(bench, hard, 1, params=start_params)
        if not bench.check(f"{direction} locks at the first extreme", time is not None):
            continue
        found = bench.outputs["band"]
        for step in range(1, 21):
            bench.plant.params = at(sign * (1 - step / 10))
            await bench.run(100 * NS)
        await bench.run(1 * US)
        vtune = bench.plant.vtune
        bench.figure(f"vtune_{direction}_v", vtune)
        bench.check(f"{direction} search found the band nearest the target", found == code, f"code {found}")
        bench.check(f"{direction} code kept", bench.outputs["band"] == found)
        bench.check(f"{direction} vtune inside the window at the other extreme", window(bench, vtune),
                    f"{vtune:.3f} V, code {found}")
        bench.check(f"{direction} locked at the other extreme", bench.outputs["locked"] == 1)
    bench.finish()


@cocotb.test()
async def temperature_hardened(dut):
    await temperature_case(dut, 1)


@cocotb.test()
async def temperature_fallback(dut):
    await temperature_case(dut, 0)


# REPEATED WINDOWS AND THEIR CAP

REPEATS_MAX = 4                 # windows a search may add beyond two a decision
DECISION_GAP_PS = 50 * NS       # cal_gate low for longer than this before a decision's first window


def plant_at(params, code, frequency_hz):
    """Band table moved so that code runs at frequency_hz at the hardened preset."""
    return params.shifted(offset_hz=frequency_hz - params.frequency("hardened", code, params.preset_v["hardened"]))


async def next_window(bench, timeout_ps=8 * US):
    """Run until cal_gate next opens; return whether that window starts a decision, or None if none opened."""
    opened = len(bench.changes("cal_gate", 1))
    if not await bench.run(timeout_ps, until=lambda: len(bench.changes("cal_gate", 1)) > opened):
        return None
    falls = bench.changes("cal_gate", 0)
    return not falls or bench.now - falls[-1] > DECISION_GAP_PS


async def run_to_edge(bench, index):
    """Run until the plant has given its reference edge number index."""
    while bench.plant.ref_edges < index:
        await bench.run(bench.plant.ref_rise_ps - bench.now + 1000)


async def stretch_first_windows(bench, decisions, edges=1):
    """Leave out reference edges 100 ns into the first window of each decision listed (counted from 1)."""
    decision = 0
    while decision < max(decisions, default=0):
        first = await next_window(bench)
        if first is None:
            return False
        if first:
            decision += 1
            if decision in decisions:
                await bench.run(100 * NS)
                bench.plant.drop_reference_edge(edges)
    return True


def search_windows(bench):
    return ", ".join(f"({band}, {count})" for band, count in bench.window_counts)


@cocotb.test()
async def search_repeats_at_cap(dut):
    """One edge is left out of the first window of decisions 1 to 4, so the search adds its four repeats and
    must still lock within 8 us."""
    bench = Bench(dut, "search_repeats_at_cap")
    await start(bench)
    stretched = await stretch_first_windows(bench, (1, 2, 3, 4))
    time = bench.now if await bench.wait_for("locked", 1, LOCK_LIMIT) else None
    windows = len(bench.changes("cal_gate", 1))
    word = await status(bench)
    bench.check("edges left out in four decisions", stretched)
    bench.check(f"{SEARCH_WINDOWS + REPEATS_MAX} windows", windows == SEARCH_WINDOWS + REPEATS_MAX,
                f"{windows}; windows {search_windows(bench)}")
    bench.check("locked within 8 us of reset", time is not None and time <= LOCK_LIMIT,
                f"{time / US:.3f} us" if time else "never")
    bench.check("band nearest the target", bench.outputs["band"] in bench.expected_code("hardened",
                target_hz(bench, 1)), f"code {bench.outputs['band']}")
    bench.check("status locked and cal_done only", word == 0b00101, f"STATUS {word:05b}")
    if time is not None:
        bench.figure("lock_time_us", time / US)
    bench.finish()


@cocotb.test()
async def search_repeats_over_cap(dut):
    """A fifth stretched first window finds the repeats used up. Its disagreement is one edge's worth of counts,
    so the search sets ref_lost and starts again."""
    bench = Bench(dut, "search_repeats_over_cap")
    await start(bench)
    stretched = await stretch_first_windows(bench, (1, 2, 3, 4, 5))
    time = bench.now if await bench.wait_for("locked", 1, 2 * LOCK_LIMIT) else None
    word = await status(bench)
    codes = [band for band, _ in bench.window_counts]
    bench.check("edges left out in five decisions", stretched)
    bench.check("search from the top after the fifth decision's second window",
                len(codes) > 14 and codes[12:15] == [codes[12], codes[12], 8], f"windows {search_windows(bench)}")
    bench.check("ref_lost set, no lost and no cal_fail", word & REF_LOST and not word & LOST
                and not word & CAL_FAIL, f"STATUS {word:05b}")
    bench.check("locked after the second search", time is not None, f"{time / US:.3f} us" if time else "never")
    bench.check("band nearest the target", bench.outputs["band"] in bench.expected_code("hardened",
                target_hz(bench, 1)), f"code {bench.outputs['band']}")
    bench.finish()


@cocotb.test()
async def search_repeats_out_inside_decision(dut):
    """One edge is left out of the first window of decisions 1 to 4, which spends the search's four repeats. The
    oscillator then steps up 25 MHz (4 counts) between the fifth decision's first and second windows. That
    decision still has two windows of its own, but the search has none left, so the disagreement is judged at
    once. Four counts is drift, not a missing edge, so the search ends in cal_fail."""
    bench = Bench(dut, "search_repeats_out_inside_decision")
    base = bench.params
    await start(bench)
    stretched = await stretch_first_windows(bench, (1, 2, 3, 4))
    first = False
    while first is False:
        first = await next_window(bench)
    code = bench.outputs["band"]
    await bench.run(1 * US, until=lambda: bench.outputs["cal_gate"] == 0)
    bench.plant.params = base.shifted(offset_hz=25e6)
    await bench.run(3 * US)
    word = await status(bench)
    counts = [count for band, count in bench.window_counts[12:]]
    bench.check("edges left out in four decisions, then the fifth decision opened", stretched and first)
    bench.check("fourteen windows, two on the fifth decision's code", len(bench.window_counts) == 14
                and [band for band, _ in bench.window_counts[12:]] == [code, code],
                f"windows {search_windows(bench)}")
    bench.check("the two differ by 3 to 5 counts", len(counts) == 2 and 3 <= counts[1] - counts[0] <= 5,
                f"{counts}")
    check_quiet_cal_fail(bench, word)
    bench.finish()


@cocotb.test()
async def search_retry_reports_ref_lost(dut):
    """One edge is left out of the first and third windows of decision 3, so its four windows never agree, each
    by one edge's worth of counts. The restart is reported in ref_lost, at the pin as well, and never in lost."""
    bench = Bench(dut, "search_retry_reports_ref_lost")
    await start(bench)
    for window in (5, 7):
        await bench.run(8 * US, until=lambda: len(bench.changes("cal_gate", 1)) >= window)
        await bench.run(100 * NS)
        bench.plant.drop_reference_edge()
    relocked = await bench.wait_for("locked", 1, 3 * LOCK_LIMIT)
    opens = bench.changes("cal_gate", 1)
    closes = bench.changes("cal_gate", 0)
    flag = bench.first("ref_lost", 1)
    bench.check("ref_lost pin rises between decision 3's fourth window and the search from the top",
                flag is not None and len(opens) > 8 and closes[7] < flag < opens[8]
                and bench.window_counts[8][0] == 8,
                f"{(flag - closes[7]) / NS:.0f} ns after the fourth window; windows {search_windows(bench)}"
                if flag and len(closes) > 7 else "never")
    word = await status(bench)
    bench.check("no trip", not bench.changes("trip", 1))
    bench.check("locked again, status locked, cal_done and ref_lost, never lost", relocked
                and word == 0b10101, f"STATUS {word:05b}")
    await bench.write(STATUS, REF_LOST)
    word = await status(bench)
    bench.check("ref_lost clears on a write of 1", not word & REF_LOST and bench.outputs["ref_lost"] == 0,
                f"STATUS {word:05b}")
    bench.finish()


@cocotb.test()
async def search_drift_ramp(dut):
    """The oscillator drifts 3 counts (19 MHz) a window under a held code. That is a broken preset or bias, not a
    reference event, so the decision ends the search in cal_fail."""
    bench = Bench(dut, "search_drift_ramp")
    base = bench.params
    await start(bench)
    first = await next_window(bench)
    opened = bench.now
    rate = 3 * 6.25e6 / (35 * 10 * NS)
    while bench.outputs["cal_gate"] == 1 or len(bench.window_counts) < 4:
        bench.plant.params = base.shifted(offset_hz=rate * (bench.now - opened))
        await bench.run(10 * NS)
        if bench.now - opened > 3 * US:
            break
    await bench.run(1 * US)
    word = await status(bench)
    counts = [count for band, count in bench.window_counts if band == 8]
    steps = [later - earlier for earlier, later in zip(counts, counts[1:])]
    bench.check("first decision measured", first is not None)
    bench.check("four windows on code 8, each 2 to 4 counts above the last", len(counts) == 4
                and all(2 <= step <= 4 for step in steps), f"windows {search_windows(bench)}")
    bench.check("cal_fail, pump off, no lost", word & CAL_FAIL and not word & LOST
                and bench.outputs["cp_en"] == 0 and not bench.changes("locked", 1), f"STATUS {word:05b}")
    bench.finish()


# COUNT QUANTISATION AND THE DECIDING WINDOW

@cocotb.test()
async def search_quantisation(dut):
    """A steady oscillator counted at 16 gate phases, at counts of 1024.5 and 1024.9 a window."""
    bench = Bench(dut, "search_quantisation")
    base = bench.params
    spread = []
    for fraction in (0.5, 0.9):
        frequency = (1024 + fraction) * 2 * base.reference_hz / 64
        cycle_s = 2 / frequency
        for step in range(16):
            params = replace(plant_at(base, 8, frequency), bias_settle_s=base.bias_settle_s - step * cycle_s / 16)
            await start(bench, params=params)
            await bench.run(8 * US, until=lambda: len(bench.window_counts) >= 2)
            counts = [count for _, count in bench.window_counts[:2]]
            spread.append((fraction, step, counts))
    values = [count for _, _, counts in spread for count in counts]
    pairs = [abs(counts[1] - counts[0]) for _, _, counts in spread if len(counts) == 2]
    bench.check("two windows at every phase", len(pairs) == 32)
    bench.check("counts within floor and floor + 1", set(values) <= {1024, 1025},
                f"counts {sorted(set(values))}")
    bench.check("back-to-back windows within one count", max(pairs, default=9) <= 1,
                f"largest difference {max(pairs, default=None)}")
    bench.figure("largest_window_difference", max(pairs, default=-1))
    bench.finish()


@cocotb.test()
async def search_count_read_whole(dut):
    """A search from reset with one edge left out of decision 2's first window, so that it takes a repeated
    window. Every window after the first of its decision opens one cycle after the read. The count ends three ckw
    edges after the gate falls and clears on the first ckw edge after the next rise, and the controller must read
    every window whole."""
    bench = Bench(dut, "search_count_read_whole")
    controller = dut.dut
    pins = []
    reads = []

    def gate_falls():
        opens = bench.changes("cal_gate", 1)
        return bench.changes("cal_gate", 0, opens[0]) if opens else []

    def watch():
        value = bench.plant.pins["cnt"]
        if not pins or pins[-1][1] != value:
            pins.append((bench.now, value))
        falls = gate_falls()
        if falls and len(reads) < len(falls) and bench.now >= falls[len(reads)] + 20 * NS:
            reads.append((bench.now, int(controller.count_last.value)))
        return False

    await start(bench)
    await bench.run(8 * US, until=lambda: watch() or len(bench.changes("cal_gate", 1)) >= 3)
    await bench.run(100 * NS, until=watch)
    bench.plant.drop_reference_edge()
    await bench.run(8 * US, until=lambda: watch() or bench.outputs["div_rst"] == 0)
    opens = bench.changes("cal_gate", 1)
    falls = gate_falls()
    counts = [count for _, count in bench.window_counts]
    taken = [value for _, value in reads]
    bench.check("eleven windows, each read once", len(counts) == 11 and len(reads) == 11,
                f"windows {search_windows(bench)}")
    bench.check("the controller read every window whole", taken == counts, f"read {taken}")
    whole = []
    for fall, count in zip(falls, counts):
        after = [time for time, value in pins if time > fall and value == count % 2048]
        whole.append((after[0] - fall) / NS if after else None)
    bench.check("every count whole within 1.5 ns of the gate's fall", all(delay is not None and delay <= 1.5
                for delay in whole), f"{whole} ns")
    gaps = [(rise - read) / NS for rise, (read, _) in zip(opens[1:], reads)]
    bench.check("the next gate rises a cycle or more after the read", all(gap >= 10 for gap in gaps)
                and min(gaps, default=0) == 10, f"{gaps} ns")
    clears = []
    for rise in opens[1:]:
        after = [time for time, value in pins if time > rise]
        clears.append((after[0] - rise) / NS if after else None)
    bench.check("cnt holds until the next gate has risen", all(clear is not None and clear > 0
                for clear in clears), f"cleared {clears} ns after the rise")
    if whole and all(delay is not None for delay in whole):
        bench.figure("latest_whole_count_ns", max(whole))
    bench.finish()


@cocotb.test()
async def search_later_window_decides(dut):
    """Code 8 moves from 1023.25 to 1024.25 counts between the first decision's windows, which then agree on
    either side of 1024. The later window is fast, so the decision keeps bit 3 and code 12 is measured next."""
    bench = Bench(dut, "search_later_window_decides")
    base = bench.params
    straddled = []
    for step in range(8):
        cycle_s = 2 / 6.4e9
        early = replace(plant_at(base, 8, 1023.25 * 6.25e6), bias_settle_s=base.bias_settle_s - step * cycle_s / 8)
        await start(bench, params=early)
        await bench.run(8 * US, until=lambda: len(bench.window_counts) >= 1)
        bench.plant.params = replace(plant_at(base, 8, 1024.25 * 6.25e6), bias_settle_s=early.bias_settle_s)
        await bench.run(8 * US, until=lambda: bench.outputs["band"] != 8)
        counts = [count for band, count in bench.window_counts if band == 8]
        straddled.append((counts, bench.outputs["band"]))
    shown = [band for counts, band in straddled if counts[0] < 1024 <= counts[-1]]
    bench.check("first window below 1024 and the deciding one at or above at some phase", shown,
                f"{[counts for counts, _ in straddled]}")
    bench.check("every decision kept bit 3", all(band == 12 for _, band in straddled),
                f"next codes {[band for _, band in straddled]}")
    bench.finish()


# SEARCH WATCHDOG ARMING

@cocotb.test()
async def search_enable_cycled(dut):
    """CTRL.enable is written 0 and then 1 in the third search window at eight times 5 ns apart, over a period of
    the toggle, with a healthy reference. The first code runs at 6.26 GHz (default plant) or with a wd period of
    18.7 ns, where three wd edges can pass between seen changes. The watchdog must start afresh each time and never
    trip."""
    bench = Bench(dut, "search_enable_cycled")
    base = bench.params
    tripped = []
    missed = []
    for name, params in (("default", base), ("18.7 ns", plant_at(base, 8, 2 * WD_HALF_CYCLES / 18.7e-9))):
        for step in range(8):
            await start(bench, params=params)
            await bench.run(8 * US, until=lambda: len(bench.changes("cal_gate", 1)) >= 3)
            await bench.run(100 * NS + step * 5 * NS)
            await bench.write(CTRL, ctrl(enable=0))
            await bench.run(1 * US)
            await bench.write(CTRL, ctrl())
            relocked = await bench.wait_for("locked", 1, LOCK_LIMIT)
            if bench.changes("trip", 1) or bench.changes("ref_lost", 1):
                tripped.append((name, step * 5))
            if not relocked or bench.outputs["band"] not in bench.expected_code("hardened", target_hz(bench, 1),
                                                                                params):
                missed.append((name, step * 5))
    bench.check("no trip after enable returns", not tripped, f"tripped at (plant, ns) {tripped}")
    bench.check("locks on the nearest band after enable returns", not missed, f"missed at (plant, ns) {missed}")
    bench.finish()


@cocotb.test()
async def ref_absent_at_reset(dut):
    """No reference edge from reset. The oscillator starts from reset, so the search watchdog trips and the
    ref_lost pin rises with the controller's clock stopped."""
    bench = Bench(dut, "ref_absent_at_reset")
    await bench.reset()
    bench.plant.set_reference(False)
    await bench.run(bench.params.bias_settle_s * 1e12 + 500 * NS)
    trip = bench.first("trip", 1)
    running = bench.plant.start_ps is None and bench.plant.running
    bench.check("oscillator running from reset", running)
    bench.check("ref_lost pin set within 0.5 us of the oscillator start", bench.outputs["ref_lost"] == 1
                and trip is not None, f"trip {trip / US:.3f} us from reset" if trip else "never")
    bench.check("locked low, pump off", bench.outputs["locked"] == 0 and bench.outputs["cp_en"] == 0)
    bench.plant.set_reference(True)
    back = bench.now
    relocked = await bench.wait_for("locked", 1, LOCK_LIMIT)
    word = await status(bench)
    bench.check("locks once the reference comes", relocked, f"{(bench.now - back) / US:.3f} us after it came")
    bench.check("status locked, cal_done and ref_lost", word == 0b10101, f"STATUS {word:05b}")
    bench.check("ref_lost pin held", bench.outputs["ref_lost"] == 1)
    if trip is not None:
        bench.figure("trip_us", trip / US)
    bench.finish()


@cocotb.test()
async def long_reset_healthy_reference(dut):
    """rst_n is held low for 3 us with the reference running. The oscillator starts from reset, so the search
    watchdog sees about a hundred wd edges and no toggle while rst_n holds it, which it must not take as a lost
    reference. After the release the loop must lock as from a short reset."""
    bench = Bench(dut, "long_reset_healthy_reference")
    await bench.reset(held_ps=LONG_RESET_PS)
    released = bench.now
    references = [edge for edge in bench.ref_edges if edge < released]
    dividers = [edge for edge in bench.wd_edges if edge < released]
    bench.check("reference and wd running through the reset", len(references) >= 590 and len(dividers) >= 90,
                f"{len(references)} reference edges and {len(dividers)} wd edges before the release")
    bench.check("no trip and ref_lost pin low through the reset", not bench.changes("trip", 1)
                and not bench.changes("ref_lost", 1) and bench.outputs["ref_lost"] == 0)
    relocked = await bench.wait_for("locked", 1, LOCK_LIMIT)
    time = bench.now - released
    bench.check("locked within 8 us of the release", relocked and time <= LOCK_LIMIT,
                f"{time / US:.3f} us" if relocked else "never")
    windows = len(bench.changes("cal_gate", 1))
    bench.check("five decisions in ten windows", windows == SEARCH_WINDOWS, f"{windows}")
    bench.check("band nearest the target", bench.outputs["band"] in bench.expected_code("hardened",
                target_hz(bench, 1)), f"code {bench.outputs['band']}")
    word = await status(bench)
    bench.check("never a trip or ref_lost, status locked and cal_done only", not bench.changes("trip", 1)
                and not bench.changes("ref_lost", 1) and word == 0b00101, f"STATUS {word:05b}")
    if relocked:
        bench.figure("lock_after_release_us", time / US)
    bench.finish()


@cocotb.test()
async def search_restarts_bounded(dut):
    """The reference stops for 300 ns inside the first window of every search. Three restarts are allowed, and
    the fourth trip ends acquisition in cal_fail instead of restarting it again."""
    bench = Bench(dut, "search_restarts_bounded")
    await start(bench)
    for _ in range(4):
        await bench.run(8 * US, until=lambda: bench.outputs["cal_gate"] == 1)
        await bench.run(100 * NS)
        await outage(bench, 300 * NS)
        await bench.run(200 * NS)
    await bench.run(3 * US)
    trips = bench.changes("trip", 1)
    clears = bench.changes("trip", 0, trips[0]) if trips else []
    word = await status(bench)
    bench.check("four trips, each cleared", len(trips) == 4 and len(clears) == 4 and bench.internal["trip"] == 0,
                f"{len(trips)} trips, {len(clears)} clears")
    bench.check("four searches opened", len(bench.changes("cal_gate", 1)) == 4,
                f"{len(bench.changes('cal_gate', 1))} windows")
    bench.check("cal_fail and ref_lost, never locked", word & CAL_FAIL and word & REF_LOST
                and not word & CAL_DONE and not bench.changes("locked", 1), f"STATUS {word:05b}")
    bench.check("pump off, vtune preset", bench.outputs["cp_en"] == 0 and bench.outputs["preset"] == 1)
    bench.finish()


@cocotb.test()
async def search_late_trip_last_window(dut):
    """The second window of the last decision loses 12 reference edges in one 65 ns gap that starts on a change of
    the toggle and ends one to seven edges before the gate's close, so its trip comes after the window has closed.
    The oscillator runs 12/64 fast through the first window, so the two windows agree. Zero to three earlier
    repeats move the window against the toggle. The loop must not close before the trip is seen."""
    bench = Bench(dut, "search_late_trip_last_window")
    base = bench.params
    early = []
    unsafe = []
    for repeats in range(4):
        await start(bench)
        await stretch_first_windows(bench, tuple(range(1, repeats + 1)))
        decision = repeats
        while decision < 5:
            first = await next_window(bench)
            if first is None:
                break
            decision += first
        bench.plant.params = base.shifted(offset_hz=bench.plant.frequency_hz() * 12 / 64)
        await next_window(bench)
        bench.plant.params = base
        opened = bench.plant.ref_edges
        await run_to_edge(bench, (opened + 63) // TOGGLE_EDGES * TOGGLE_EDGES)
        last = bench.ref_edges[-1]
        bench.plant.drop_reference_edge(12)
        await bench.wait_for("locked", 1, 3 * LOCK_LIMIT)
        trip = bench.first("trip", 1, last)
        closed = bench.first("cal_gate", 0, last)
        seen = bench.first("trip_ack", 1, trip) if trip is not None else None
        close = bench.first("div_rst", 0, last)
        if trip is not None and closed is not None and trip > closed:
            early.append(repeats)
        if trip is None or seen is None or close is not None and close < seen:
            unsafe.append(repeats)
        bench.figure(f"trip_after_close_{repeats}_ns", (trip - closed) / NS if trip and closed else None)
    bench.check("a trip came after the last window closed", early, f"with {early} earlier repeats")
    bench.check("the loop never closed before the trip was seen", not unsafe, f"closed first with {unsafe}")
    bench.check("locked on the nearest band in the end", bench.outputs["locked"] == 1
                and bench.outputs["band"] in bench.expected_code("hardened", target_hz(bench, 1)),
                f"code {bench.outputs['band']}")
    bench.finish()


# SEARCH WATCHDOG TIMING AT THE EXTREME wd PERIODS

async def stop_after_edge(bench, position):
    """Stop the reference after the next edge whose index modulo eight is position; return that edge's time."""
    while True:
        await bench.run(bench.plant.ref_rise_ps - bench.now + 1000)
        if bench.plant.ref_edges % TOGGLE_EDGES == position:
            break
    bench.plant.set_reference(False)
    return bench.ref_edges[-1]


async def watchdog_gap_case(dut, wd_period_ns, gap_ns):
    """Gaps without reference edges in the first search window, with code 8 placed so that wd has the given
    period. The gap starts after each of the eight edges of a toggle period, with wd at two phases."""
    name = f"search_watchdog_{wd_period_ns:.1f}ns_gap_{gap_ns}ns".replace(".", "p")
    bench = Bench(dut, name)
    period = wd_period_ns * NS
    frequency = 2 * WD_HALF_CYCLES / (wd_period_ns * 1e-9)
    params = plant_at(bench.params, 8, frequency)
    early, late = 5 * period - 35 * NS, 6 * period
    latencies = []
    wrong = []
    for position in range(TOGGLE_EDGES):
        for phase in (0, period // 2):
            await start(bench, params=params)
            await bench.run(8 * US, until=lambda: bench.outputs["band"] == 8 and bench.plant.running)
            place_wd_edges(bench, phase)
            await bench.run(8 * US, until=lambda: bench.outputs["cal_gate"] == 1)
            await bench.run(100 * NS)
            last = await stop_after_edge(bench, position)
            await bench.run(last + gap_ns * NS - bench.plant.period_ps - bench.now)
            bench.plant.set_reference(True)
            await bench.run(late + 100 * NS - (bench.now - last))
            back = [edge for edge in bench.ref_edges if edge > last][:1]
            trip = bench.first("trip", 1, last)
            latency = trip - last if trip is not None else None
            latencies.append(latency)
            if back != [last + gap_ns * NS] or latency is None and gap_ns * NS >= late \
                    or latency is not None and not early - NS <= latency <= late + NS:
                wrong.append((position, phase // NS, back[0] - last if back else None, latency))
    tripped = [latency for latency in latencies if latency is not None]
    bench.check(f"trips only {early / NS:.0f} to {late / NS:.0f} ns after the last edge, always beyond that",
                not wrong, f"position, phase ns, gap ps, latency ps: {wrong}")
    bench.figure("trips", len(tripped))
    bench.figure("runs", len(latencies))
    if tripped:
        bench.figure("earliest_trip_ns", min(tripped) / NS)
        bench.figure("latest_trip_ns", max(tripped) / NS)
    relocked = await bench.wait_for("locked", 1, 2 * LOCK_LIMIT)
    bench.check("last run locks on the nearest band", relocked
                and bench.outputs["band"] in bench.expected_code("hardened", target_hz(bench, 1), params),
                f"code {bench.outputs['band']}")
    bench.finish()


@cocotb.test()
async def search_watchdog_18p7ns_gap_60ns(dut):
    await watchdog_gap_case(dut, 18.7, 60)


@cocotb.test()
async def search_watchdog_18p7ns_gap_130ns(dut):
    await watchdog_gap_case(dut, 18.7, 130)


@cocotb.test()
async def search_watchdog_22p3ns_gap_60ns(dut):
    await watchdog_gap_case(dut, 22.3, 60)


@cocotb.test()
async def search_watchdog_22p3ns_gap_130ns(dut):
    await watchdog_gap_case(dut, 22.3, 130)


# CAL_FAIL AFTER A REFERENCE LOSS

@cocotb.test()
async def cal_fail_outage_then_recal(dut):
    """A trip in the first search leaves one restart counted, and the second search ends in cal_fail on drift. The
    reference then drops for 100 ns and returns, and recal is written 1 us later, or in a second run at once. The
    trip must be cleared in cal_fail with the state kept, recal must clear the restart count, and the search it
    starts must lock with the pump on."""
    bench = Bench(dut, "cal_fail_outage_then_recal")
    base = bench.params
    for delay in (1 * US, 0):
        name = f"recal {delay / US:.0f} us after the return"
        await start(bench, params=base)
        await bench.run(8 * US, until=lambda: bench.outputs["cal_gate"] == 1)
        await bench.run(100 * NS)
        await outage(bench, 300 * NS)
        await bench.run(200 * NS)
        await drift_to_cal_fail(bench)
        before = await status(bench)
        bench.check(f"{name}: cal_fail with one restart counted", before & CAL_FAIL
                    and bench.internal["restarts"] == 1, f"STATUS {before:05b}, restarts {bench.internal['restarts']}")
        await bench.write(STATUS, REF_LOST)
        since = bench.now
        await outage(bench, 100 * NS)
        back = bench.now
        bench.plant.params = base
        await bench.run(delay)
        trip = bench.first("trip", 1, since)
        if delay:
            word = await status(bench)
            bench.check(f"{name}: trip seen and cleared in cal_fail", trip is not None
                        and bench.internal["trip"] == 0 and bench.first("trip_ack", 1, trip) is not None,
                        f"trip {(trip - since) / NS:.1f} ns into the outage" if trip else "no trip")
            bench.check(f"{name}: status cal_fail and ref_lost, no search, pump off", word == 0b11000
                        and not bench.changes("cal_gate", 1, since) and bench.outputs["cp_en"] == 0,
                        f"STATUS {word:05b}")
        written = bench.now
        await bench.write(CTRL, ctrl(recal=1))
        relocked = await bench.wait_for("locked", 1, LOCK_LIMIT)
        cleared = bench.first("restarts", 0, written)
        opened = bench.first("cal_gate", 1, written)
        word = await status(bench)
        bench.check(f"{name}: recal clears the restart count before the search", cleared is not None
                    and opened is not None and cleared < opened)
        bench.check(f"{name}: locked with the pump on, status locked, cal_done and ref_lost", relocked
                    and bench.outputs["cp_en"] == 1 and word == 0b10101,
                    f"{(bench.now - back) / US:.3f} us after the return, STATUS {word:05b}")
        seen = bench.first("trip_ack", 1, since)
        bench.dut._log.info("%s: trip seen %s ns after the write, restarts %s", name,
                            None if seen is None else (seen - written) / NS, bench.changes("restarts", None, since))
        bench.figure(f"lock_after_recal_{delay // US}_us", (bench.now - written) / US if relocked else None)
    bench.finish()


@cocotb.test()
async def railed_fast_then_ref_lost(dut):
    """The band table sits so high that the lowest band at the top of vtune still runs 10 MHz above the target, as
    at a fast corner. The loop rails, the 2 us timeout sets cal_fail with div_rst low and the pump off, and then the
    reference stops for 400 ns. The feedback watchdog must still see it."""
    bench = Bench(dut, "railed_fast_then_ref_lost")
    base = bench.params
    target = target_hz(bench, 1)
    await start(bench, params=base.shifted(offset_hz=target + 10e6 - base.reach_hz("hardened", 15)[0]))
    await bench.run(9 * US)
    before = await status(bench)
    bench.check("cal_fail by the timeout, loop left closed with the pump off, vtune railed high",
                before == CAL_FAIL and bench.outputs["div_rst"] == 0 and bench.outputs["cp_en"] == 0
                and bench.plant.pins["vtune_high"] == 1 and not bench.changes("trip", 1),
                f"STATUS {before:05b}, vtune {bench.plant.vtune:.3f} V")
    since = bench.now
    last = await outage(bench, 400 * NS)
    back = bench.now
    flag = bench.first("ref_lost", 1, since)
    bench.check("ref_lost pin set while the reference is away", flag is not None and flag < back,
                f"{(flag - last) / NS:.1f} ns after the last reference edge" if flag else "never")
    await bench.run(2 * US)
    word = await status(bench)
    bench.check("status cal_fail and ref_lost, trip cleared, no search, pump off", word == 0b11000
                and bench.internal["trip"] == 0 and not bench.changes("cal_gate", 1, since)
                and bench.outputs["cp_en"] == 0, f"STATUS {word:05b}")
    bench.plant.params = base
    await bench.write(CTRL, ctrl(recal=1))
    bench.check("recal locks on a reachable table", await bench.wait_for("locked", 1, LOCK_LIMIT))
    bench.finish()


# VERDICT OF A DECISION OUT OF WINDOWS

async def spend_repeats(bench):
    """Leave one edge out of the first window of decisions 1 to 4, then run until the fifth decision's first
    window has closed; return whether it got there."""
    stretched = await stretch_first_windows(bench, (1, 2, 3, 4))
    first = False
    while first is False:
        first = await next_window(bench)
    await bench.run(1 * US, until=lambda: bench.outputs["cal_gate"] == 0)
    return stretched and first is True


@cocotb.test()
async def search_verdict_between_edges(dut):
    """With the repeats spent, the oscillator steps up 137.5 MHz (22 counts) between the fifth decision's two
    windows. 20 to 24 counts fit no whole number of missing edges at any band, so the search ends in cal_fail
    without ref_lost, 160 ns after the read."""
    bench = Bench(dut, "search_verdict_between_edges")
    base = bench.params
    await start(bench)
    spent = await spend_repeats(bench)
    bench.plant.params = base.shifted(offset_hz=22 * 6.25e6)
    await bench.run(3 * US)
    word = await status(bench)
    counts = [count for _, count in bench.window_counts[12:]]
    bench.check("repeats spent, then the fifth decision opened", spent)
    bench.check("fourteen windows, the last two 21 to 23 counts apart", len(bench.window_counts) == 14
                and 21 <= counts[1] - counts[0] <= 23, f"windows {search_windows(bench)}")
    check_quiet_cal_fail(bench, word)
    bench.finish()


@cocotb.test()
async def search_verdict_three_edges(dut):
    """With the repeats spent, three reference edges are left out 100 ns into the fifth decision's second window.
    About 48 counts is three edges' worth, too short a gap for the search watchdog, so the search sets ref_lost
    and starts again."""
    bench = Bench(dut, "search_verdict_three_edges")
    await start(bench)
    spent = await spend_repeats(bench)
    await next_window(bench)
    await bench.run(100 * NS)
    bench.plant.drop_reference_edge(3)
    relocked = await bench.wait_for("locked", 1, 2 * LOCK_LIMIT)
    word = await status(bench)
    counts = [count for _, count in bench.window_counts[12:14]]
    codes = [band for band, _ in bench.window_counts]
    bench.check("repeats spent, then the fifth decision opened", spent)
    bench.check("the fifth decision's windows 38 to 55 counts apart, then a search from the top",
                len(counts) == 2 and 38 <= counts[1] - counts[0] <= 55 and len(codes) > 14 and codes[14] == 8,
                f"windows {search_windows(bench)}")
    bench.check("no trip", not bench.changes("trip", 1))
    bench.check("locked again, status locked, cal_done and ref_lost", relocked and word == 0b10101,
                f"STATUS {word:05b}")
    bench.finish()


@cocotb.test()
async def search_verdict_count_fault(dut):
    """The count misses one toggle in three in every second window of the first decision, on a clean reference.
    Its four windows disagree by about 330 counts, more than a gap that the search watchdog lets pass can add, so
    the search ends in cal_fail without ref_lost and without a restart."""
    bench = Bench(dut, "search_verdict_count_fault")
    await start(bench)
    for index in range(4):
        if await next_window(bench) is None:
            break
        bench.plant.count_keep = 2 / 3 if index % 2 == 0 else 1.0
    bench.plant.count_keep = 1.0
    await bench.run(3 * US)
    word = await status(bench)
    counts = [count for _, count in bench.window_counts]
    steps = [abs(later - earlier) for earlier, later in zip(counts, counts[1:])]
    bench.check("four windows on code 8, each over 152 counts from the last", len(counts) == 4
                and all(band == 8 for band, _ in bench.window_counts) and all(step > 152 for step in steps),
                f"windows {search_windows(bench)}")
    bench.check("cal_fail, no lost and no ref_lost, pump off, no trip", word & CAL_FAIL
                and not word & (LOST | REF_LOST) and bench.outputs["cp_en"] == 0 and bench.outputs["ref_lost"] == 0
                and not bench.changes("trip", 1) and not bench.changes("locked", 1), f"STATUS {word:05b}")
    bench.finish()


@cocotb.test()
async def search_verdict_late_trip(dut):
    """The first decision's second window loses one edge, and its fourth loses 12 in one 65 ns gap that starts on a
    change of the toggle and ends one to seven edges before the gate's close. That disagreement reads as a count
    fault, but the gap trips the search watchdog after the read. The trip must win, so the search starts again
    and locks, and cal_fail is never set."""
    bench = Bench(dut, "search_verdict_late_trip")
    await start(bench)
    for index in range(4):
        await next_window(bench)
        if index == 1:
            await bench.run(100 * NS)
            bench.plant.drop_reference_edge()
    opened = bench.plant.ref_edges
    await run_to_edge(bench, (opened + 63) // TOGGLE_EDGES * TOGGLE_EDGES)
    last = bench.ref_edges[-1]
    bench.plant.drop_reference_edge(12)
    relocked = await bench.wait_for("locked", 1, 2 * LOCK_LIMIT)
    word = await status(bench)
    closed = bench.first("cal_gate", 0, last)
    trip = bench.first("trip", 1, last)
    counts = [count for _, count in bench.window_counts[:4]]
    bench.check("four windows on code 8, the last over 152 counts from the third", len(counts) == 4
                and abs(counts[3] - counts[2]) > 152, f"windows {search_windows(bench)}")
    bench.check("trip after the read", trip is not None and closed is not None and trip > closed + 20 * NS,
                f"{(trip - closed) / NS:.1f} ns after the gate fell" if trip and closed else "no trip")
    bench.check("search from the top, locked, status locked, cal_done and ref_lost, never cal_fail", relocked
                and word == 0b10101 and bench.window_counts[4][0] == 8, f"STATUS {word:05b}")
    bench.finish()
