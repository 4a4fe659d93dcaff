"""Bit-true twin of the control logic in rtl/, one call per rising edge of clk_ref.

Every register of the RTL has its namesake here. Each cycle first forms the
combinational signals from the registers as they stand before the edge, then
computes every register's next value from those, and only then commits, as
the flops do.
"""

from dataclasses import dataclass, field
from pathlib import Path
import re

ACCUMULATOR_BITS = 20
FRACTION_BITS = 12
TOP = (1 << ACCUMULATOR_BITS) - 1
FRACTION_MASK = (1 << FRACTION_BITS) - 1
FINE_TOP = 255
MID = 1 << (ACCUMULATOR_BITS - 1)
KI_TOP = 0xFFFF

COUNTER_BITS = 5
COUNTER_MASK = (1 << COUNTER_BITS) - 1

BANDS = 32
BAND_MID = 16
DAC_TOP = 127

START_CYCLES = 24
SEARCH_WAIT = 4
SEARCH_CYCLES = 128
GEARS = 4
GEAR_CYCLES = (64, 32, 32, 64)
SHORT_CYCLES = (32, 32, 32, 64)
SETTLE_CYCLES = (64, 64, 64, 64)
FIRST_SHORT_GEAR = 0
RETURN_GEAR = 1
TRACK_GEAR = 1
PIN_CYCLES = 32
OUTER = 32
OUTER_WIDE = 16
WIDE_STEP = 160
VISIT_MARGIN = 16
VALID_MARGIN = 8
RUN_LIMIT = 32
RUN_LIMIT_LOCKED = 64
RUN_KP_LOCKED = 4
RUN_REST = 64
WINDOW_TERM_CYCLES = 4
LOCK_WINDOW = 64
LOCK_WINDOWS = 3
BALANCE_LIMIT = 24
BLANK_CYCLES = 3
FINE_SPAN = 4
TRIM_SETTLE = 16
MONITOR_CYCLES = 1024

RAIL_LOW, RAIL_MIDDLE, RAIL_HIGH = 0b00, 0b01, 0b11

# modes of the sequencer, as rtl/cuave_ctrl.sv encodes them
START, SEARCH, TRIM, ACQUIRE, TRACK, HOLD = range(6)

# phases of acquire
GEARING, UP, DOWN, RETURN = range(4)

# states of trim
TRIM_IDLE, TRIM_LOW_END, TRIM_HIGH_END, TRIM_BISECT = range(4)

# register addresses
RATIO, COMMAND, GEAR_SETTINGS, KI_UNIT = 0x0, 0x1, 0x2, 0x3
TRIM_12, TRIM_13, TRIM_14, TRIM_15 = 0x4, 0x5, 0x6, 0x7
TRIM_WINDOW, PRESET_CODES, PRESET_FINE, BAND_STEP = 0x8, 0x9, 0xA, 0xB
TRIMS = (TRIM_12, TRIM_13, TRIM_14, TRIM_15)
MONITOR_LOW, MONITOR_HIGH, MONITOR_COUNT, STATUS = 0xC, 0xD, 0xE, 0xF

COMMAND_RESTART, COMMAND_TRIM, COMMAND_PRESET = 0x1, 0x2, 0x4
STATUS_LOCK, STATUS_BAND_FAIL, STATUS_TRIM_FAIL, STATUS_N_ERROR, STATUS_NOMINAL_STEP = (
    0x1, 0x2, 0x4, 0x8, 0x10)

RESET_VALUES = {
    RATIO: 12,
    GEAR_SETTINGS: (40 << 10) | (2 << 8) | 64,
    KI_UNIT: 20,
    TRIM_12: 64, TRIM_13: 64, TRIM_14: 64, TRIM_15: 64,
    TRIM_WINDOW: 5,
    PRESET_CODES: (64 << 8) | (4 << 5) | BAND_MID,
    PRESET_FINE: MID >> 4,
    BAND_STEP: 100,
    MONITOR_LOW: 0,
    MONITOR_HIGH: 0xFFFF,
}

