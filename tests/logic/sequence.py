import cocotb

from harness import CTRL, NS, US, Bench, ctrl, lock

LOCK_RUN = 16 * US
RELOCK_RUN = 4 * US


async def relock(bench, hard):
    changed = bench.now
    await bench.write(CTRL, ctrl(hard=hard))
    seen = {"dropped": False}

    def back_in_lock():
        seen["dropped"] |= bench.outputs["locked"] == 0
        return seen["dropped"] and bench.outputs["locked"] == 1

    if await bench.run(RELOCK_RUN, until=back_in_lock):
        return bench.now - changed
    return None


@cocotb.test()
async def lock_sequence(dut):
    bench = Bench(dut, "sequence")
    times = []
    for hard in (1, 0):
        for n32 in (1, 0):
            time = await lock(bench, hard, n32)
            bench.check(f"lock, hard {hard}, n32 {n32}", time is not None,
                        "never" if time is None else f"{time / US:.3f} us")
            times.append(LOCK_RUN if time is None else time)

    relocks = []
    start = await lock(bench, 1, 1)
    for hard in (0, 1):
        await bench.run(500 * NS)
        time = await relock(bench, hard) if start is not None else None
        bench.check(f"relock into hard {hard}", time is not None,
                    "never" if time is None else f"{time / US:.3f} us")
        relocks.append(RELOCK_RUN if time is None else time)

    bench.figure("lock_time_us", max(times) / US)
    bench.figure("relock_time_us", max(relocks) / US)
    bench.finish()
