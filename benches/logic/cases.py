import cocotb

from harness import (CAL, CTRL, FINE, MODE, RATIO, STATUS, Checks, Loop, is_close, microseconds, ratio_word,
                     record, slowed, REFERENCE_HZ)

# cold start to the lock flag, the specification's limit
LOCK_LIMIT_US = 100
# about twice the retry's budget, so a late lock is still seen and timed
RUN_LIMIT_CYCLES = 20000
IN_LOCK_CYCLES = 512
# the modulus steps alone move the divider edge by up to two ring periods, so lock is judged against the
# detector's wide threshold
WIDE_S = 3e-9

GATE, SEARCH, CLOSE, DETECT, LOCKED, FAILED = 1, 3, 4, 6, 8, 9


# the model bench reads the lock times under these names
def channel_name(ratio):
    return f"{ratio:.5f}".rstrip("0").replace(".", "p")


def legal(ratio):
    return min(max(ratio, 9.0), 12.0)


@cocotb.test()
async def reset_values(dut):
    loop = Loop(dut)
    check = Checks(dut._log)
    loop.analog = loop.fresh_model()
    dut.presetn.value = 0
    unknown = 0
    for _ in range(3):
        await loop.step()
        for handle in (dut.outputs, dut.prdata, dut.pready, dut.pslverr):
            unknown += not handle.value.is_resolvable
    dut.presetn.value = 1
    loop.cycle = 0
    for _ in range(600):
        await loop.step()
        for handle in (dut.outputs, dut.prdata, dut.pready, dut.pslverr):
            unknown += not handle.value.is_resolvable
    check(unknown == 0, f"{unknown} samples with an unknown output in reset and 600 cycles after it")
    check(await loop.write(CTRL, 1) == 0, "enable written")
    await loop.run(1000)
    check(dut.outputs.value.is_resolvable, "outputs known 1000 cycles after enable")
    value, _ = await loop.read(CAL)
    check(value & 0x0F000000 == 0x09000000, f"window default M = 512 ({value:#010x})")
    value, _ = await loop.read(FINE)
    check(value & 0xFFFF == 0x8000, f"park word default 0x8000 ({value:#010x})")
    check.done()


async def cold_start(loop, check, ratio, label):
    """A cold start timed from reset to the lock flag, then the ring's mean frequency in lock."""
    check(await loop.start(ratio) == 0, f"{label}: setup writes accepted")
    locked = await loop.lock(RUN_LIMIT_CYCLES)
    if not check(locked is not None and locked.locked, f"{label}: lock flag set "
                 f"({'cal_fail' if locked is not None else 'nothing'} within {microseconds(RUN_LIMIT_CYCLES):g} us)"):
        return None
    time_us = microseconds(locked.cycle)
    check(time_us <= LOCK_LIMIT_US, f"{label}: lock flag {time_us:.2f} us after reset (limit {LOCK_LIMIT_US} us)")
    await in_lock(loop, check, ratio, label)
    check(loop.now.locked and loop.now.oen, f"{label}: lock flag and output gate held {IN_LOCK_CYCLES} cycles later")
    return time_us


async def in_lock(loop, check, ratio, label):
    frequency, edges, worst = await loop.in_lock(IN_LOCK_CYCLES)
    check(is_close(frequency, ratio * REFERENCE_HZ, 2e-3),
          f"{label}: ring at {frequency / 1e9:.6f} GHz in lock, channel {ratio * REFERENCE_HZ / 1e9:.6f} GHz")
    check(abs(edges - IN_LOCK_CYCLES) <= 1 and worst < WIDE_S,
          f"{label}: {edges} divider edges in {IN_LOCK_CYCLES} cycles, phase error within {worst * 1e12:.0f} ps")


@cocotb.test()
@cocotb.parametrize(ratio=[9.0, 10 + 1 / 128, 10.5, 11.99, 12.0])
async def cold_start_channel(dut, ratio):
    loop = Loop(dut)
    check = Checks(dut._log)
    time_us = await cold_start(loop, check, ratio, f"N = {ratio:g}")
    if time_us is not None:
        record(f"lock_time_us_{channel_name(ratio)}", round(time_us, 3))
        record("codes_" + channel_name(ratio), f"{loop.now.mim} {loop.now.mid} {loop.now.word:#06x}")
    check.done()


