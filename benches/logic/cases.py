"""Cases of the logic testbench: the RTL in Icarus, its twin and the model's plant."""

import json
import os
import random
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))

from figures import handover, lock_cycle, pushing_null, true_step  # noqa: E402
from harness import Harness, dco_table, start_clock  # noqa: E402
from model import control  # noqa: E402
from model.control import (ACQUIRE, BAND_STEP, COMMAND, COMMAND_PRESET, COMMAND_TRIM, DOWN,  # noqa: E402
                           FRACTION_BITS, HOLD, PRESET_CODES, PRESET_FINE, RATIO, SEARCH, STATUS,
                           STATUS_N_ERROR, TOP, TRACK, TRIM, TRIM_12, TRIM_WINDOW, UP)

RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))

# 40 us from reset release, the specification's lock time
LOCK_LIMIT = 1920
LOCK_RUN = 2200
HOLD_CYCLES = 128
HOLD_ERROR = 100e-12
STEP_TOLERANCE = 4
TRIM_TOLERANCE = 4
# the settle after a tracking move and one window beyond it
SETTLE_WATCH = 3 * 64 + 64
NOMINAL_ERROR = 22
# a measured step may be this far off where a tracking move uses it
MOVE_ERROR = 4
MEASURED_TOLERANCE = 2


def record(harness, **figures):
    entry = {"case": harness.name, "checks": harness.checks, "failures": harness.failures,
             "notes": harness.notes, "figures": figures}
    with open(RESULTS, "a") as handle:
        handle.write(json.dumps(entry) + "\n")


def status_bits(outputs):
    return {"lock": outputs.status & 1, "band_fail": outputs.status >> 1 & 1,
            "trim_fail": outputs.status >> 2 & 1, "n_error": outputs.status >> 3 & 1,
            "mode": outputs.status >> 5 & 7}


def check_steps(harness, dco, tolerance=STEP_TOLERANCE):
    """Steps measured before lock against the table's, at the home code."""
    state = handover(harness.history)
    measured = []
    if state is None:
        return measured
    for valid, size, up in ((state.up_valid, state.up_step, True),
                            (state.down_valid, state.down_step, False)):
        if valid:
            home = state.home_accumulator >> FRACTION_BITS
            expected = true_step(dco, state.home_band, home, up)
            value = size / (1 << FRACTION_BITS)
            harness.check(expected is not None and abs(value - expected) <= tolerance,
                          f"{'up' if up else 'down'} step {value:.1f} against {expected}")
            measured.append(round(value, 1))
    return measured


# lock from reset

async def lock_from_reset(dut, corner, n, name, seed=1, reference_hz=48e6):
    await start_clock(dut)
    harness = Harness(dut, name)
    dco = dco_table(corner)
    await harness.reset(registers={RATIO: n} if n != 12 else {}, dco=dco, seed=seed, reference_hz=reference_hz)
    await harness.run(LOCK_RUN)
    history = harness.history
    locked = lock_cycle(history)
    last = history[-1].outputs
    harness.check(locked is not None and locked <= LOCK_LIMIT,
                  f"lock from cycle {locked}, limit {LOCK_LIMIT}")
    harness.check(not status_bits(last)["band_fail"], "band_fail set")
    tail = [step.error for step in history[-HOLD_CYCLES:]]
    harness.check(all(error is not None and abs(error) <= HOLD_ERROR for error in tail),
                  "phase error over the last cycles beyond 100 ps")

    check_steps(harness, dco)
    errors = [abs(error) for error in tail if error is not None]
    record(harness, lock_us=None if locked is None else round(locked / 48, 2),
           hold_ps=round(max(errors) * 1e12, 1) if errors else None, band=last.coarse)


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], n=[12, 13, 14, 15])
async def lock(dut, corner, n):
    await lock_from_reset(dut, corner, n, f"lock_{corner}_n{n}")


