"""The bang-bang phase detector as a sign with an offset and a metastable width.

Detector(offset, width, last).decide(lead) takes lead = t_div - t_ref in
seconds, the divider edge's lag behind the reference edge, and returns 1 when
the reference leads by more than the offset (the DCO must speed up), else 0.
Within width / 2 of the offset the transistor sampler does not regenerate
before the retiming edge, and its output keeps the last decision, which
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
            raise ValueError(f"metastable width {width!r} must be finite and not negative")
        self.last = int(bool(last))

    @classmethod
    def from_thresholds(cls, rise, fall):
        """From the smallest lead that sets the output and the largest that clears it, in seconds."""
        if not math.isfinite(rise) or not math.isfinite(fall) or rise < fall:
            raise ValueError(f"thresholds {rise!r} and {fall!r} are not a rise at or above a fall")
        return cls((rise + fall) / 2, rise - fall)

    def decide(self, lead):
        lead = float(lead)
        if not math.isfinite(lead):
            raise ValueError(f"lead {lead!r} is not finite")
        excess = lead - self.offset
        if abs(excess) >= self.width / 2:
            self.last = 1 if excess > 0 else 0
        return self.last


def threshold(leads, changed, sign):
    """Lead between the largest that left the decision as it was and the smallest that changed it.

    CHANGED tells for each lead whether the decision changed from the state a
    large lead of the other sign left. SIGN is 1 where the leads set the
    output and -1 where they clear it.
    """
    if sign not in (1, -1) or len(leads) != len(changed):
        raise ValueError("threshold needs a sign of 1 or -1 and one flag a lead")
    kept = [sign * lead for lead, moved in zip(leads, changed) if not moved]
    moved = [sign * lead for lead, moved in zip(leads, changed) if moved]
    if not kept or not moved or max(kept) > min(moved):
        raise ValueError(f"the decisions do not change once over the leads {list(leads)} ({list(changed)})")
    return sign * (max(kept) + min(moved)) / 2