def gap_targets(centres):
    """A channel between each pair of neighbouring band centres that the channel range reaches."""
    targets = []
    for faster, slower in zip(centres, centres[1:]):
        low, high = slower / REFERENCE_HZ, faster / REFERENCE_HZ
        middle = (low + high) / 2
        ratio = legal(middle)
        if low < ratio < high:
            targets.append(round(ratio * 65536) / 65536)
    return targets


@cocotb.test()
async def band_gaps(dut):
    loop = Loop(dut)
    check = Checks(dut._log)
    centres = loop.band_centres()
    dut._log.info("band centres %s GHz", " ".join(f"{centre / 1e9:.4f}" for centre in centres))
    targets = gap_targets(centres)
    check(len(targets) >= 1, f"{len(targets)} gaps between band centres meet the channel range "
          f"({', '.join(f'{ratio:.5f}' for ratio in targets)})")
    for ratio in targets:
        label = f"gap target N = {ratio:.5f}"
        time_us = await cold_start(loop, check, ratio, label)
        if time_us is not None:
            check(not loop.now.retried, f"{label}: locked on the first band ({loop.now.mim})")
            record(f"gap_lock_time_us_{channel_name(ratio)}", round(time_us, 3))
    check.done()


@cocotb.test()
async def retry_after_failed_band(dut):
    loop = Loop(dut)
    check = Checks(dut._log)
    centres = loop.band_centres()
    ratio = gap_targets(centres)[0]
    label = f"forced fail at N = {ratio:.5f}"

    # the first acquire sees a held wide flag on every cycle, as from a loop that cannot lock
    loop.wide = lambda loop: loop.now.state == DETECT and not loop.now.retried or loop.result.wide
    await loop.start(ratio)
    first = await loop.run(RUN_LIMIT_CYCLES, until=lambda now: now.retried)
    if not check(first is not None, f"{label}: the first acquire failed and the retry began"):
        check.done()
    first_mim = first.mim
    loop.keep_history = True
    locked = await loop.lock(RUN_LIMIT_CYCLES)
    codes = [now.coarse for now, _ in loop.history]
    if check(locked is not None and locked.locked, f"{label}: lock flag set after the retry"):
        time_us = microseconds(locked.cycle)
        check(time_us <= LOCK_LIMIT_US, f"{label}: lock flag {time_us:.2f} us after reset (limit {LOCK_LIMIT_US} us)")
        record("retry_lock_time_us", round(time_us, 3))
    moved = [code for code in codes if code != codes[0]]
    searched = [mim for mim, _ in moved]
    check(abs(locked.mim - first_mim) == 1 if locked else False,
          f"{label}: retry on the neighbouring band ({first_mim} then {locked.mim if locked else '-'})")
    check(len(set(searched)) == 1, f"{label}: the retry kept one band (bands seen {sorted(set(searched))})")
    check(bool(moved) and moved[0][1] == 32, f"{label}: the retry began at the mid search (first code {moved[:1]})")
    check(not any(now.oen for now, _ in loop.history if not now.locked),
          f"{label}: output gate shut until the lock flag")
    check.done()


@cocotb.test()
async def retry_after_time_out(dut):
    loop = Loop(dut)
    check = Checks(dut._log)
    # a target that both neighbouring bands reach, since a retry can only lock where the bands overlap
    ratio = gap_targets(loop.band_centres())[-1]
    label = f"timed-out acquire at N = {ratio:.5f}"

    # one wide sample every 64 cycles: never 4 in 16, never 512 clean cycles
    loop.wide = lambda loop: (loop.now.state == DETECT and not loop.now.retried and loop.cycle % 64 == 0
                              or loop.result.wide)
    await loop.start(ratio)
    detect = await loop.run(RUN_LIMIT_CYCLES, until=lambda now: now.state == DETECT)
    first = await loop.run(RUN_LIMIT_CYCLES, until=lambda now: now.retried)
    if not check(detect is not None and first is not None, f"{label}: the first acquire ended and the retry began"):
        check.done()
    waited = first.cycle - detect.cycle
    check(570 <= waited <= 584, f"{label}: the acquire gave up after {waited} cycles (time-out 576)")
    locked = await loop.lock(RUN_LIMIT_CYCLES)
    if check(locked is not None and locked.locked, f"{label}: lock flag set after the retry"):
        time_us = microseconds(locked.cycle)
        check(time_us <= LOCK_LIMIT_US, f"{label}: lock flag {time_us:.2f} us after reset (limit {LOCK_LIMIT_US} us)")
        record("time_out_lock_time_us", round(time_us, 3))
        await in_lock(loop, check, ratio, label)
    check.done()