def mid_code_reference(corner, n):
    """Reference that puts N times it at the mid-code frequency of the nearest band."""
    dco = dco_table(corner)
    band = min(range(32), key=lambda code: abs(dco.frequency(code, 128) - n * 48e6))
    return dco.frequency(band, 128) / n


# The target at a band's mid-code frequency leaves the search's last count near zero and
# the fine code dithering across its middle step. N is the slowest of 12 to 15 at each table.
@cocotb.test()
async def lock_forced_tt(dut):
    await lock_from_reset(dut, "tt", 12, "lock_forced_tt", reference_hz=mid_code_reference("tt", 12))


@cocotb.test()
async def lock_forced_ss(dut):
    await lock_from_reset(dut, "ss", 15, "lock_forced_ss", reference_hz=mid_code_reference("ss", 15))


@cocotb.test()
async def lock_forced_ff(dut):
    await lock_from_reset(dut, "ff", 12, "lock_forced_ff", reference_hz=mid_code_reference("ff", 12))


@cocotb.test()
async def measured_steps(dut):
    """Neighbouring steps are measured, and lock comes only after the visits."""
    await start_clock(dut)
    harness = Harness(dut, "measured_steps")
    dco = dco_table("tt")
    await harness.reset(registers={}, dco=dco, seed=5)
    await harness.run(LOCK_RUN)
    history = harness.history
    locked = lock_cycle(history)
    state = handover(history)
    visits = [step.cycle for before, step in zip(history, history[1:])
              if step.mode == ACQUIRE and step.state.phase != before.state.phase and step.state.phase in (UP, DOWN)]
    harness.check(locked is not None, "no lock")
    harness.check(state is not None and (state.up_valid or state.down_valid), "no neighbour step was measured")
    harness.check(bool(visits) and locked is not None and max(visits) < locked,
                  "lock asserted before the neighbour visits ended")
    measured = check_steps(harness, dco)
    record(harness, steps=measured, visits=visits)


def search_home(dco, n):
    """Band that the search ends in, the last whose mid code runs above the target, and the
    first fine code there that runs below it, both from the table."""
    target = n * 48e6
    band = max(code for code in range(32) if dco.frequency(code, 128) > target)
    code = next(fine for fine in range(256) if dco.frequency(band, fine) <= target)
    return band, code


async def measured_with_error(dut, name, error):
    """At ss, where codes are large and units few, the nominal step ERROR codes off."""
    await start_clock(dut)
    harness = Harness(dut, name)
    dco = dco_table("ss")
    n = 12
    band, code = search_home(dco, n)
    nominal = round(true_step(dco, band, code, True)) + error
    await harness.reset(registers={BAND_STEP: nominal}, dco=dco, seed=7)
    await harness.run(LOCK_RUN)
    locked = lock_cycle(harness.history)
    harness.check(locked is not None and locked <= LOCK_LIMIT, f"lock from cycle {locked}")
    measured = check_steps(harness, dco, MEASURED_TOLERANCE)
    harness.check(bool(measured), "no step was measured")
    record(harness, nominal=nominal, steps=measured, lock_us=None if locked is None else round(locked / 48, 2))


@cocotb.test()
async def measured_steps_ss_long(dut):
    await measured_with_error(dut, "measured_steps_ss_long", NOMINAL_ERROR)


@cocotb.test()
async def measured_steps_ss_short(dut):
    await measured_with_error(dut, "measured_steps_ss_short", -NOMINAL_ERROR)


# trim

async def run_trim(harness, limit):
    """Cycles until the trim ends, checking the rail levels on the way."""
    in_trim = False
    for _ in range(limit):
        step = await harness.step()
        rail = step.outputs.rail_step
        if step.mode == TRIM:
            in_trim = True
            harness.check(rail in (0b00, 0b11), f"rail step {rail:02b} in the trim")
        else:
            harness.check(rail == 0b01, f"rail step {rail:02b} outside the trim")
            if in_trim:
                return step
    harness.check(False, "the trim did not end")
    return None


