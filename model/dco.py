"""The DCO's frequency from its codes, interpolated from a table of transistor runs.

A table is a dict (or a TOML file) with these keys, all in SI units:

    corner             name of the corner it was measured at
    temperature        degrees C of the band table
    rail               rail volts of the band table
    dac                trim DAC code of the band table
    band_fast_hz       32 frequencies, one a coarse code, at fine code 0
    band_slow_hz       32 frequencies, one a coarse code, at fine code 255
    fine_codes         fine codes from 0 to 255, increasing
    fine_shape         share of the band's period span at each of fine_codes (0 then 1 at the ends)
    unit_period_s      periods, increasing, at which one proportional unit was measured
    unit_step_s        period that one unit adds with pb low, at each of unit_period_s
    dac_codes          trim DAC codes, increasing
    dac_gain           frequency at each DAC code over that at the table's own code, nominal rail
    dac_pushing        normalised pushing (df/f)/(dV/V) of the rail at each DAC code
    temperatures       degrees C, increasing
    temperature_gain   frequency at each temperature over that at the table's own temperature
    rail_levels        rail volts below the supply for each rail_step code, keys "0", "1" and "3"
    kicks              dict of edge shifts in seconds (positive delays the DCO):
                       pb_rise, pb_fall, fine_lsb_up, fine_lsb_down, fine_all_up, fine_all_down

Band frequencies are taken with every proportional unit off (pb high). The
period of a code is the band's fine-0 period plus its span times the fine
shape, plus one unit step for each unit on while pb is low. The DAC, rail and
temperature then scale the frequency, with one factor each for every band.
Frequencies between table points are interpolated linearly, and a code or a
temperature outside the table raises ValueError.
"""

import math
import tomllib
from bisect import bisect_right
from pathlib import Path

COARSE_CODES = 32
FINE_TOP = 255
DAC_TOP = 127
PROP_TOP = 7
RAIL_STEPS = (0b00, 0b01, 0b11)
KICKS = ("pb_rise", "pb_fall", "fine_lsb_up", "fine_lsb_down", "fine_all_up", "fine_all_down")


class TableError(ValueError):
    pass


def _increasing(name, values, length=2):
    values = [float(value) for value in values]
    if len(values) < length:
        raise TableError(f"{name} has {len(values)} entries, at least {length} needed")
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"{name} holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TableError(f"{name} does not increase")
    return values


def _finite(name, values, length):
    values = [float(value) for value in values]
    if len(values) != length:
        raise TableError(f"{name} has {len(values)} entries, {length} expected")
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"{name} holds a value that is not finite")
    return values


def interpolate(x, xs, ys, name):
    """Linear interpolation of YS at X, refusing X outside XS."""
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{name} {x!r} outside the table's {xs[0]!r} to {xs[-1]!r}")
    index = min(bisect_right(xs, x), len(xs) - 1)
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def _code(name, value, top):
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
        raise ValueError(f"{name} code {value!r} outside 0 to {top}")
    return int(value)