# a channel that no band reaches: the fastest code sits this far below it
UNREACHED_RATIO = 12.0
UNREACHED_SHORTFALL = 1.25


@cocotb.test()
async def calibration_fails(dut):
    loop = Loop(dut)
    check = Checks(dut._log)
    fastest = max(loop.fresh_model().code_frequency(mim, 0, 127, 1) for mim in range(4))
    factor = UNREACHED_SHORTFALL * fastest / (UNREACHED_RATIO * REFERENCE_HZ)
    loop.params = slowed(loop.params, factor)
    fastest = max(loop.fresh_model().code_frequency(mim, 0, 127, 1) for mim in range(4))
    label = f"N = {UNREACHED_RATIO:g}, fastest code {fastest / 1e9:.4f} GHz"
    check(fastest < UNREACHED_RATIO * REFERENCE_HZ / 1.2, f"{label}: ring periods scaled by {factor:.4f}")

    await loop.start(UNREACHED_RATIO)
    loop.keep_history = True
    failed = await loop.run(RUN_LIMIT_CYCLES, until=lambda now: now.cal_fail or now.locked)
    history = [now for now, _ in loop.history]
    if check(failed is not None and failed.cal_fail, f"{label}: cal_fail set"):
        record("cal_fail_time_us", round(microseconds(failed.cycle), 3))
        check(failed.retried, f"{label}: cal_fail only after the retry")

    # each search ends on code 0, counted once more before it is chosen over code 1
    closes = [now for previous, now in zip(history, history[1:]) if now.state == CLOSE and previous.state != CLOSE]
    check([now.mid for now in closes] == [0, 0] and [now.mim for now in closes] == [0, 1],
          f"{label}: the searches closed at mid 0 on bands 0 and 1 (closed at {[now.coarse for now in closes]})")
    held = []
    for search in range(2):
        cycles = [now for now in history if now.state == SEARCH and now.retried == search]
        held.append(longest_run(cycles, lambda now: now.mid == 0))
    check(all(cycles >= 512 for cycles in held), f"{label}: code 0 counted in each search (held {held} cycles)")
    acquires = [len([now for now in history if now.state == DETECT and now.retried == attempt]) for attempt in range(2)]
    record("cal_fail_acquire_cycles", " ".join(map(str, acquires)))

    await loop.run(500)
    check(loop.now.cal_fail and loop.now.state == FAILED, f"{label}: cal_fail held 500 cycles later")
    check(not any(now.oen or now.locked for now, _ in loop.history), f"{label}: no lock flag and the gate never open")
    check(loop.now.hold and loop.now.rst_pfd, f"{label}: loop held open after the failure")
    status, _ = await loop.read(STATUS)
    check(status & 0b101 == 0b100, f"{label}: status shows cal_fail and no lock ({status:#010x})")
    check.done()


def longest_run(history, holds):
    longest = length = 0
    for now in history:
        length = length + 1 if holds(now) else 0
        longest = max(longest, length)
    return longest


async def locked_at(loop, check, ratio):
    await loop.start(ratio)
    locked = await loop.lock(RUN_LIMIT_CYCLES)
    ok = check(locked is not None and locked.locked, f"locked at N = {ratio:g} before the case")
    await loop.run(64)
    return ok


@cocotb.test()
async def freeze_and_release(dut):
    loop = Loop(dut)
    check = Checks(dut._log)
    if not await locked_at(loop, check, 10 + 1 / 128):
        check.done()
    coarse = loop.now.coarse

    # a held hi moves the word down one LSB every 4 cycles while tracking runs
    loop.hi = lambda loop: True
    loop.lo = lambda loop: False
    before = loop.now.word
    await loop.run(100)
    check(loop.now.word < before, f"tracking moves the word ({before:#06x} to {loop.now.word:#06x})")

    check(await loop.write(MODE, 0b11) == 0, "freeze written")
    frozen = loop.now.word
    loop.keep_history = True
    await loop.run(600)
    words = {now.word for now, _ in loop.history}
    dithers = {now.dith for now, _ in loop.history}
    check(words == {frozen}, f"word held while frozen (seen {sorted(words)})")
    check(len(dithers) >= 2, f"dither still running while frozen (cells {sorted(dithers)})")
    check(all(now.locked and now.oen and now.state == LOCKED and now.coarse == coarse for now, _ in loop.history),
          "lock, gate and coarse code held while frozen, with no restart")

    check(await loop.write(MODE, 0b01) == 0, "release written")
    loop.history = []
    await loop.run(300)
    moved = next((index for index, (now, _) in enumerate(loop.history) if now.word != frozen), None)
    check(moved is not None and moved < 8, f"tracking resumed {moved} cycles after the release")
    check(all(now.locked and now.oen and now.coarse == coarse for now, _ in loop.history),
          "lock, gate and coarse code held after the release")
    check.done()