@cocotb.test()
async def trim_success(dut):
    await start_clock(dut)
    harness = Harness(dut, "trim_success")
    dco = dco_table("tt")
    await harness.reset(registers={RATIO: 14, TRIM_WINDOW: 4, COMMAND: COMMAND_TRIM}, dco=dco)
    step = await run_trim(harness, 60000)
    code, _ = await harness.read(TRIM_12 + 2)
    null = pushing_null(dco)
    harness.check(step is not None and not status_bits(step.outputs)["trim_fail"], "trim_fail set")
    harness.check(code is not None and abs(code - null) <= TRIM_TOLERANCE,
                  f"trim code {code} against the null at {null:.1f}")
    await harness.run(LOCK_RUN)
    harness.check(lock_cycle(harness.history) is not None, "no lock after the trim")
    harness.check(harness.history[-1].outputs.dac == code, "the DAC does not hold the trimmed code")
    record(harness, trim_code=code, null=round(null, 1))


async def trim_failure(dut, name, pushing, expected):
    await start_clock(dut)
    harness = Harness(dut, name)
    dco = dco_table("tt", dac_pushing=pushing)
    await harness.reset(registers={RATIO: 13, TRIM_WINDOW: 3, COMMAND: COMMAND_TRIM}, dco=dco)
    step = await run_trim(harness, 20000)
    code, _ = await harness.read(TRIM_12 + 1)
    harness.check(step is not None and status_bits(step.outputs)["trim_fail"], "trim_fail not set")
    harness.check(code == expected, f"kept code {code}, expected the end code {expected}")
    harness.check(step is not None and step.outputs.rail_step == 0b01, "rail not back at the middle")
    record(harness, trim_code=code)


@cocotb.test()
async def trim_fail_low_end(dut):
    await trim_failure(dut, "trim_fail_low_end", [0.3, 0.6], 0)


@cocotb.test()
async def trim_fail_high_end(dut):
    await trim_failure(dut, "trim_fail_high_end", [-0.6, -0.3], 127)


@cocotb.test()
async def trim_kept_through_reset(dut):
    """A trimmed code stays through a pulse of rst_n and is on the DAC from the first cycle."""
    await start_clock(dut)
    harness = Harness(dut, "trim_kept_through_reset")
    dco = dco_table("tt")
    await harness.reset(registers={TRIM_WINDOW: 0, COMMAND: COMMAND_TRIM}, dco=dco)
    await run_trim(harness, 8000)
    code, _ = await harness.read(TRIM_12)
    await harness.reset(dco=dco, power_on=False, seed=2)
    await harness.run(LOCK_RUN)
    history = harness.history
    harness.check(all(step.outputs.dac == code for step in history), f"the DAC left the stored code {code}")
    locked = lock_cycle(history)
    harness.check(locked is not None and locked <= LOCK_LIMIT, f"lock from cycle {locked}")
    record(harness, trim_code=code, lock_us=None if locked is None else round(locked / 48, 2))


@cocotb.test()
async def trim_restored_in_reset(dut):
    """Trim codes written after a por_n pulse, with rst_n still low, are on the DAC from release."""
    await start_clock(dut)
    harness = Harness(dut, "trim_restored_in_reset")
    dco = dco_table("tt")
    codes = {TRIM_12: 57, TRIM_12 + 1: 23, TRIM_12 + 2: 91, TRIM_12 + 3: 70}
    await harness.reset(dco=dco, in_reset=codes)
    await harness.run(LOCK_RUN)
    history = harness.history
    harness.check(all(step.outputs.dac == codes[TRIM_12] for step in history), "the DAC left the restored code")
    locked = lock_cycle(history)
    harness.check(locked is not None and locked <= LOCK_LIMIT, f"lock from cycle {locked}, limit {LOCK_LIMIT}")
    for address, code in codes.items():
        value, _ = await harness.read(address)
        harness.check(value == code, f"trim register {address:#x} reads {value} against {code}")
    record(harness, trim_code=codes[TRIM_12], lock_us=None if locked is None else round(locked / 48, 2))


