"""Netlist pieces that the testbenches share: the DCO chain and its code sources."""

import functools
import numbers
import os
import re
from dataclasses import dataclass
from pathlib import Path

# rail_switch levels, as its step[1:0] code: thermometer, each bit adds a header segment
RAIL_STEP = {"low": 0b00, "middle": 0b01, "high": 0b11}


@dataclass
class Codes:
    coarse: int = 16
    fine: int = 128
    dac: int = 64
    step: int = RAIL_STEP["middle"]
    ratio: int = 14
    pb: int = 0
    # proportional units that pb switches, none in band search and trim
    prop: int = 0

    def check(self):
        if not 0 <= self.coarse <= 31:
            raise ValueError(f"coarse code {self.coarse} outside 0 to 31")
        if not 0 <= self.fine <= 255:
            raise ValueError(f"fine code {self.fine} outside 0 to 255")
        if not 0 <= self.dac <= 127:
            raise ValueError(f"dac code {self.dac} outside 0 to 127")
        if self.step not in RAIL_STEP.values():
            raise ValueError(f"rail step {self.step:02b} is not a rail level")
        if not 12 <= self.ratio <= 15:
            raise ValueError(f"divide ratio {self.ratio} outside 12 to 15")
        if not 0 <= self.prop <= 7:
            raise ValueError(f"proportional units {self.prop} outside 0 to 7")


# The codes leave flops of the logic, whose Q stage is this inverter's pair
# (nfet 0.65 um, hvt pfet 1 um); it lies between buf_1 and buf_2, the port
# buffers a flow would put in the flops' place.
DRIVER = "sky130_fd_sc_hd__inv_1"
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# A code that never switches in a run sees DRIVER's output resistance instead
# of the cell, from the slope of its output voltage between -1 and +1 uA of
# load in a dc sweep at tt, 1.8 V and 27 C (4.17 and 1.41 kohm).
HIGH_OHMS = "4.2k"
LOW_OHMS = "1.4k"


@functools.lru_cache(maxsize=None)
def kit_cell(name=DRIVER):
    """The subcircuit NAME, cut from the kit's standard-cell SPICE file."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    path = Path(root) / KIT_CELLS
    if not path.exists():
        raise RuntimeError(f"no standard-cell SPICE file at {path}")
    found = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b", path.read_text(), re.M | re.S)
    if not found:
        raise RuntimeError(f"{path} holds no subcircuit {name}")
    return found.group(0)


def driver(node, supply="vdd"):
    """DRIVER on SUPPLY with its output on NODE and its input on NODE_b."""
    return f"xdrive_{node} {node}_b 0 0 {supply} {supply} {node} {DRIVER}"


def driven(node, source, supply="vdd"):
    """NODE driven by DRIVER, whose input SOURCE (a source value) gives the inverted level."""
    return [f"v{node} {node}_b 0 {source}", driver(node, supply)]


def tied(node, level, supply="vdd"):
    """NODE held at a static logic LEVEL through DRIVER's output resistance."""
    if level:
        return f"r{node} {node} {supply} {HIGH_OHMS}"
    return f"r{node} {node} 0 {LOW_OHMS}"


# The operating point starts from the state that a low en holds. Without it,
# Newton once settled where the body of a res_xhigh_po in fine_bank held some
# 300 V, beyond which the kit's voltage coefficient makes it negative, with
# a_p at -0.23 V, and the ring never started.
HELD_RING = ".nodeset v(a_p)=0 v(a_n)={vdd} v(b_p)={vdd} v(b_n)=0"


def enable(release=True):
    """en from its driver, released at 0.5 ns or, without RELEASE, high throughout."""
    if release:
        return driven("en", "pwl(0 {vdd} 0.5n {vdd} 0.6n 0)") + [HELD_RING]
    return driven("en", "dc 0")


def bits(value, width):
    """MSB first, as the subcircuit ports list them."""
    return [(value >> index) & 1 for index in reversed(range(width))]


def bit_sources(prefix, value, width):
    """Static logic levels on nodes PREFIX<width-1> .. PREFIX0."""
    return [tied(f"{prefix}{index}", level) for index, level in zip(reversed(range(width)), bits(value, width))]


def bus(prefix, width):
    return " ".join(f"{prefix}{index}" for index in reversed(range(width)))


def dco_chain(vdd="vdd", pb="pb", buffer=True):
    """rail_switch, trim_dac, dco_core, both banks, outbuf and the divider that loads it.

    The banks' drivers sit on the DCO rail, so the trim sees their supply
    sensitivity together with the ring's. The ring nodes that outbuf leaves
    free carry ring_load, a copy of what outbuf presents to a_p. Without
    BUFFER, a_p carries ring_load too and the chain ends at the ring, which
    is how the DCO testbenches see it.
    """
    lines = [
        f"xrail {vdd} 0 vrail s1 s0 rail_switch",
        f"xdac vrail 0 {bus('d', 7)} vg trim_dac",
        f"xcore vrail 0 en vg {pb} {bus('pe', 3)} a_p a_n b_p b_n dco_core",
        f"xcoarse a_p a_n b_p b_n {bus('c', 5)} vrail 0 coarse_bank",
        f"xfine a_p a_n b_p b_n {bus('f', 8)} vrail 0 fine_bank",
    ]
    if buffer:
        lines += [f"xout {vdd} 0 a_p clk outbuf", "cclk clk 0 100f", f"xmmd {vdd} 0 clk p2 p1 p0 div mmd"]
    loaded = ("a_n", "b_p", "b_n") if buffer else ("a_p", "a_n", "b_p", "b_n")
    lines += [f"xload_{node} {vdd} 0 {node} ring_load" for node in loaded]
    return lines