@cocotb.test()
async def ratio_change_after_lock(dut):
    loop = Loop(dut)
    check = Checks(dut._log)
    if not await locked_at(loop, check, 10.0):
        check.done()
    old = loop.now.coarse
    loop.keep_history = True
    check(await loop.write(RATIO, ratio_word(11.3)) == 0, "new ratio 11.3 accepted")
    written = loop.cycle
    dropped = await loop.run(8, until=lambda now: not now.locked)
    check(dropped is not None, "lock flag dropped by the restart")
    relocked = await loop.run(RUN_LIMIT_CYCLES, until=lambda now: now.locked)
    history = [now for now, _ in loop.history]
    shut = next((now.cycle for now in history if not now.oen), None)
    moved = next((now.cycle for now in history if now.coarse != old), None)
    check(shut is not None and moved is not None and shut < moved,
          f"gate shut at cycle {shut}, before the codes moved at cycle {moved}")
    after = [now for now in history if shut is not None and now.cycle >= shut]
    reopened = [now.cycle for previous, now in zip(after, after[1:]) if now.oen and not previous.oen]
    if check(relocked is not None, "lock flag set on the new channel"):
        time_us = microseconds(relocked.cycle - written)
        check(time_us <= LOCK_LIMIT_US, f"relock {time_us:.2f} us after the write")
        record("relock_time_us", round(time_us, 3))
        check(not reopened, f"no edge on the output gate before the new lock (rose at {reopened})")
        await loop.run(4)
        check(loop.now.oen, "gate open after the new lock")
        await in_lock(loop, check, 11.3, "new channel N = 11.3")
    check.done()


# the sequencer shows a restart this many cycles after the write's first bus cycle, and the next search this many
# cycles after the restart
RESTART_AFTER_WRITE = 2
SEARCH_AFTER_RESTART = 504
# the second channel lies near the first, so that a search left running on it would keep its length
RESTART_RATIOS = (10.0, 10 + 1 / 128)
search_ends = {}


async def search_end(loop, ratio):
    """The cycle on which a cold start's first search hands its done to the sequencer."""
    if ratio not in search_ends:
        await loop.start(ratio)
        closed = await loop.run(RUN_LIMIT_CYCLES, until=lambda now: now.state == CLOSE)
        search_ends[ratio] = None if closed is None else closed.cycle
    return search_ends[ratio]


@cocotb.test()
@cocotb.parametrize(lands=["restart", "next_search"], offset=[-3, -2, -1, 0, 1, 2, 3])
async def restart_at_search_end(dut, lands, offset):
    """A ratio write timed so that the restart, or the search that it starts, lands near the running search's end."""
    loop = Loop(dut)
    check = Checks(dut._log)
    first, second = RESTART_RATIOS
    end = await search_end(loop, first)
    if not check(end is not None, f"N = {first:g}: the first search ended"):
        check.done()
    restart = end + offset - (SEARCH_AFTER_RESTART if lands == "next_search" else 0)
    label = f"{lands} {offset:+d} cycles from the search's end at cycle {end}"

    await loop.start(first)
    loop.keep_history = True
    await loop.run(restart - RESTART_AFTER_WRITE - loop.cycle)
    check(await loop.write(RATIO, ratio_word(second)) == 0, f"{label}: ratio {second:g} written")
    written = loop.cycle
    locked = await loop.run(RUN_LIMIT_CYCLES, until=lambda now: now.locked and now.cycle > written + 8)
    history = [now for now, _ in loop.history]
    seen = next((now.cycle for previous, now in zip(history, history[1:])
                 if now.cycle > written - 4 and now.state == GATE and previous.state != GATE), None)
    check(seen == restart, f"{label}: restart at cycle {seen}, aimed at {restart}")
    moved = [(previous.cycle, previous.coarse, now.coarse) for previous, now in zip(history, history[1:])
             if not now.hold and now.coarse != previous.coarse]
    check(not moved, f"{label}: mim and mid still while hold is low (moved {moved[:3]})")
    if check(locked is not None, f"{label}: lock flag set on N = {second:g}"):
        time_us = microseconds(locked.cycle - written)
        check(time_us <= LOCK_LIMIT_US, f"{label}: lock {time_us:.2f} us after the write")
        await in_lock(loop, check, second, label)
    check.done()