@cocotb.test()
async def trim_write_restarts(dut):
    """A write to the trim of the programmed N restarts the search, one to another N's does not."""
    await start_clock(dut)
    harness = Harness(dut, "trim_write_restarts")
    dco = dco_table("tt")
    await harness.reset(dco=dco)
    await harness.run(100)

    async def restarted_after(address, value):
        harness.write(address, value)
        seen = False
        for _ in range(3):
            await harness.step()
            seen = seen or bool(harness.twin.state.restart)
        return seen

    harness.check(not await restarted_after(TRIM_12 + 1, 40), "a write of TRIM_13 at N = 12 restarted the search")
    harness.check(await restarted_after(TRIM_12, 50), "a write of TRIM_12 at N = 12 did not restart the search")
    written = len(harness.history)
    await harness.run(LOCK_RUN)
    after = harness.history[written:]
    harness.check(all(step.outputs.dac == 50 for step in after), "the DAC does not hold the written code")
    entered = next((step.cycle for step in after if step.mode == ACQUIRE), None)
    restart = harness.history[written - 2].cycle
    # a whole search follows the restart, five bits of 4 + 128 cycles
    harness.check(entered is not None and entered - restart >= 5 * 132, f"acquisition from cycle {entered}")
    harness.check(lock_cycle(after) is not None, "no lock after the restart")
    record(harness, acquisition_cycle=entered)


# registers

@cocotb.test()
async def ratio_writes(dut):
    await start_clock(dut)
    harness = Harness(dut, "ratio_writes")
    await harness.reset(dco=dco_table("tt"))
    await harness.run(40)
    before = harness.history[-1]

    for refused in (8, 16):
        harness.write(RATIO, refused)
        restarted = False
        for _ in range(3):
            after = await harness.step()
            restarted = restarted or bool(harness.twin.state.restart)
        harness.check(status_bits(after.outputs)["n_error"], f"N = {refused} set no error")
        harness.check(after.outputs.ratio == 4, f"N = {refused} reached the divider")
        harness.check(not restarted and after.mode == before.mode, f"N = {refused} restarted the search")
        value, _ = await harness.read(RATIO)
        harness.check(value == 12, f"N reads {value} after refusing {refused}")
        harness.write(STATUS, STATUS_N_ERROR)
        await harness.run(2)
        harness.check(not status_bits(harness.history[-1].outputs)["n_error"], "error bit not cleared")

    harness.write(RATIO, 15)
    await harness.run(3)
    harness.check(harness.history[-1].outputs.ratio == 7, "N = 15 not taken")
    harness.check(any(step.mode == SEARCH for step in harness.history[-2:]), "N = 15 did not restart")
    start = len(harness.history)
    await harness.run(LOCK_RUN)
    locked = lock_cycle(harness.history[start:])
    harness.check(locked is not None and locked - harness.history[start].cycle <= LOCK_LIMIT,
                  "no lock at N = 15")
    record(harness)


# reach

async def beyond_reach(dut, name, scale, band):
    await start_clock(dut)
    harness = Harness(dut, name)
    base = dco_table("tt")
    dco = dco_table("tt", band_fast_hz=[f * scale for f in base.table["band_fast_hz"]],
                    band_slow_hz=[f * scale for f in base.table["band_slow_hz"]],
                    unit_period_s=[period / scale for period in base.table["unit_period_s"]],
                    unit_step_s=[step / scale for step in base.table["unit_step_s"]])
    await harness.reset(dco=dco)
    step = await harness.run(3000, until=lambda step: step.mode == HOLD)
    harness.check(step.mode == HOLD and status_bits(step.outputs)["band_fail"], "band_fail not set")
    harness.check(step.outputs.coarse == band, f"held at band {step.outputs.coarse}, not {band}")
    held = await harness.run(64)
    harness.check(held.outputs.coarse == band and held.mode == HOLD and held.outputs.prop == 0,
                  "codes moved after band_fail")
    record(harness, cycle=step.cycle)


