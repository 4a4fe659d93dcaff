"""Closed loop of the RTL in Icarus, its twin and the model's plant, one reference cycle a step."""

import random
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402
from cocotb.clock import Clock  # noqa: E402
from cocotb.triggers import FallingEdge, RisingEdge, Timer  # noqa: E402

from model import control  # noqa: E402
from model.bbpd import Detector  # noqa: E402
from model.dco import Dco  # noqa: E402
from model.plant import Plant  # noqa: E402

# simulator half period in ps; the plant keeps its own exact 48 MHz
HALF_PS = 10416
PERIOD_PS = 2 * HALF_PS
SETTLED_PS = 1000
PULSE_PS = 200
EARLIEST_PS = 300
LATEST_PS = HALF_PS - 400
TABLES = ROOT / "tests" / "cases"

OUTPUTS = ("en", "coarse", "fine", "prop", "dac", "rail_step", "ratio", "lock")


def dco_table(corner, **changes):
    """The model's synthetic DCO of a corner, with table entries replaced."""
    dco = Dco.from_file(TABLES / f"dco_{corner}.toml")
    if not changes:
        return dco
    table = dict(dco.table)
    table.update(changes)
    return Dco(table)


@dataclass
class Step:
    """What one cycle saw: the twin's outputs, the plant's phase error and the mode."""
    cycle: int
    outputs: control.Outputs
    error: float | None
    mode: int
    accumulator: int
    state: control.State