# band search steps, as the search engine numbers them
MIM_HIGH, MID_SEARCH = 1, 5


def band_step(dut):
    return int(dut.dut.search_engine.step.value)


@cocotb.test()
@cocotb.parametrize(during=["mim", "mid"])
async def cal_write_during_search(dut, during):
    loop = Loop(dut)
    check = Checks(dut._log)
    ratio = 10.0
    label = f"cal write during the {during} search at N = {ratio:g}"

    await loop.start(ratio)
    plain = await loop.lock(RUN_LIMIT_CYCLES)
    if not check(plain is not None and plain.locked, f"N = {ratio:g}: lock flag set with no write"):
        check.done()

    # log2 M from 9 to 10 and every gap to 255, written part way through a count of the running search
    await loop.start(ratio)
    step, delay = (MIM_HIGH, 40) if during == "mim" else (MID_SEARCH, 1000)
    await loop.run(RUN_LIMIT_CYCLES, until=lambda now: band_step(dut) == step)
    await loop.run(delay)
    value, _ = await loop.read(CAL)
    written = value & 0xF0000000 | 10 << 24 | 0xFFFFFF
    check(band_step(dut) == step and await loop.write(CAL, written) == 0,
          f"{label}: cal {written:#010x} written in search step {band_step(dut)}")
    locked = await loop.lock(RUN_LIMIT_CYCLES)
    if check(locked is not None and locked.locked, f"{label}: lock flag set"):
        check(locked.cycle == plain.cycle and locked.coarse == plain.coarse,
              f"{label}: lock at cycle {locked.cycle} on {locked.coarse}, "
              f"unwritten at cycle {plain.cycle} on {plain.coarse}")
        await in_lock(loop, check, ratio, label)
    check((await loop.read(CAL))[0] == written, f"{label}: cal reads back the written value")

    # with the gaps put back, the next search takes the written window: six mid counts of 1024 and the rest
    if during == "mid":
        check(await loop.write(CAL, value & 0xF0FFFFFF | 10 << 24) == 0, f"{label}: gaps put back")
        loop.keep_history = True
        check(await loop.write(CTRL, 0b11) == 0, f"{label}: restart written")
        await loop.run(8, until=lambda now: not now.locked)
        relocked = await loop.run(RUN_LIMIT_CYCLES, until=lambda now: now.locked)
        searched = sum(now.state == SEARCH for now, _ in loop.history)
        check(relocked is not None and not relocked.retried and 6 * 1024 <= searched <= 6 * 1024 + 1200,
              f"{label}: {searched} cycles of search after the restart (six counts of 1024 and at most 1200 more)")
    check.done()


@cocotb.test()
async def tracker_interval_write(dut):
    loop = Loop(dut)
    check = Checks(dut._log)
    if not await locked_at(loop, check, 10 + 1 / 128):
        check.done()
    loop.hi = lambda loop: True
    loop.lo = lambda loop: False
    value, _ = await loop.read(CAL)

    # 2048 cycles a step, so 1000 cycles move the word at most once
    check(await loop.write(CAL, value & 0x0FFFFFFF | 11 << 28) == 0, "tracker interval 2048 written")
    start = loop.now.word
    await loop.run(1000)
    steps = start - loop.now.word
    check(0 <= steps <= 1, f"interval 2048: {steps} LSB down in 1000 cycles")

    # back to 4 cycles part way through the long count
    loop.keep_history = True
    check(await loop.write(CAL, value & 0x0FFFFFFF | 2 << 28) == 0, "tracker interval 4 written")
    written = loop.cycle
    before = loop.now.word
    await loop.run(400)
    moved = next((now.cycle - written for now, _ in loop.history if now.word != before), None)
    check(moved is not None and moved <= 8, f"interval 4: the word moved {moved} cycles after the write")
    steps = before - loop.now.word
    check(98 <= steps <= 102, f"interval 4: {steps} LSB down in 400 cycles (100 expected)")
    check(loop.now.locked, "lock held")
    check.done()