@cocotb.test()
async def beyond_reach_slow(dut):
    await beyond_reach(dut, "beyond_reach_slow", 0.4, 0)


@cocotb.test()
async def beyond_reach_fast(dut):
    await beyond_reach(dut, "beyond_reach_fast", 3.0, 31)


# slips

@cocotb.test()
async def slip_relock(dut):
    await start_clock(dut)
    harness = Harness(dut, "slip_relock")
    await harness.reset(registers={RATIO: 14}, dco=dco_table("tt"))
    await harness.run(LOCK_RUN, until=lambda step: step.outputs.lock)
    await harness.run(64)
    band = harness.history[-1].outputs.coarse
    start = len(harness.history)

    # delay the ring by one reference period: the divider loses one edge
    await harness.step(plant_options={"dco_noise": (harness.plant.period, 0.0)})
    await harness.run(1500)
    after = harness.history[start:]
    harness.check(any(not step.outputs.lock for step in after), "the slip did not drop lock")
    harness.check(all(step.mode != SEARCH for step in after), "the slip started a new search")
    harness.check(lock_cycle(after) is not None, "no lock after the slip")
    harness.check(after[-1].outputs.coarse == band, f"band {after[-1].outputs.coarse}, was {band}")
    relock = lock_cycle(after)
    record(harness, relock_cycles=None if relock is None else relock - after[0].cycle)


def directed_edges(cycles, skew_ps, jitter_ps, seed):
    """Divider edges one a reference period, SKEW_PS(cycle) after each rising edge."""
    rng = random.Random(seed)
    return [k * 20832 + skew_ps(k) + rng.gauss(0, jitter_ps) for k in range(cycles)]


async def directed(harness, edges, bits, start=0, each=None):
    """Cycles of bench-driven bb and divider edges, the edges in ps from the first rising edge.

    Edges in the first half of a cycle are counted at its falling edge, those
    of the second half at the next one. EACH(step) is called after every cycle.
    """
    period, half = 20832, 10416
    edges = sorted(edge for edge in edges if edge >= 0)
    for index, bit in enumerate(bits):
        rise = (start + index) * period
        cycle = edges[bisect_left(edges, rise):bisect_left(edges, rise + period)]
        early = [edge - rise for edge in cycle if edge <= rise + half - 600]
        late = [edge - rise for edge in cycle if edge > rise + half + 1200]
        if len(early) + len(late) != len(cycle):
            raise ValueError("a directed divider edge too close to the falling edge")
        count = bisect_right(edges, rise + half)
        step = await harness.step(bb=bit, count=count, edges_ps=[max(e, 300) for e in early],
                                  late_edges_ps=late)
        if each is not None:
            each(step)


async def preset_start(harness, band=16, fine=128):
    await harness.reset(registers={PRESET_CODES: (64 << 8) | (4 << 5) | band,
                                   PRESET_FINE: fine << 8, COMMAND: COMMAND_PRESET})


@cocotb.test()
async def gray_skew(dut):
    """Divider edges swept through the rising edge of clk_ref, with jitter."""
    await start_clock(dut)
    harness = Harness(dut, "gray_skew")
    await preset_start(harness)
    cycles = 1100
    edges = directed_edges(cycles + 2, lambda k: -1500 + 3000 * k / cycles, 40, 3)
    edges = [edge for edge in edges if edge > 0]
    await directed(harness, edges, [k % 2 for k in range(cycles)])
    history = harness.history
    locked = lock_cycle(history)
    harness.check(locked is not None and locked <= 200, f"lock from cycle {locked}")
    harness.check(all(step.mode == TRACK for step in history[8:]), "a slip was read")
    count, _ = await harness.read(control.MONITOR_COUNT)
    harness.check(count is not None and abs(count - 1024) <= 3, f"monitor count {count}")
    record(harness, monitor_count=count)


