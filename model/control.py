"""Bit-true twin of the control logic in rtl/, one call per rising edge of clk_ref."""

ACCUMULATOR_BITS = 20
FRACTION_BITS = 12
TOP = (1 << ACCUMULATOR_BITS) - 1
FRACTION_MASK = (1 << FRACTION_BITS) - 1
FINE_TOP = 255
MID = 1 << (ACCUMULATOR_BITS - 1)


def clamp(value, low, high):
    return low if value < low else high if value > high else value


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