@cocotb.test()
async def chattering_window(dut):
    loop = Loop(dut)
    check = Checks(dut._log)
    if not await locked_at(loop, check, 10 + 1 / 128):
        check.done()

    def pattern(bits):
        return lambda loop: bits[loop.cycle % len(bits)] == "1"

    # ripple that crosses both thresholds, two samples in four each: no majority
    loop.hi, loop.lo = pattern("1100"), pattern("0011")
    await loop.run(8)
    start = loop.now.word
    await loop.run(400)
    check(loop.now.word == start, f"two in four on hi and lo: word held ({start:#06x} to {loop.now.word:#06x})")

    loop.hi, loop.lo = pattern("1010"), pattern("0000")
    await loop.run(8)
    start = loop.now.word
    await loop.run(400)
    check(loop.now.word == start, f"two in four on hi alone: word held ({start:#06x} to {loop.now.word:#06x})")

    loop.hi, loop.lo = pattern("1110"), pattern("0001")
    await loop.run(8)
    start = loop.now.word
    await loop.run(400)
    steps = start - loop.now.word
    check(98 <= steps <= 102, f"three in four on hi: {steps} LSB down in 400 cycles (100 expected)")

    loop.hi, loop.lo = pattern("0100"), pattern("1011")
    await loop.run(8)
    start = loop.now.word
    await loop.run(400)
    steps = loop.now.word - start
    check(98 <= steps <= 102, f"three in four on lo: {steps} LSB up in 400 cycles (100 expected)")
    check(loop.now.locked, "lock held")
    check.done()


@cocotb.test()
async def wide_from_up_error(dut):
    loop = Loop(dut)
    check = Checks(dut._log)
    if not await locked_at(loop, check, 10.5):
        check.done()
    count = loop.now.wide_count

    # the detector holds wide after a 4 ns up-leading error until the next rising reference edge samples it
    def errors_at(cycles):
        marks = {loop.cycle + offset for offset in cycles}
        return lambda loop: loop.cycle in marks or loop.result.wide

    loop.wide = errors_at([0, 5, 10])
    await loop.run(40)
    check(loop.now.wide_count == count + 3, f"three errors counted ({loop.now.wide_count - count})")
    check(loop.now.locked, "three in 16: lock held")
    status, _ = await loop.read(STATUS)
    check(not status & 0b10, "loss bit clear")

    loop.keep_history = True
    loop.wide = errors_at([0, 4, 8, 12])
    fourth = loop.cycle + 12
    await loop.run(40)
    dropped = next((now.cycle for now, _ in loop.history if not now.locked), None)
    check(dropped is not None and fourth < dropped <= fourth + 4,
          f"four in 16: lock flag dropped at cycle {dropped}, fourth error at {fourth}")
    check(loop.now.wide_count == count + 7, f"seven errors counted ({loop.now.wide_count - count})")
    status, _ = await loop.read(STATUS)
    check(bool(status & 0b10), f"sticky loss bit set ({status:#010x})")
    check(await loop.write(STATUS, 0b10) == 0 and not (await loop.read(STATUS))[0] & 0b10, "loss bit clears on a one")
    check.done()


@cocotb.test()
async def illegal_ratio(dut):
    loop = Loop(dut)
    check = Checks(dut._log)
    await loop.start(10.5)
    await loop.run(100)
    state = loop.now.state
    for ratio, word in [(8.5, ratio_word(8.5)), (12.5, ratio_word(12.5)), (8.99998, ratio_word(9.0) - 1),
                        (12.00002, ratio_word(12.0) + 1), ("bit 20", ratio_word(10.5) | 1 << 20)]:
        error = await loop.write(RATIO, word)
        value, _ = await loop.read(RATIO)
        check(error == 1, f"ratio {ratio} refused with pslverr")
        check(value == ratio_word(10.5), f"ratio {ratio}: old value kept ({value:#x})")
    await loop.run(2)
    check(loop.now.state == state, f"no restart after refused writes (state {loop.now.state_name})")
    for ratio in (9.0, 12.0):
        error = await loop.write(RATIO, ratio_word(ratio))
        value, _ = await loop.read(RATIO)
        check(error == 0 and value == ratio_word(ratio), f"ratio {ratio} accepted ({value:#x})")
    _, error = await loop.read(0x18)
    check(error == 1, "unmapped address refused")
    check.done()