async def signed_slips(dut, name, extra, band):
    await start_clock(dut)
    harness = Harness(dut, name)
    await preset_start(harness)
    cycles = 700
    edges = directed_edges(cycles + 2, lambda k: 5000, 0, 1)
    for k in range(260, cycles, 16):
        if extra > 0:
            edges.append(k * 20832 + 8000)
        else:
            edges.remove(k * 20832 + 5000)
    await directed(harness, sorted(edges), [k % 2 for k in range(cycles)])
    history = harness.history
    moves = [(step.cycle, step.outputs.coarse) for before, step in zip(history, history[1:])
             if step.mode == ACQUIRE and step.outputs.coarse != before.outputs.coarse]
    harness.check(bool(moves) and moves[0][1] == band, f"band moves {moves[:3]}, expected {band} first")
    harness.check(all(step.mode != SEARCH for step in history), "a search started")
    if moves:
        entered = next(step.cycle for step in history if step.mode == ACQUIRE)
        # slips in any gear after the first move the band at that gear's end
        expected = control.GEAR_CYCLES[0] + control.GEAR_CYCLES[1]
        harness.check(moves[0][0] - entered == expected,
                      f"move {moves[0][0] - entered} cycles into the gears, expected {expected}")
    record(harness, moves=moves[:3])


@cocotb.test()
async def signed_slips_fast(dut):
    await signed_slips(dut, "signed_slips_fast", 1, 17)


@cocotb.test()
async def signed_slips_slow(dut):
    await signed_slips(dut, "signed_slips_slow", -1, 15)


@cocotb.test()
async def lock_windows(dut):
    """Lock needs three clean 64-cycle windows in a row."""
    await start_clock(dut)
    harness = Harness(dut, "lock_windows")
    await preset_start(harness)
    cycles = 420
    bits = [k % 2 for k in range(cycles)]
    entered = 3
    for k in range(entered + 64 + 10, entered + 64 + 50):
        bits[k] = 1
    edges = directed_edges(cycles + 2, lambda k: 5000, 0, 2)
    await directed(harness, edges, bits)
    history = harness.history
    entry = next(step.cycle for step in history if step.mode == TRACK)
    expected = entry + 5 * 64
    first = next((step.cycle for step in history if step.outputs.lock), None)
    harness.check(first == expected, f"lock at cycle {first}, expected {expected}")
    record(harness, lock_cycle=first, expected=expected)


@cocotb.test()
async def window_limit(dut):
    """A second window with a bb sum of 24 either way is clean, and one of 26 delays lock to
    the end of the third clean window after it."""
    await start_clock(dut)
    harness = Harness(dut, "window_limit")
    found = {}
    for balance in (24, -24, 26, -26):
        await preset_start(harness)
        cycles = 420
        bits = [k % 2 for k in range(cycles)]
        entered = 3
        # high bits go in place of low ones, or low in place of high
        first = entered + 64 + 10 + (balance > 0)
        for k in range(first, first + abs(balance), 2):
            bits[k] = int(balance > 0)
        edges = directed_edges(cycles + 2, lambda k: 5000, 0, 2)
        await directed(harness, edges, bits)
        history = harness.history
        entry = next(step.cycle for step in history if step.mode == TRACK)
        expected = entry + (3 if abs(balance) <= control.BALANCE_LIMIT else 5) * 64
        lock_at = next((step.cycle for step in history if step.outputs.lock), None)
        harness.check(sum(2 * bit - 1 for bit in bits[entered + 64:entered + 128]) == balance,
                      f"directed window sum for {balance}")
        harness.check(lock_at == expected, f"sum {balance}: lock at cycle {lock_at}, expected {expected}")
        found[balance] = None if lock_at is None else lock_at - entry
    record(harness, lock_after_entry=found)