class Harness:
    """Drives the RTL and the twin with the same stimulus and compares them every cycle."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.failures = 0
        self.notes = []
        self.twin = None
        self.plant = None
        self.bb = 0
        self.count = 0
        self.cycle_index = 0
        self.writes = []
        self.random = random.Random(1)
        self.noise = 0.0
        self.hold_until_track = False
        self.tracked = False
        self.history = []

    # bookkeeping

    def check(self, condition, what):
        self.checks += 1
        if not condition:
            self.failures += 1
            if len(self.notes) < 8:
                self.notes.append(f"cycle {self.cycle_index}: {what}")
        return bool(condition)

    # set-up

    async def reset(self, registers=None, dco=None, ratio=None, seed=1, noise=1e-12,
                    detector_width=2e-12, first_edge=0.5, reference_hz=48e6, power_on=True,
                    in_reset=None):
        """Reset the RTL, write REGISTERS over the port, and start a twin that holds them.

        Without POWER_ON only rst_n is pulsed, and the trim codes stay. IN_RESET
        holds writes made after por_n rises and while rst_n is still low.
        """
        dut = self.dut
        self.random = random.Random(seed)
        self.noise = noise
        dut.rst_n.value = 0
        if power_on:
            dut.por_n.value = 0
        dut.bb.value = 0
        dut.div.value = 0
        dut.we.value = 0
        dut.addr.value = control.STATUS
        dut.wdata.value = 0
        await Timer(3 * PERIOD_PS, "ps")
        await FallingEdge(dut.clk_ref)
        dut.por_n.value = 1

        if power_on or self.twin is None:
            self.twin = control.Control()
        else:
            self.twin.reset()

        # one write a cycle, taken at the rising edge
        for address, value in (in_reset or {}).items():
            dut.we.value = 1
            dut.addr.value = address
            dut.wdata.value = value
            self.twin.write_in_reset(address, value)
            await FallingEdge(dut.clk_ref)
        dut.we.value = 0
        dut.addr.value = control.STATUS
        dut.wdata.value = 0
        dut.rst_n.value = 1
        self.bb = 0
        self.count = 0
        self.cycle_index = 0
        self.history = []
        self.tracked = False
        n = (registers or {}).get(control.RATIO, 12)
        if dco is not None:
            self.plant = Plant(dco, Detector(0.0, detector_width, seed), ratio=ratio or n,
                               reference_hz=reference_hz, first_edge=first_edge)
        else:
            self.plant = None
        self.writes = [(address, value) for address, value in (registers or {}).items()]

    def write(self, address, value):
        self.writes.append((address, value))

    # one reference cycle

    async def step(self, bb=None, count=None, edges_ps=None, late_edges_ps=None, plant_options=None):
        """One rising edge of clk_ref.

        Without BB and COUNT the plant closes the loop. Directed cycles give the
        bit for the next edge, the divider count at the coming falling edge,
        the divider edges before that falling edge and those after it, both in
        ps after this rising edge.
        """
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        await Timer(SETTLED_PS, "ps")

        outputs = self.twin.cycle(self.bb, self.count)
        self.compare(outputs)
        self.cycle_index += 1

        error = None
        if count is None:
            codes = outputs
            self.tracked = self.tracked or self.twin.state.mode == control.TRACK
            if self.hold_until_track and not self.tracked:
                codes = replace(outputs, en=0)
            if self.plant is not None:
                self.plant.ratio = 8 + outputs.ratio
                options = dict(plant_options or {})
                options.setdefault("dco_noise", (self.random.gauss(0, self.noise),
                                                 self.random.gauss(0, self.noise)))
                rise = self.plant.index * self.plant.period
                result = self.plant.cycle(codes, **options)
                edges_ps = [(edge - rise) * 1e12 for edge in self.plant.edges]
                bb, count, error = result.bb, result.count, result.error
            else:
                bb, count, edges_ps = self.bb, self.count, []

        # divider edges of this half cycle; those of the tail go just after the
        # rising edge, which the falling-edge capture cannot tell apart
        now = SETTLED_PS
        earliest = EARLIEST_PS
        for edge in sorted(edges_ps or []):
            at = round(max(min(max(edge, earliest), LATEST_PS), now))
            if at > now:
                await Timer(at - now, "ps")
            dut.div.value = 1
            await Timer(PULSE_PS, "ps")
            dut.div.value = 0
            now = at + PULSE_PS
            earliest = now + PULSE_PS

        await FallingEdge(dut.clk_ref)
        await Timer(SETTLED_PS, "ps")
        self.bb, self.count = bb, count
        dut.bb.value = bb

        dut.we.value = 0
        dut.addr.value = control.STATUS
        if self.writes:
            address, value = self.writes.pop(0)
            dut.we.value = 1
            dut.addr.value = address
            dut.wdata.value = value
            self.twin.write(address, value)

        for edge in late_edges_ps or []:
            delay = round(edge) - (HALF_PS + SETTLED_PS)
            if not 0 < delay < HALF_PS - SETTLED_PS + PULSE_PS:
                raise ValueError(f"late divider edge at {edge} ps")
            cocotb.start_soon(self.pulse(delay))

        step = Step(self.cycle_index, outputs, error, self.twin.state.mode, self.twin.dlf.accumulator,
                    self.twin.state)
        self.history.append(step)
        return step

    async def pulse(self, delay):
        await Timer(delay, "ps")
        self.dut.div.value = 1
        await Timer(PULSE_PS, "ps")
        self.dut.div.value = 0

    def compare(self, outputs):
        dut = self.dut
        for name in OUTPUTS:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                self.check(False, f"{name} is unknown")
                continue
            self.check(int(value) == getattr(outputs, name),
                       f"{name} {int(value)} against the twin's {getattr(outputs, name)}")
        if int(dut.we.value) == 0 and int(dut.addr.value) == control.STATUS:
            value = dut.rdata.value
            self.check(value.is_resolvable and int(value) == outputs.status,
                       f"status {value} against the twin's {outputs.status:#06x}")

    async def run(self, cycles, until=None, **options):
        """Up to CYCLES closed-loop cycles, or until UNTIL(step) holds; returns the last step."""
        step = None
        for _ in range(cycles):
            step = await self.step(**options)
            if until is not None and until(step):
                break
        return step

    async def read(self, address):
        """A register as the RTL and the twin read it between two edges."""
        dut = self.dut
        if int(dut.we.value) or self.writes:
            raise RuntimeError("a register read while a write is pending")
        dut.addr.value = address
        await Timer(1, "ps")
        value = dut.rdata.value
        rtl = int(value) if value.is_resolvable else None
        twin = self.twin.read(address)
        self.check(rtl == twin, f"register {address:#x} reads {rtl} against the twin's {twin}")
        dut.addr.value = control.STATUS
        await Timer(1, "ps")
        return rtl, twin


async def start_clock(dut):
    dut.clk_ref.value = 0
    Clock(dut.clk_ref, PERIOD_PS, unit="ps").start(start_high=False)