WRITE_MASKS = {
    GEAR_SETTINGS: 0xFFFF,
    KI_UNIT: 0xFFFF,
    TRIM_12: 0x7F, TRIM_13: 0x7F, TRIM_14: 0x7F, TRIM_15: 0x7F,
    TRIM_WINDOW: 0xF,
    PRESET_CODES: 0x7FFF,
    PRESET_FINE: 0xFFFF,
    BAND_STEP: 0xFF,
    MONITOR_LOW: 0xFFFF,
    MONITOR_HIGH: 0xFFFF,
}

GAIN_TABLE = Path(__file__).resolve().parent.parent / "rtl" / "gain_table.sv"


def clamp(value, low, high):
    return low if value < low else high if value > high else value


def sign(value):
    return (value > 0) - (value < 0)


def gear_gains(settings, gear):
    """Proportional term (fine LSBs) and integral step (accumulator LSBs) of a gear,
    both falling by the same power of two from gear to gear."""
    kp_start, shift, ki_start = settings & 0xFF, (settings >> 8) & 0x3, settings >> 10
    return kp_start >> (shift * gear), min((ki_start << 9) >> (shift * gear), KI_TOP)


def read_gain_table(path=GAIN_TABLE):
    """UNITS of the gain_table package, entry 0 first."""
    text = Path(path).read_text()
    match = re.search(r"UNITS\s*\[\s*32\s*\]\s*=\s*'\{([^}]*)\}", text)
    if match is None:
        raise ValueError(f"{path} holds no UNITS [32] table")
    entries = [item.strip() for item in match[1].split(",")]
    units = []
    for entry in entries:
        number = re.fullmatch(r"(?:3'd)?([0-7])", entry)
        if number is None:
            raise ValueError(f"{path}: entry '{entry}' is not a 3-bit unit count")
        units.append(int(number[1]))
    if len(units) != BANDS:
        raise ValueError(f"{path}: {len(units)} entries, not {BANDS}")
    return units


class Dlf:
    """Accumulator, error-feedback modulator and saturating code, as rtl/dlf.sv."""

    def __init__(self, reset_value=MID):
        self.reset_value = reset_value
        self.reset()

    def reset(self):
        self.accumulator = self.reset_value
        self.residue = 0
        self.fine = self.reset_value >> FRACTION_BITS

    def edge(self, bb, ki, kp, load=False, preset=MID):
        """Register update at one rising edge; returns the fine code after it."""
        if load:
            self.accumulator = preset
            self.residue = 0
            self.fine = preset >> FRACTION_BITS
            return self.fine

        # modulator and code use the accumulator before its update
        total = self.residue + (self.accumulator & FRACTION_MASK)
        carry = total >> FRACTION_BITS
        code = (self.accumulator >> FRACTION_BITS) + carry + (-kp if bb else kp)

        self.fine = clamp(code, 0, FINE_TOP)
        self.residue = total & FRACTION_MASK
        self.accumulator = clamp(self.accumulator + (-ki if bb else ki), 0, TOP)
        return self.fine


@dataclass
class Outputs:
    en: int
    coarse: int
    fine: int
    prop: int
    dac: int
    rail_step: int
    ratio: int
    lock: int
    status: int