@cocotb.test()
async def window_term(dut):
    """A window whose sum is within the limit is still not clean if the slew term was on in
    more than 4 of its cycles or a run reached 64 in it."""
    await start_clock(dut)
    harness = Harness(dut, "window_term")
    found = {}
    entered = 3
    cases = {}
    # zeros then ones in the second window: the term is on from the zeros' 32nd decision
    for length in (35, 36):
        bits = {k: 0 for k in range(70, 70 + length)} | {k: 1 for k in range(70 + length, 130)}
        cases[f"term_{length - 31}"] = (bits, 3 if length == 35 else 5)
    # a run of zeros that ends three cycles into the third window, with 62 or 64 decisions
    for start in (72, 70):
        bits = {k: 0 for k in range(start, 134)} | {134: 1}
        cases[f"run_{134 - start}"] = (bits, 5 if start == 72 else 6)
    for name, (changes, windows) in cases.items():
        await preset_start(harness)
        cycles = 520
        bits = [changes.get(k, k % 2) for k in range(cycles)]
        edges = directed_edges(cycles + 2, lambda k: 5000, 0, 2)
        await directed(harness, edges, bits)
        history = harness.history
        entry = next(step.cycle for step in history if step.mode == TRACK)
        expected = entry + windows * 64
        lock_at = next((step.cycle for step in history if step.outputs.lock), None)
        harness.check(lock_at == expected, f"{name}: lock at cycle {lock_at}, expected {expected}")
        found[name] = None if lock_at is None else lock_at - entry
    harness.check(sum(2 * bit - 1 for bit in [cases["term_5"][0].get(k, k % 2)
                                               for k in range(entered + 64, entered + 128)]) == -12,
                  "directed window sum")
    record(harness, lock_after_entry=found)


@cocotb.test()
async def slew_term(dut):
    """In lock, a run as long as a DCO walk gives gets no digital term, a run of 64 gets it
    until it ends, and so does a later one after the rest."""
    await start_clock(dut)
    harness = Harness(dut, "slew_term")
    await preset_start(harness)
    locked = 3 + 4 * 64
    limit = control.RUN_LIMIT_LOCKED
    short, long, gap = limit - 24, limit + 6, control.RUN_REST // 2
    bits = ([k % 2 for k in range(locked)] + [0] + [1] * short + [0] + [1] * long + [0] * gap
            + [1] * (limit + 16))
    edges = directed_edges(len(bits) + 2, lambda k: 5000, 0, 5)
    await directed(harness, edges, bits)
    history = harness.history
    boosted = [step.cycle for step in history if step.state.boosting]
    lock_at = next((step.cycle for step in history if step.outputs.lock), None)
    harness.check(lock_at is not None and lock_at < locked, f"lock at cycle {lock_at}")
    harness.check(all(step.outputs.lock for step in history if step.cycle >= locked), "lock dropped")
    # a directed bit reaches the logic two cycles after its index
    first = locked + 3 + short + 1
    expected = list(range(first + limit - 1, first + long))
    harness.check(boosted[:len(expected)] == expected,
                  f"term at cycles {boosted[:1]} to {boosted[len(expected) - 1:len(expected)]}, "
                  f"expected {expected[0]} to {expected[-1]}")
    later = boosted[len(expected):]
    again = first + long + gap + limit - 1
    harness.check(later[:1] == [again], f"term again at {later[:1]}, expected {again}")
    record(harness, term_cycles=len(boosted))


@cocotb.test()
async def pinned_no_wrap(dut):
    """bb held at one level pins the accumulator; the fine code never wraps."""
    await start_clock(dut)
    harness = Harness(dut, "pinned_no_wrap")
    await preset_start(harness, band=31, fine=250)
    cycles = 900
    edges = directed_edges(2 * cycles + 4, lambda k: 5000, 0, 4)
    reached = set()


    def watch(step):
        fine = step.outputs.fine
        if step.accumulator == TOP:
            reached.add("top")
            harness.check(fine >= 128, f"fine {fine} with the accumulator at the top")
        if step.accumulator == 0:
            reached.add("bottom")
            harness.check(fine <= 127, f"fine {fine} with the accumulator at the bottom")

    async def hold(level, start):
        await directed(harness, edges, [level] * cycles, start, watch)

    await hold(0, 0)
    harness.check(status_bits(harness.history[-1].outputs)["band_fail"], "band_fail not set at band 31")
    harness.write(PRESET_CODES, (64 << 8) | (4 << 5) | 0)
    harness.write(PRESET_FINE, 5 << 8)
    harness.write(COMMAND, COMMAND_PRESET)
    await hold(1, cycles)
    harness.check(status_bits(harness.history[-1].outputs)["band_fail"], "band_fail not set at band 0")
    harness.check(reached == {"top", "bottom"}, f"ends reached: {sorted(reached)}")
    record(harness, ends=sorted(reached))