class Dco:
    def __init__(self, table):
        self.table = table
        try:
            self.corner = str(table["corner"])
            self.temperature = float(table["temperature"])
            self.rail = float(table["rail"])
            self.dac = _code("table dac", table["dac"], DAC_TOP)
            fast = _finite("band_fast_hz", table["band_fast_hz"], COARSE_CODES)
            slow = _finite("band_slow_hz", table["band_slow_hz"], COARSE_CODES)
            self.fine_codes = _increasing("fine_codes", table["fine_codes"])
            self.fine_shape = _finite("fine_shape", table["fine_shape"], len(self.fine_codes))
            self.unit_period = _increasing("unit_period_s", table["unit_period_s"], 1)
            self.unit_step = _finite("unit_step_s", table["unit_step_s"], len(self.unit_period))
            self.dac_codes = _increasing("dac_codes", table["dac_codes"])
            self.dac_gain = _finite("dac_gain", table["dac_gain"], len(self.dac_codes))
            self.dac_pushing = _finite("dac_pushing", table["dac_pushing"], len(self.dac_codes))
            self.temperatures = _increasing("temperatures", table["temperatures"])
            self.temperature_gain = _finite("temperature_gain", table["temperature_gain"],
                                            len(self.temperatures))
            self.rail_levels = {int(key): float(value) for key, value in table["rail_levels"].items()}
            self.kicks = {name: float(table["kicks"][name]) for name in KICKS}
        except KeyError as missing:
            raise TableError(f"table lacks {missing}") from None

        if any(value <= 0 for value in fast + slow):
            raise TableError("band frequencies must be positive")
        if any(f <= s for f, s in zip(fast, slow)):
            raise TableError("a band is not faster at fine code 0 than at fine code 255")
        if self.fine_codes[0] != 0 or self.fine_codes[-1] != FINE_TOP:
            raise TableError("fine_codes must run from 0 to 255")
        if self.fine_shape[0] != 0 or self.fine_shape[-1] != 1:
            raise TableError("fine_shape must run from 0 to 1")
        if any(later < earlier for earlier, later in zip(self.fine_shape, self.fine_shape[1:])):
            raise TableError("fine_shape falls somewhere, so the fine code is not monotonic")
        if any(step <= 0 for step in self.unit_step):
            raise TableError("a proportional unit must lengthen the period with pb low")
        if sorted(self.rail_levels) != list(RAIL_STEPS):
            raise TableError(f"rail_levels needs the steps {RAIL_STEPS}")
        if not self.temperatures[0] <= self.temperature <= self.temperatures[-1]:
            raise TableError("the table's temperature lies outside its temperature range")
        if not all(math.isfinite(value) for value in self.kicks.values()):
            raise TableError("a kick is not finite")

        self.fast_period = [1 / value for value in fast]
        self.span = [1 / s - 1 / f for f, s in zip(fast, slow)]
        # the table's own point must read back as measured
        self.dac_norm = interpolate(self.dac, self.dac_codes, self.dac_gain, "table dac")
        self.temperature_norm = interpolate(self.temperature, self.temperatures,
                                            self.temperature_gain, "table temperature")

    @classmethod
    def from_file(cls, path):
        with open(Path(path), "rb") as handle:
            return cls(tomllib.load(handle))

    def band_period(self, coarse, fine):
        """Period of a bank setting with every proportional unit off."""
        coarse = _code("coarse", coarse, COARSE_CODES - 1)
        fine = _code("fine", fine, FINE_TOP)
        shape = interpolate(fine, self.fine_codes, self.fine_shape, "fine")
        return self.fast_period[coarse] + self.span[coarse] * shape

    def unit(self, period):
        """Period step of one proportional unit at a given unloaded period.

        Between the measured periods the step is interpolated, and beyond them
        it holds the nearest one, as a fixed capacitance on the ring does.
        """
        if len(self.unit_period) == 1:
            return self.unit_step[0]
        clamped = min(max(period, self.unit_period[0]), self.unit_period[-1])
        return interpolate(clamped, self.unit_period, self.unit_step, "period")

    def period(self, coarse, fine, prop=0, pb=1):
        """Period without the DAC, rail and temperature factors."""
        prop = _code("prop", prop, PROP_TOP)
        base = self.band_period(coarse, fine)
        if pb or not prop:
            return base
        return base + prop * self.unit(base)

    def gain(self, dac=None, rail=None, temperature=None):
        """Frequency factor of the DAC code, rail volts and temperature against the table's own."""
        dac = self.dac if dac is None else _code("dac", dac, DAC_TOP)
        rail = self.rail if rail is None else float(rail)
        temperature = self.temperature if temperature is None else float(temperature)
        factor = interpolate(dac, self.dac_codes, self.dac_gain, "dac") / self.dac_norm
        pushing = interpolate(dac, self.dac_codes, self.dac_pushing, "dac")
        factor *= 1 + pushing * (rail - self.rail) / self.rail
        factor *= interpolate(temperature, self.temperatures, self.temperature_gain,
                              "temperature") / self.temperature_norm
        return factor

    def frequency(self, coarse, fine, prop=0, pb=1, dac=None, rail=None, temperature=None):
        """Frequency in Hz. DAC, rail and temperature default to the table's own."""
        return self.gain(dac, rail, temperature) / self.period(coarse, fine, prop, pb)

    def rail_voltage(self, supply, rail_step):
        """Rail volts for a supply voltage and a rail_step code (0b00 low, 0b01 middle, 0b11 high)."""
        if rail_step not in self.rail_levels:
            raise ValueError(f"rail step {rail_step!r} is not a rail level")
        return float(supply) - self.rail_levels[rail_step]

    def fine_kick(self, before, after):
        """Edge shift in seconds when the fine code steps from BEFORE to AFTER.

        The shift grows with the switches that toggle, so it is interpolated
        between the measured least significant bit alone (weight 1) and every
        bit at once (weight 255) by the binary weight of the bits toggled.
        """
        if before == after:
            return 0.0
        toggled = _code("fine", before, FINE_TOP) ^ _code("fine", after, FINE_TOP)
        way = "up" if after > before else "down"
        lsb, every = self.kicks[f"fine_lsb_{way}"], self.kicks[f"fine_all_{way}"]
        return lsb + (every - lsb) * (toggled - 1) / (FINE_TOP - 1)

    def pb_kick(self, before, after, prop):
        """Edge shift in seconds when pb changes with PROP units switched."""
        if bool(before) == bool(after) or not prop:
            return 0.0
        return prop * self.kicks["pb_rise" if after else "pb_fall"]


def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise TableError(f"{value!r} can't be written to a table")
        return repr(float(value))
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise TableError(f"{value!r} of type {type(value).__name__} can't be written to a table")


def table_text(table, first_line):
    """TOML text of a table, with FIRST_LINE as its opening comment."""
    plain = [f"{key} = {_toml_value(value)}" for key, value in table.items() if not isinstance(value, dict)]
    nested = []
    for key, value in table.items():
        if isinstance(value, dict):
            nested += ["", f"[{key}]"]
            nested += [f'"{name}" = {_toml_value(item)}' if name[0].isdigit() else f"{name} = {_toml_value(item)}"
                       for name, item in value.items()]
    return "\n".join([f"# {first_line}", *plain, *nested, ""])