@dataclass
class State:
    # div_count
    sync: int = 0
    last: int = 0
    monitor_cycle: int = 0
    monitor_sum: int = 0
    monitor_count: int = 0

    # regs
    registers: dict = field(default_factory=lambda: dict(RESET_VALUES))
    n_error: int = 0
    restart: int = 0
    trim_request: int = 0
    preset_request: int = 0

    # sequencer
    mode: int = START
    en: int = 0
    start_count: int = 0
    trimming: int = 0
    preset_active: int = 0

    # band_search
    search_bit: int = 4
    search_code: int = BAND_MID
    search_count: int = 0
    search_sum: int = 0

    # trim
    trim_state: int = TRIM_IDLE
    trim_code: int = 0
    trim_rail: int = RAIL_MIDDLE
    trim_count: int = 0
    trim_sum: int = 0
    trim_low: int = 0
    trim_high: int = DAC_TOP
    trim_low_difference: int = 0
    trim_high_difference: int = 0
    trim_fail: int = 0

    # acquire
    band: int = BAND_MID
    units: int = 0
    phase: int = GEARING
    gear: int = 0
    gear_count: int = 0
    pin_count: int = 0
    slip_sum: int = 0
    gear_balance: int = 0
    gear_code: int = 0
    gear_steady: int = 0
    last_bb: int = 0
    run_length: int = 0
    rest: int = 0
    boosting: int = 0
    home_band: int = BAND_MID
    home_accumulator: int = MID
    up_step: int = 0
    down_step: int = 0
    up_valid: int = 0
    down_valid: int = 0
    visit_down: int = 0
    steps_measured: int = 0
    settling: int = 0
    moved_up: int = 0

    band_fail: int = 0

    # lock_det
    window_count: int = 0
    balance: int = 0
    window_code: int = 0
    window_clean: int = 0
    window_term: int = 0
    window_long: int = 0
    clean_windows: int = 0
    lock: int = 0
    saturated_count: int = 0
    blank_count: int = 0


