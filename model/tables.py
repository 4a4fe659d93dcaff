"""A DCO table (see model.dco) from a few measured codes.

The coarse bank is binary, so the coarse code counts its capacitance, and a
band's fine-0 period is interpolated in the code between the codes measured
(0, 1, 2, 4, 8, 16 and 31). The period grows faster than the capacitance, so
no sum of single-bit steps would do. The fine span is interpolated the same
way between the bands where it was measured, and the fine code's shape is
measured in one band.
"""

import csv
from pathlib import Path

import numpy as np

from model.dco import COARSE_CODES, FINE_TOP, Dco, TableError

MEASURED = (0, 1, 2, 4, 8, 16, 31)
SPAN_BANDS = (0, 16, 31)


def band_periods(fast_hz):
    """Fine-0 periods of the 32 bands from FAST_HZ, a dict of frequency by coarse code 0, 1, 2, 4, 8, 16, 31."""
    missing = [code for code in MEASURED if code not in fast_hz]
    if missing:
        raise TableError(f"no fine-0 frequency for coarse codes {missing}")
    periods = [1 / fast_hz[code] for code in MEASURED]
    if any(later <= earlier for earlier, later in zip(periods, periods[1:])):
        raise TableError("a higher coarse code does not lengthen the period")
    return [float(value) for value in np.interp(range(COARSE_CODES), MEASURED, periods)]


def fine_spans(slow_hz, fast_hz):
    """Period span from fine 0 to 255 of the 32 bands, from the bands of SPAN_BANDS."""
    missing = [code for code in SPAN_BANDS if code not in slow_hz or code not in fast_hz]
    if missing:
        raise TableError(f"no fine span for coarse codes {missing}")
    spans = [1 / slow_hz[code] - 1 / fast_hz[code] for code in SPAN_BANDS]
    if any(span <= 0 for span in spans):
        raise TableError("fine code 255 is not slower than fine code 0 in a span band")
    return [float(value) for value in np.interp(range(COARSE_CODES), SPAN_BANDS, spans)]


def fine_shape(band_hz):
    """Codes and period shares of one band, from a dict of frequency by fine code with 0 and 255."""
    if 0 not in band_hz or FINE_TOP not in band_hz:
        raise TableError("the fine shape needs fine codes 0 and 255")
    codes = sorted(band_hz)
    low, high = 1 / band_hz[0], 1 / band_hz[FINE_TOP]
    if not high > low:
        raise TableError("fine code 255 is not slower than fine code 0")
    return [float(code) for code in codes], [(1 / band_hz[code] - low) / (high - low) for code in codes]


def table(corner, temperature, rail, dac, fast_hz, slow_hz, shape_hz, unit_period, unit_step,
          temperatures, temperature_gain, rail_levels, kicks, pushing=0.0):
    """The table, checked by building a Dco from it.

    PUSHING is the normalised pushing that the rail is given at every DAC
    code, because the band table is measured at one code only.
    """
    periods = band_periods(fast_hz)
    spans = fine_spans(slow_hz, fast_hz)
    codes, shares = fine_shape(shape_hz)
    content = {
        "corner": corner,
        "temperature": float(temperature),
        "rail": float(rail),
        "dac": int(dac),
        "band_fast_hz": [1 / period for period in periods],
        "band_slow_hz": [1 / (period + span) for period, span in zip(periods, spans)],
        "fine_codes": codes,
        "fine_shape": shares,
        "unit_period_s": [float(unit_period)],
        "unit_step_s": [float(unit_step)],
        "dac_codes": [0.0, 127.0],
        "dac_gain": [1.0, 1.0],
        "dac_pushing": [float(pushing), float(pushing)],
        "temperatures": [float(value) for value in temperatures],
        "temperature_gain": [float(value) for value in temperature_gain],
        "rail_levels": {str(key): float(value) for key, value in rail_levels.items()},
        "kicks": {name: float(value) for name, value in kicks.items()},
    }
    Dco(content)
    return content


def measured_pushing(path, ratio, span=1):
    """Pushing that a small rail tone sees at RATIO, from the pushing testbench's sweep.

    The sweep's rows are ratio, coarse, dac, vrail_v, f_hz and pushing_to_next,
    after any comment lines. The result is the chord (df/f)/(dV/V) from SPAN
    points below the sweep's middle point to SPAN points above it, V being the
    middle point's rail.
    """
    path = Path(path)
    if not path.exists():
        raise TableError(f"no pushing sweep {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    wanted = ("ratio", "vrail_v", "f_hz")
    if reader.fieldnames is None or any(name not in reader.fieldnames for name in wanted):
        raise TableError(f"{path} has no columns {', '.join(wanted)}")
    points = []
    for row in reader:
        try:
            if int(row["ratio"]) == ratio:
                points.append((float(row["vrail_v"]), float(row["f_hz"])))
        except (TypeError, ValueError):
            raise TableError(f"{path} has a row that does not parse: {row}") from None
    rails = np.array([point[0] for point in points])
    hz = np.array([point[1] for point in points])
    if rails.size < 2 * span + 1 or not np.all(np.isfinite(rails)) or not np.all(np.isfinite(hz)):
        raise TableError(f"{path} holds {rails.size} finite points at N = {ratio}, too few for a chord")
    if np.any(np.diff(rails) <= 0) or np.any(hz <= 0):
        raise TableError(f"{path} at N = {ratio} is not a sweep of rising rail and positive frequency")
    middle = rails.size // 2
    low, high = middle - span, middle + span
    return float((hz[high] - hz[low]) / hz[middle] / ((rails[high] - rails[low]) / rails[middle]))