def static_codes(codes):
    """Sources for every code input of the chain, the en release and pb."""
    codes.check()
    lines = []
    lines += bit_sources("c", codes.coarse, 5)
    lines += bit_sources("f", codes.fine, 8)
    lines += bit_sources("d", codes.dac, 7)
    lines += bit_sources("s", codes.step, 2)
    lines += bit_sources("p", codes.ratio - 8, 3)
    lines += bit_sources("pe", codes.prop, 3)
    lines.append(tied("pb", codes.pb))
    return lines


def corner_vdd():
    import os

    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise RuntimeError("SIGNOFF_VDD is not set; run this script through signoff")
    return float(value)


def code_levels(codes):
    """Source name and logic level of every code input, for one set of codes."""
    fields = [("c", 5, codes.coarse), ("f", 8, codes.fine), ("d", 7, codes.dac),
              ("s", 2, codes.step), ("p", 3, codes.ratio - 8), ("pe", 3, codes.prop)]
    levels = {}
    for prefix, width, value in fields:
        for index in range(width):
            levels[f"{prefix}{index}"] = (value >> index) & 1
    levels["pb"] = codes.pb
    return levels


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def supply_ends(supply, nominal):
    """Supply at the start and at the end of a run's window.

    None is the corner's own supply, a number holds, and a pair (begin, end)
    ramps linearly over the window.
    """
    if supply is None:
        return nominal, nominal
    if isinstance(supply, numbers.Real):
        return float(supply), float(supply)
    begin, end = supply
    return float(begin), float(end)


def stepped_sources(runs, changes, nominal, edge=100e-12, windows=None):
    """Drivers that hold each run's codes, and the supply, from its change time on.

    A code that changes is driven by DRIVER from an inverted PWL with EDGE
    long edges, and one that holds is tied. WINDOWS, one (begin, end) time pair
    a run, is needed only where a run ramps its supply, and places the ramp.
    """
    levels = [code_levels(codes) for codes, _ in runs]
    ends = [supply_ends(supply, nominal) for _, supply in runs]
    lines = []
    for node in levels[0]:
        if all(level[node] == levels[0][node] for level in levels):
            lines.append(tied(node, levels[0][node]))
            continue
        points = [(0, (1 - levels[0][node]) * nominal)]
        for when, before, after in zip(changes, levels, levels[1:]):
            if before[node] != after[node]:
                points += [(when, (1 - before[node]) * nominal), (when + edge, (1 - after[node]) * nominal)]
        lines += driven(node, pwl(points))

    points = [(0.0, ends[0][0])]
    for index, (begin, end) in enumerate(ends):
        if index and begin != ends[index - 1][1]:
            when = changes[index - 1]
            points += [(when, ends[index - 1][1]), (when + edge, begin)]
        if begin != end:
            if windows is None:
                raise ValueError(f"run {index} ramps its supply but no window times were given")
            start, stop = windows[index]
            points += [(start, begin), (stop, end)]
    kept = [points[0]]
    for time, value in points[1:]:
        if time > kept[-1][0]:
            kept.append((time, value))
        elif value != kept[-1][1]:
            raise ValueError(f"supply changes twice at {time!r} s")
    lines.append(f"vsup vdd 0 {pwl(kept)}")
    return lines


@dataclass
class Window:
    hz: float
    means: dict


def window_mean(t, v, start, stop):
    """Time average of V from START to STOP."""
    import numpy as np

    import measure

    t = measure.increasing("time", t, 2)
    v = measure.series("waveform", v, 2)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start!r} to {stop!r} lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def settle_times(runs, dac_settle, rail_settle):
    """Extra hold before each run's window, by what changed from the run before.

    A ramp that starts where the run before ended needs no hold.
    """
    times = [0.0]
    for (before, supply_before), (after, supply_after) in zip(runs, runs[1:]):
        if before.dac != after.dac:
            times.append(dac_settle)
        elif before.step != after.step or supply_ends(supply_before, 0.0)[1] != supply_ends(supply_after, 0.0)[0]:
            times.append(rail_settle)
        else:
            times.append(0.0)
    return times


def per_run(name, value, count):
    """VALUE for each of COUNT runs, from one value or from a sequence of COUNT."""
    if isinstance(value, numbers.Real):
        return [value] * count
    values = list(value)
    if len(values) != count:
        raise ValueError(f"{len(values)} values of {name} for {count} runs")
    return values


