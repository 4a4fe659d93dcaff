"""The bang-bang phase detector as a sign with an offset and a memory width.

Detector(offset, width, last).decide(lead) takes lead = t_div - t_ref in
seconds, the divider edge's lag behind the reference edge, and returns 1 when
the reference leads by more than the offset (the DCO must speed up), else 0.
Within width / 2 of the offset the output keeps the last decision, which
starts as LAST.
"""

import math


class Detector:
    def __init__(self, offset=0.0, width=0.0, last=0):
        self.offset = float(offset)
        self.width = float(width)
        if not math.isfinite(self.offset):
            raise ValueError(f"detector offset {offset!r} is not finite")
        if not math.isfinite(self.width) or self.width < 0:
            raise ValueError(f"memory width {width!r} must be finite and not negative")
        self.last = int(bool(last))

    @classmethod
    def from_thresholds(cls, rise, fall):
        """From the smallest lead that sets the output after lags and the largest that clears it
        after leads, in seconds.

        A fall above the rise, where the output toggles between the two, is
        taken as no width, because the model keeps no toggling band.
        """
        if not math.isfinite(rise) or not math.isfinite(fall):
            raise ValueError(f"thresholds {rise!r} and {fall!r} are not both finite")
        return cls((rise + fall) / 2, max(rise - fall, 0.0))

    def decide(self, lead):
        lead = float(lead)
        if not math.isfinite(lead):
            raise ValueError(f"lead {lead!r} is not finite")
        excess = lead - self.offset
        if abs(excess) >= self.width / 2:
            self.last = 1 if excess > 0 else 0
        return self.last