async def band_pairs(dut, name, corner, bands, nominal=None):
    """A tracking band move in lock from each of BANDS to the next, with the DCO cooled slowly."""
    await start_clock(dut)
    dco = dco_table(corner)
    harness = Harness(dut, name)
    misses = []
    n, rate = 14, 0.003
    # three codes below the move, which a step over 160 codes puts in the outer sixteenth
    start_code = 237 if nominal is not None and nominal > 160 else 221
    # the ff table starts at -40 C, so its runs start warmer to leave room for the cooling
    first = max(dco.temperature, -30.0)
    extra = {BAND_STEP: nominal} if nominal is not None else {}
    for band in bands:
        frequency = 0.5 * sum(dco.frequency(band, start_code, 4, pb, temperature=first) for pb in (0, 1))
        await harness.reset(registers={RATIO: n, PRESET_CODES: (dco.dac << 8) | (4 << 5) | band,
                                       PRESET_FINE: start_code << 8, COMMAND: COMMAND_PRESET, **extra},
                            dco=dco, first_edge=n, reference_hz=frequency / n)
        harness.hold_until_track = True
        temperature, locked_at, moved_at = first, None, None
        for _ in range(1400):
            step = await harness.step(plant_options={"temperature": temperature})
            if step.outputs.lock and locked_at is None:
                locked_at = step.cycle
            if locked_at is not None:
                temperature -= rate
            if locked_at is not None and step.outputs.coarse != band and moved_at is None:
                moved_at = step.cycle
            if moved_at is not None and step.cycle > moved_at + SETTLE_WATCH:
                break
        after = [step for step in harness.history if locked_at is not None and step.cycle >= locked_at]
        ok = harness.check(locked_at is not None and moved_at is not None and moved_at > locked_at,
                           f"band {band}: lock {locked_at}, move {moved_at}")
        ok &= harness.check(all(step.outputs.lock for step in after), f"band {band}: lock dropped")
        ok &= harness.check(harness.history[-1].outputs.coarse == band + 1, f"band {band}: not at {band + 1}")
        errors = [abs(step.error) for step in after if step.error is not None]
        ok &= harness.check(errors and max(errors) < 2e-9, f"band {band}: phase error beyond 2 ns")
        if not ok:
            misses.append(band)
        harness.hold_until_track = False
    record(harness, failed_pairs=misses)


@cocotb.test()
async def band_pairs_tt(dut):
    await band_pairs(dut, "band_pairs_tt", "tt", range(31))


def table_step(corner, error):
    """The table's step from fine code 224 to the next band, ERROR codes long, as a measured
    step would stand after a neighbour visit."""
    dco = dco_table(corner)
    return round(true_step(dco, 15, 224, True)) + error


# every third band at ss and ff and on the wide table, to hold the testbench's run time
@cocotb.test()
async def band_pairs_ss(dut):
    await band_pairs(dut, "band_pairs_ss", "ss", range(0, 31, 3), table_step("ss", MOVE_ERROR))


@cocotb.test()
async def band_pairs_ff(dut):
    await band_pairs(dut, "band_pairs_ff", "ff", range(1, 31, 3), table_step("ff", MOVE_ERROR))


@cocotb.test()
async def band_pairs_wide(dut):
    """The band step at the outer eighth is 185 codes."""
    await band_pairs(dut, "band_pairs_wide", "wide", range(2, 31, 3), table_step("wide", MOVE_ERROR))