@dataclass
class Plan:
    begins: list
    lengths: list
    changes: list
    stop: float


def plan(runs, cycles, skip, slowest, start, dac_settle, rail_settle):
    """Window times of each run in one transient.

    Each window is long enough for SKIP + CYCLES + 1 cycles at SLOWEST Hz and
    opens after its run's settle time; the codes change at the start of that
    settle time, START seconds after the ring starts for the first run.
    """
    count = len(runs)
    cycles = per_run("cycles", cycles, count)
    skip = per_run("skip", skip, count)
    slowest = per_run("slowest", slowest, count)
    begins, lengths, changes = [], [], []
    clock = start
    for index, settle in enumerate(settle_times(runs, dac_settle, rail_settle)):
        if index:
            changes.append(clock)
        length = (skip[index] + cycles[index] + 1) / slowest[index]
        begins.append(clock + settle)
        lengths.append(length)
        clock += settle + length
    return Plan(begins, lengths, changes, clock)


def windows(header, netlist, folder, runs, name="freq", cycles=20, skip=4, slowest=450e6,
            start=100e-9, step=20e-12, probes=(), dac_settle=0.0, rail_settle=0.0, node="clk",
            exact=False, buffer=True):
    """Clock frequency (Hz) and the mean of every probe node for each (Codes, supply) run.

    A supply of None means the corner's own, and a pair (begin, end) ramps
    linearly over the run's window. The ring starts once, from en, and runs
    START seconds before the first window. Each run then holds its codes for a
    settle time (DAC_SETTLE after a DAC code change, RAIL_SETTLE after a rail
    step or a supply change) and then long enough for SKIP + CYCLES + 1 cycles
    at SLOWEST Hz. CYCLES, SKIP and SLOWEST can be given once or for each run.
    The first SKIP edges of a window are dropped, and the probes are averaged
    over the cycles that are counted. Every whole cycle left in the window is
    counted, or with EXACT only the first CYCLES of them. STEP is the largest
    time step, which moves the simulated frequency by a few 1e-4, so a bench
    that compares these figures with another transient must use that
    transient's step. Without BUFFER the chain ends at the ring (dco_chain).

    NODE is timed at half the run's supply. A pair of nodes (positive, negative)
    is timed instead where their difference crosses zero.
    """
    from pathlib import Path

    import measure
    from spice import control, include_lines, read_wrdata, run, transient

    if not runs:
        raise ValueError("no runs")
    for codes, _ in runs:
        codes.check()
    nominal = corner_vdd()
    cycles = per_run("cycles", cycles, len(runs))
    skip = per_run("skip", skip, len(runs))
    times = plan(runs, cycles, skip, slowest, start, dac_settle, rail_settle)
    spans = [(begin, begin + length) for begin, length in zip(times.begins, times.lengths)]

    timed = [node] if isinstance(node, str) else list(node)
    if len(timed) not in (1, 2):
        raise ValueError(f"node {node!r} is neither one node nor a pair")
    if "clk" in timed and not buffer:
        raise ValueError("clk is timed but the chain has no buffer")
    lines = [f"* dco frequency runs ({name})", include_lines(header, netlist, ["analog/mmd.sp"] if buffer else []),
             kit_cell()]
    # ngspice draws mismatch in the order of the instances, and a code that changes in
    # a run adds a driver, so the chain goes first to draw the same sample in every run
    lines += dco_chain(buffer=buffer)
    lines += enable()
    lines += stepped_sources(runs, times.changes, nominal, windows=spans)
    vectors = [f"v({item})" for item in dict.fromkeys(timed + list(probes))]
    body = transient(name, vectors, step, times.stop)
    run("\n".join(lines) + "\n" + control("\n".join(body)) + "\n.end\n", name, folder)

    wave = read_wrdata(Path(folder) / f"{name}.txt")
    signal = wave[f"v({timed[0]})"]
    if len(timed) == 2:
        signal = signal - wave[f"v({timed[1]})"]
    result = []
    for (begin, end), count, dropped, (_, supply) in zip(spans, cycles, skip, runs):
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        t, v = wave["time"][inside], signal[inside]
        level = sum(supply_ends(supply, nominal)) / 4 if len(timed) == 1 else 0.0
        hz = measure.frequency(t, v, level, skip=dropped, cycles=count if exact else None)
        edges = measure.crossings(t, v, level, "rise")[dropped:]
        if exact:
            edges = edges[:count + 1]
        means = {node: window_mean(t, wave[f"v({node})"][inside], edges[0], edges[-1]) for node in probes}
        result.append(Window(float(hz), means))
    return result


def frequencies(header, netlist, folder, runs, name="freq", cycles=20, skip=4, slowest=450e6,
                start=100e-9, step=20e-12, dac_settle=0.0, rail_settle=0.0, node="clk", exact=False,
                buffer=True):
    """Clock frequency (Hz) for each (Codes, supply) run, in one transient (see windows)."""
    return [window.hz for window in windows(header, netlist, folder, runs, name, cycles, skip, slowest,
                                            start, step, (), dac_settle, rail_settle, node, exact, buffer)]
