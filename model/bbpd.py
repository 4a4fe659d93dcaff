"""The bang-bang phase detector as a sign with an offset and a metastable width.

Detector(offset, width, seed).decide(lead) takes lead = t_div - t_ref in seconds,
the divider edge's lag behind the reference edge, and returns 1 when the
reference leads by more than the offset (the DCO must speed up), else 0. Within
width / 2 of the offset the sampler may not resolve before the retiming edge,
and the bit is drawn at random from the detector's own seeded generator.
"""

import math
import random


class Detector:
    def __init__(self, offset=0.0, width=0.0, seed=1):
        self.offset = float(offset)
        self.width = float(width)
        if not math.isfinite(self.offset):
            raise ValueError(f"detector offset {offset!r} is not finite")
        if not math.isfinite(self.width) or self.width < 0:
            raise ValueError(f"metastable width {width!r} must be finite and not negative")
        self.random = random.Random(seed)

    @classmethod
    def from_figures(cls, figures, seed=1):
        """From the bbpd testbench's printed figures, bbpd.offset_ps and bbpd.meta_width_ps."""
        try:
            offset = figures["bbpd.offset_ps"] * 1e-12
            width = figures["bbpd.meta_width_ps"] * 1e-12
        except KeyError as missing:
            raise ValueError(f"detector figures lack {missing}") from None
        return cls(offset, width, seed)

    def decide(self, lead):
        lead = float(lead)
        if not math.isfinite(lead):
            raise ValueError(f"lead {lead!r} is not finite")
        excess = lead - self.offset
        if abs(excess) < self.width / 2:
            return self.random.getrandbits(1)
        return 1 if excess > 0 else 0
