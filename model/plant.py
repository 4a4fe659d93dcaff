"""One reference cycle of DCO, divider and detector.

The logic is called on each rising edge of clk_ref and returns the codes for
the cycle. Plant.cycle(codes) then runs the analog side from the previous
falling edge of the reference to this cycle's falling edge:

    tail of the last cycle    DCO at the old codes and pb, up to the rising edge
    rising edge               new codes, with the fine bank's kick
    first half                DCO at the new codes and the old pb
    falling edge              the retiming flop passes the detector's bit to pb
                              (with its kick), and the Gray counter is captured

It returns Cycle(bb, count, error): the retimed bit that the logic samples on
the next rising edge, the number of divider edges counted up to the falling
edge, and the lag t_div - t_ref of the divider edge nearest the reference
edge (None when no divider edge fell within the half periods either side).

CODES needs the attributes en, coarse, fine, prop, dac and rail_step, as the
control logic drives them; Codes below is one such. A low en holds the ring
and the divider. The divide ratio N is the attribute ratio. Supply volts,
temperature, DCO timing noise (seconds added to the DCO's edges in the tail
and in the first half, positive delays them) and the reference edge's jitter
(seconds, positive late) can be given for each cycle. With trace set to a
list, every stretch of constant frequency is appended to it as (start time,
DCO phase in cycles, frequency).
"""

from collections import namedtuple
from dataclasses import dataclass

REFERENCE_HZ = 48e6

Cycle = namedtuple("Cycle", "bb count error")


@dataclass
class Codes:
    en: int = 1
    coarse: int = 16
    fine: int = 128
    prop: int = 1
    dac: int = 64
    rail_step: int = 0b01


class Plant:
    def __init__(self, dco, detector, ratio=14, reference_hz=REFERENCE_HZ, supply=None,
                 temperature=None, first_edge=0.5):
        """FIRST_EDGE is the DCO phase, in cycles, from the first rising edge with en high to the first divider edge."""
        if not 12 <= ratio <= 15:
            raise ValueError(f"divide ratio {ratio} outside 12 to 15")
        if not reference_hz > 0:
            raise ValueError(f"reference frequency {reference_hz!r} is not positive")
        self.dco = dco
        self.detector = detector
        self.ratio = ratio
        self.period = 1 / reference_hz
        self.supply = dco.rail + dco.rail_levels[0b01] if supply is None else float(supply)
        self.temperature = dco.temperature if temperature is None else float(temperature)

        self.index = 0
        self.now = -self.period / 2
        self.phase = 0.0
        self.next_edge = float(first_edge)
        self.count = 0
        self.pb = 0
        self.sampled = 0
        self.codes = None
        self.edges = []
        self.periods = {}
        self.gains = {}
        self.trace = None

    def frequency(self, codes, pb, supply, temperature):
        # the table lookups dominate a cycle, so their results are kept for the run
        key = (codes.coarse, codes.fine, codes.prop, pb)
        period = self.periods.get(key)
        if period is None:
            period = self.periods[key] = self.dco.period(*key)
        key = (codes.dac, codes.rail_step, supply, temperature)
        gain = self.gains.get(key)
        if gain is None:
            if len(self.gains) > 4096:
                self.gains.clear()
            rail = self.dco.rail_voltage(supply, codes.rail_step)
            gain = self.gains[key] = self.dco.gain(codes.dac, rail, temperature)
        return gain / period

    def run(self, codes, until, noise, supply, temperature):
        """DCO phase from now to UNTIL, keeping the times of divider edges passed."""
        if codes is None or not codes.en:
            self.now = until
            return
        frequency = self.frequency(codes, self.pb, supply, temperature)
        self.phase -= noise * frequency
        if self.trace is not None:
            self.trace.append((self.now, self.phase, frequency))
        while self.phase + frequency * (until - self.now) >= self.next_edge:
            edge = self.now + (self.next_edge - self.phase) / frequency
            self.edges.append(edge)
            self.count += 1
            self.next_edge += self.ratio
        self.phase += frequency * (until - self.now)
        self.now = until

    def kick(self, codes, shift, supply, temperature):
        """Delay the ring by SHIFT seconds at the frequency that follows."""
        if shift and codes.en:
            self.phase -= shift * self.frequency(codes, self.pb, supply, temperature)

    def cycle(self, codes, supply=None, temperature=None, dco_noise=(0.0, 0.0), ref_jitter=0.0):
        supply = self.supply if supply is None else supply
        temperature = self.temperature if temperature is None else temperature
        rise = self.index * self.period + ref_jitter
        fall = rise + self.period / 2
        if not rise >= self.now:
            raise ValueError(f"reference jitter {ref_jitter!r} moves the edge before the last falling edge")

        # tail of the last cycle, then the new codes
        self.edges = []
        self.run(self.codes, rise, dco_noise[0], supply, temperature)
        if self.codes is not None and codes.en and self.codes.en:
            self.kick(codes, self.dco.fine_kick(self.codes.fine, codes.fine), supply, temperature)
        self.codes = codes

        # first half
        self.run(codes, fall, dco_noise[1], supply, temperature)

        # the sampler keeps the reference level at the last divider edge
        if self.edges:
            self.sampled = self.detector.decide(self.edges[-1] - rise)
        bb = self.sampled
        shift = self.dco.pb_kick(self.pb, bb, codes.prop)
        self.pb = bb
        self.kick(codes, shift, supply, temperature)

        error = min((edge - rise for edge in self.edges), key=abs) if self.edges else None
        self.index += 1
        return Cycle(bb, self.count, error)