class Control:
    """The control logic of rtl/cuave_ctrl.sv, cycle by cycle.

    REGISTERS maps addresses to values held from reset release on, as if written
    before it. Call write() before cycle() to present a write on the register
    port at that edge, and cycle() once per rising edge of clk_ref with bb as
    sampled there and the divider count that the falling edge before it
    captured.
    """

    def __init__(self, registers=None, units=None, slew_term=True):
        # without SLEW_TERM the twin differs from the RTL, for comparison runs only
        self.slew_term = slew_term
        self.units_table = list(units) if units is not None else read_gain_table()
        if len(self.units_table) != BANDS or not all(0 <= unit <= 7 for unit in self.units_table):
            raise ValueError("the gain table needs 32 entries of 0 to 7")
        self.state = State()
        self.dlf = Dlf()
        self.pending_write = None
        for address, value in (registers or {}).items():
            if address not in WRITE_MASKS and address != RATIO:
                raise ValueError(f"register {address:#x} cannot be preloaded")
            if address == RATIO and not 12 <= value <= 15:
                raise ValueError(f"N = {value} outside 12 to 15")
            mask = WRITE_MASKS.get(address, 0xF)
            self.state.registers[address] = value & mask

    def reset(self):
        """A pulse of rst_n: every register returns to its reset value but the
        trim codes, which only por_n clears."""
        trims = {address: self.state.registers[address] for address in TRIMS}
        self.state = State()
        self.state.registers.update(trims)
        self.dlf.reset()
        self.pending_write = None

    def write_in_reset(self, address, value):
        """A port write while rst_n is low, which only the trim codes take."""
        if not 0 <= address <= 15 or not 0 <= value <= 0xFFFF:
            raise ValueError(f"write of {value} to {address}")
        if address in TRIMS:
            self.state.registers[address] = value & WRITE_MASKS[address]

    # register port

    def write(self, address, value):
        if not 0 <= address <= 15 or not 0 <= value <= 0xFFFF:
            raise ValueError(f"write of {value} to {address}")
        self.pending_write = (address, value)

    def read(self, address):
        s = self.state
        if address == COMMAND:
            return 0
        if address == MONITOR_COUNT:
            return s.monitor_count
        if address == STATUS:
            return self.status()
        return s.registers[address]

    def status(self):
        s = self.state
        nominal = int(s.steps_measured and not s.up_valid and not s.down_valid)
        return (s.lock | s.band_fail << 1 | s.trim_fail << 2 | s.n_error << 3 | nominal << 4
                | s.mode << 5 | s.band << 8)

    def outputs(self):
        s = self.state
        registers = s.registers
        n = registers[RATIO]
        if s.mode == SEARCH:
            coarse = s.search_code
        else:
            coarse = s.band
        if s.mode in (ACQUIRE, TRACK):
            prop = s.units
        else:
            prop = 0
        if s.mode == TRIM:
            dac = s.trim_code
        elif s.preset_active:
            dac = registers[PRESET_CODES] >> 8
        else:
            dac = registers[TRIM_12 + n - 12]
        rail = s.trim_rail if s.mode == TRIM else RAIL_MIDDLE
        return Outputs(s.en, coarse, self.dlf.fine, prop, dac, rail, n & 7, s.lock, self.status())


    # one rising edge

    def cycle(self, bb, count):
        s = self.state
        x = State(**{**vars(s), "registers": dict(s.registers)})
        registers = s.registers
        bb = int(bool(bb))
        accumulator = self.dlf.accumulator
        code = accumulator >> FRACTION_BITS
        n = registers[RATIO]

        # divider count since the last edge
        delta = (s.sync - s.last) & COUNTER_MASK
        slip = delta != 1
        saturated = accumulator in (0, TOP)

        # gains and steps
        ki_track = s.units * registers[KI_UNIT]
        nominal = registers[BAND_STEP]
        nominal_step = nominal << FRACTION_BITS
        step_up = s.up_step if s.up_valid else s.down_step if s.down_valid else nominal_step
        step_down = s.down_step if s.down_valid else s.up_step if s.up_valid else nominal_step

        # In tracking a run of equal decisions longer than the limit cycle's
        # means the phase is slewing, and a digital term helps the units until
        # the run ends. A rest follows, so that the term's own overshoot cannot
        # start the next one. Before lock the term pulls in the phase left at
        # the handover from the 32nd decision. In lock it waits for the 64th,
        # which the runs of a DCO walk at its budget seldom reach.
        limit = RUN_LIMIT_LOCKED if s.lock else RUN_LIMIT
        run_length = min(s.run_length + 1, RUN_LIMIT_LOCKED) if bb == s.last_bb else 1
        boost = run_length >= limit and s.rest == 0 and s.mode == TRACK and self.slew_term
        x.last_bb, x.run_length, x.boosting = bb, run_length, int(boost)
        x.rest = RUN_REST if s.boosting and not boost else max(s.rest - 1, 0)

        # commands take precedence over every mode
        restart = bool(s.restart or s.trim_request)
        preset = bool(s.preset_request) and not restart
        busy = restart or preset

        # band_search
        search_counting = s.search_count >= SEARCH_WAIT
        search_sum = s.search_sum + (delta - 1) if search_counting else 0
        search_end = s.search_count == SEARCH_WAIT + SEARCH_CYCLES - 1
        search_kept = s.search_code if search_sum > 0 else s.search_code & ~(1 << s.search_bit)
        search_last = s.mode == SEARCH and search_end and s.search_bit == 0

        # trim
        trim_window = SEARCH_CYCLES << min(registers[TRIM_WINDOW], 9)
        trim_counting = s.trim_count >= TRIM_SETTLE
        trim_sum = s.trim_sum
        if trim_counting:
            trim_sum += delta if s.trim_rail == RAIL_HIGH else -delta
        trim_window_end = s.trim_count == TRIM_SETTLE + trim_window - 1
        trim_measured = s.mode == TRIM and trim_window_end and s.trim_rail == RAIL_LOW
        low, high = s.trim_low, s.trim_high
        low_difference, high_difference = s.trim_low_difference, s.trim_high_difference
        trim_exact = False
        if s.trim_state == TRIM_LOW_END:
            low_difference = trim_sum
        elif s.trim_state == TRIM_HIGH_END:
            high_difference = trim_sum
        elif trim_sum == 0:
            trim_exact = True
        elif sign(trim_sum) == sign(s.trim_low_difference):
            low, low_difference = s.trim_code, trim_sum
        else:
            high, high_difference = s.trim_code, trim_sum
        trim_ends_agree = sign(low_difference) == sign(high_difference)
        trim_smaller = low if abs(low_difference) <= abs(high_difference) else high
        trim_finished = trim_measured and (
            (s.trim_state == TRIM_HIGH_END and trim_ends_agree)
            or (s.trim_state != TRIM_LOW_END and (trim_exact or high - low <= 1)))
        trim_result = s.trim_code if trim_exact else trim_smaller

        # lock_det
        lock_pinned = saturated and s.saturated_count == PIN_CYCLES - 1
        counted_slip = slip and s.blank_count == BLANK_CYCLES
        loss = s.mode == TRACK and (counted_slip or lock_pinned)
        window_first = s.window_count == 0
        window_last = s.window_count == LOCK_WINDOW - 1
        balance = (0 if window_first else s.balance) + (1 if bb else -1)
        window_clean = bool(window_first or (s.window_clean and abs(code - s.window_code) <= FINE_SPAN))
        # A supply tone that the term holds gives windows as balanced as those
        # of a loop in lock. The term then stays on for many cycles, where at
        # the handover it stops within a few, and a run reaches 64 when the
        # rest keeps it off.
        window_term = min((0 if window_first else s.window_term) + int(boost), 7)
        window_long = (not window_first and bool(s.window_long)) or run_length == RUN_LIMIT_LOCKED
        clean = (window_last and window_clean and abs(balance) <= BALANCE_LIMIT
                 and window_term <= WINDOW_TERM_CYCLES and not window_long)
        lock_set = clean and s.clean_windows == LOCK_WINDOWS - 1

        # track
        # a band step too large for the outer eighth to leave hysteresis moves
        # at the outer sixteenth instead
        track_move = 0
        track_preset = accumulator
        low_edge = OUTER_WIDE if step_down > WIDE_STEP << FRACTION_BITS else OUTER
        high_edge = FINE_TOP + 1 - (OUTER_WIDE if step_up > WIDE_STEP << FRACTION_BITS else OUTER)
        if s.settling:
            pass
        elif code < low_edge and s.band > 0:
            track_move, track_preset = -1, min(accumulator + step_down, TOP)
        elif code >= high_edge and s.band < BANDS - 1:
            track_move, track_preset = 1, max(accumulator - step_up, 0)

        # acquire
        short = s.phase != GEARING
        gear_kp, gear_ki = gear_gains(registers[GEAR_SETTINGS], s.gear)
        last_gear = s.gear == GEARS - 1
        if s.settling:
            gear_cycles = SETTLE_CYCLES[s.gear]
        else:
            gear_cycles = (SHORT_CYCLES if short else GEAR_CYCLES)[s.gear]
        gear_end = s.gear_count == gear_cycles - 1
        pinned = saturated and s.pin_count == PIN_CYCLES - 1
        slip_sum = clamp(s.slip_sum + (delta - 1), -128, 127)
        settled = gear_end and last_gear
        visit_up = s.band < BANDS - 1 and code - nominal >= VISIT_MARGIN
        visit_down = s.band > 0 and code + nominal <= FINE_TOP - VISIT_MARGIN

        # the last gear's window, judged as a lock window
        window_start = s.gear_count == 0
        gear_balance = (0 if window_start else s.gear_balance) + (1 if bb else -1)
        gear_steady = (window_start or bool(s.gear_steady and abs(code - s.gear_code) <= FINE_SPAN)) and not slip
        quiet = gear_steady and abs(gear_balance) <= BALANCE_LIMIT
        neighbour_valid = VALID_MARGIN <= code <= FINE_TOP - VALID_MARGIN and quiet

        # A neighbour beyond reach slips or pins. Its visit ends at once, and the
        # gears run again at home, because the phase has run far off.
        abandon = s.phase in (UP, DOWN) and (slip or pinned)

        # what acquire does at this edge: 'move' moves the band and restarts the
        # gears, 'shift' does so with the fine code shifted by the nominal step,
        # 'visit' starts a short settle, 'done' hands over to tracking
        action, direction, target_band, target_phase, target = None, 0, s.band, GEARING, MID
        if pinned and not short:
            # slips outrank the end that bb pinned, because bb aliases when the
            # divider runs far off the reference
            if slip_sum != 0:
                action, direction = "move", 1 if slip_sum > 0 else -1
            else:
                action, direction = "move", 1 if accumulator == TOP else -1
        elif gear_end and not short and s.gear != 0 and slip_sum != 0:
            action, direction = "move", 1 if slip_sum > 0 else -1
        elif settled and not short:
            if code < OUTER and s.band > 0:
                action, direction, target = "shift", -1, min(accumulator + nominal_step, TOP)
            elif code >= FINE_TOP + 1 - OUTER and s.band < BANDS - 1:
                action, direction, target = "shift", 1, max(accumulator - nominal_step, 0)
            elif s.steps_measured:
                action = "done"
            elif visit_up:
                action, target_phase = "visit", UP
                target_band, target = s.band + 1, max(accumulator - nominal_step, 0)
            elif visit_down:
                action, target_phase = "visit", DOWN
                target_band, target = s.band - 1, min(accumulator + nominal_step, TOP)
            else:
                action = "done"
        elif abandon or (s.phase == RETURN and slip):
            action, target_band, target = "regear", s.home_band, s.home_accumulator
        elif settled:
            if s.phase == UP and s.visit_down:
                action, target_phase = "visit", DOWN
                target_band = s.home_band - 1
                target = min(s.home_accumulator + nominal_step, TOP)
            elif s.phase != RETURN:
                action, target_phase = "return", RETURN
                target_band, target = s.home_band, s.home_accumulator
            else:
                action = "done"
        if action in ("move", "shift"):
            target_band = s.band + direction
            if action == "move":
                target = MID
        acquire_fail = action in ("move", "shift") and not 0 <= target_band < BANDS
        acquire_done = action == "done"

        # sequencer
        start_done = s.mode == START and s.start_count == START_CYCLES - 1
        if restart:
            mode = SEARCH
        elif preset:
            mode = TRACK
        elif start_done:
            mode = SEARCH
        elif search_last:
            mode = TRIM if s.trimming else ACQUIRE
        elif trim_finished:
            mode = ACQUIRE
        elif s.mode == ACQUIRE and acquire_fail:
            mode = HOLD
        elif s.mode == ACQUIRE and acquire_done:
            mode = TRACK
        elif loss:
            mode = ACQUIRE
        else:
            mode = s.mode
        enter_search = restart or start_done
        enter_trim = not busy and search_last and bool(s.trimming)
        enter_acquire = not busy and ((search_last and not s.trimming) or trim_finished or loss)
        enter_track = preset or (not busy and s.mode == ACQUIRE and acquire_done)
        x.mode = mode
        x.en = 1
        x.start_count = s.start_count + 1 if s.mode == START and not start_done else s.start_count
        if restart:
            x.trimming = s.trim_request
        elif trim_finished:
            x.trimming = 0
        if restart:
            x.preset_active = 0
        elif preset:
            x.preset_active = 1

        # loop filter controls
        ki, kp, load, preset_value = 0, 0, False, MID
        if preset:
            load, preset_value = True, registers[PRESET_FINE] << 4
        elif restart or s.mode in (START, SEARCH, TRIM):
            load = True
        elif s.mode == ACQUIRE:
            ki, kp = gear_ki, gear_kp
            if action in ("move", "shift", "visit", "return", "regear") and not acquire_fail:
                load, preset_value = True, target
        elif s.mode == TRACK:
            if s.settling:
                ki, kp = gear_ki, gear_kp
            else:
                ki = min(ki_track, KI_TOP)
                kp = (RUN_KP_LOCKED if s.lock else s.units) if boost else 0
            if track_move and not loss:
                load, preset_value = True, track_preset

        # div_count
        x.last = s.sync
        x.sync = count & COUNTER_MASK
        if s.monitor_cycle == MONITOR_CYCLES - 1:
            x.monitor_count = (s.monitor_sum + delta) & 0xFFFF
            x.monitor_sum = 0
            x.monitor_cycle = 0
        else:
            x.monitor_sum = (s.monitor_sum + delta) & 0xFFFF
            x.monitor_cycle = s.monitor_cycle + 1

        # band_search
        if enter_search:
            x.search_bit, x.search_code, x.search_count, x.search_sum = 4, BAND_MID, 0, 0
        elif s.mode == SEARCH and not busy:
            if not search_end:
                x.search_count, x.search_sum = s.search_count + 1, search_sum
            else:
                x.search_count, x.search_sum = 0, 0
                if s.search_bit > 0:
                    x.search_bit = s.search_bit - 1
                    x.search_code = search_kept | (1 << (s.search_bit - 1))
                else:
                    x.search_code = search_kept

        # trim
        if restart and s.trim_request:
            x.trim_fail = 0
        if enter_trim:
            x.trim_state, x.trim_code, x.trim_rail = TRIM_LOW_END, 0, RAIL_HIGH
            x.trim_count, x.trim_sum, x.trim_low, x.trim_high = 0, 0, 0, DAC_TOP
        elif s.mode == TRIM and not busy:
            if not trim_window_end:
                x.trim_count, x.trim_sum = s.trim_count + 1, trim_sum
            elif s.trim_rail == RAIL_HIGH:
                x.trim_count, x.trim_sum, x.trim_rail = 0, trim_sum, RAIL_LOW
            else:
                x.trim_count, x.trim_sum, x.trim_rail = 0, 0, RAIL_HIGH
                x.trim_low, x.trim_high = low, high
                x.trim_low_difference, x.trim_high_difference = low_difference, high_difference
                if trim_finished:
                    x.trim_state, x.trim_code, x.trim_rail = TRIM_IDLE, trim_result, RAIL_MIDDLE
                    x.trim_fail = int(s.trim_state == TRIM_HIGH_END and trim_ends_agree)
                elif s.trim_state == TRIM_LOW_END:
                    x.trim_state, x.trim_code = TRIM_HIGH_END, DAC_TOP
                else:
                    x.trim_state, x.trim_code = TRIM_BISECT, (low + high) >> 1

        # acquire and track: the band and the settle state
        if restart:
            x.band_fail = 0
        elif preset:
            codes = registers[PRESET_CODES]
            x.band, x.units = codes & 0x1F, (codes >> 5) & 0x7
            x.steps_measured, x.up_valid, x.down_valid, x.band_fail = 0, 0, 0, 0
        elif search_last:
            x.band = search_kept
            x.units = self.units_table[search_kept]
            x.steps_measured, x.up_valid, x.down_valid = 0, 0, 0
        elif s.mode == ACQUIRE and acquire_fail:
            x.band_fail = 1
        elif s.mode == ACQUIRE:
            x.pin_count = (s.pin_count + 1) & 31 if saturated else 0
            x.slip_sum = slip_sum
            if action in ("move", "shift"):
                x.band, x.phase, x.gear, x.gear_count = target_band, GEARING, 0, 0
                x.pin_count, x.slip_sum = 0, 0
            elif action == "visit":
                x.band, x.phase, x.gear, x.gear_count = target_band, target_phase, FIRST_SHORT_GEAR, 0
                x.pin_count, x.slip_sum = 0, 0
            elif action == "return":
                x.band, x.phase, x.gear, x.gear_count = target_band, RETURN, RETURN_GEAR, 0
                x.pin_count, x.slip_sum = 0, 0
            elif action == "regear":
                x.band, x.phase, x.gear, x.gear_count = target_band, GEARING, 0, 0
                x.pin_count, x.slip_sum = 0, 0
            elif not gear_end:
                x.gear_count = s.gear_count + 1
            elif not last_gear:
                x.gear, x.gear_count, x.slip_sum = s.gear + 1, 0, 0
            if settled and not short and action == "visit":
                x.steps_measured, x.up_valid, x.down_valid = 1, 0, 0
                x.home_band, x.home_accumulator = s.band, accumulator
                x.visit_down = int(visit_down)
            elif settled and not short and action == "done" and not s.steps_measured:
                x.steps_measured, x.up_valid, x.down_valid = 1, 0, 0
            measured = int(settled and neighbour_valid and not abandon)
            if (settled or abandon) and s.phase == UP:
                x.up_step, x.up_valid = max(s.home_accumulator - accumulator, 0), measured
            elif (settled or abandon) and s.phase == DOWN:
                x.down_step, x.down_valid = max(accumulator - s.home_accumulator, 0), measured
        elif s.mode == TRACK and track_move and not loss:
            x.band = s.band + track_move
            x.settling, x.moved_up, x.gear, x.gear_count = 1, int(track_move > 0), TRACK_GEAR, 0
            x.home_accumulator = accumulator
        elif s.mode == TRACK and s.settling:
            if settled:
                # a settle that did not end quiet keeps the step it had
                x.settling, x.steps_measured = 0, 1
                if s.moved_up and neighbour_valid:
                    x.up_step, x.up_valid = max(s.home_accumulator - accumulator, 0), 1
                elif neighbour_valid:
                    x.down_step, x.down_valid = max(accumulator - s.home_accumulator, 0), 1
            elif gear_end:
                x.gear, x.gear_count = s.gear + 1, 0
            else:
                x.gear_count = s.gear_count + 1
        if s.mode == ACQUIRE or (s.mode == TRACK and s.settling):
            x.gear_balance, x.gear_steady = gear_balance, int(gear_steady)
            if window_start:
                x.gear_code = code
        if enter_acquire or enter_track:
            x.settling = 0
        if enter_acquire:
            x.phase, x.gear, x.gear_count, x.pin_count, x.slip_sum = GEARING, 0, 0, 0, 0

        # lock_det: the quiet last gear that ends acquisition is the first clean window
        if busy or enter_track:
            x.window_count, x.clean_windows, x.saturated_count, x.lock = 0, 0, 0, 0
            x.blank_count = 0
            if enter_track and not preset and quiet:
                x.clean_windows = 1
        elif s.mode == TRACK:
            x.blank_count = min(s.blank_count + 1, BLANK_CYCLES)
            x.saturated_count = 0 if loss or not saturated else (s.saturated_count + 1) & 31
            x.window_count = 0 if window_last else s.window_count + 1
            x.balance, x.window_clean = balance, int(window_clean)
            x.window_term, x.window_long = window_term, int(window_long)
            if window_first:
                x.window_code = code
            if window_last:
                x.clean_windows = min(s.clean_windows + 1, LOCK_WINDOWS) if clean else 0
            if loss:
                x.lock = 0
            elif lock_set:
                x.lock = 1

        # regs: bus write, then the trim result
        x.restart = x.trim_request = x.preset_request = 0
        if self.pending_write is not None:
            address, value = self.pending_write
            if address == RATIO:
                if 12 <= value <= 15:
                    x.registers[RATIO] = value
                    x.restart = 1
                else:
                    x.n_error = 1
            elif address == COMMAND:
                x.restart = int(bool(value & COMMAND_RESTART))
                x.trim_request = int(bool(value & COMMAND_TRIM))
                x.preset_request = int(bool(value & COMMAND_PRESET))
            elif address == STATUS:
                if value & STATUS_N_ERROR:
                    x.n_error = 0
            elif address in WRITE_MASKS:
                x.registers[address] = value & WRITE_MASKS[address]
                if address == TRIM_12 + n - 12:
                    x.restart = 1
        if trim_finished and not busy:
            x.registers[TRIM_12 + n - 12] = trim_result

        self.dlf.edge(bb, ki, kp, load, preset_value)
        self.state = x
        self.pending_write = None
        return self.outputs()
