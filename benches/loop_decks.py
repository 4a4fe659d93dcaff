"""Decks of the loop testbench: the whole transistor loop and the settling run."""

import numbers
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import decks  # noqa: E402
import icarus  # noqa: E402
from spice import include_lines  # noqa: E402

BENCHES = Path(__file__).resolve().parent
START_WRAPPER = BENCHES / "logic" / "cuave_ctrl_start.sv"
BEHAVIOURAL = [BENCHES / "behavioural" / "dco_divider.sv", BENCHES / "behavioural" / "loop_behavioural.sv"]
PERIODS_FILE = "dco_periods.hex"

REFERENCE_HZ = 48e6
REFERENCE_EDGE = 200e-12
SOURCE_OHMS = 50

# about the clock-to-output of the synthesised flops at tt
LOGIC_DELAY = 300e-12
CODE_EDGE = 100e-12

CODE_NODES = ["lock", "p2", "p1", "p0", "s1", "s0"] + [f"d{bit}" for bit in range(6, -1, -1)] \
    + ["pe2", "pe1", "pe0"] + [f"f{bit}" for bit in range(7, -1, -1)] + [f"c{bit}" for bit in range(4, -1, -1)] \
    + ["en"]


class LogicError(RuntimeError):
    pass


def logic_parameters(preset):
    """Wrapper parameters from a preset (dict with ratio, coarse, units, accumulator, dac, ki_unit)."""
    return {"N": preset["ratio"], "BAND": preset["coarse"], "UNITS": preset["units"],
            "ACCUMULATOR": preset["accumulator"], "DAC": preset["dac"], "KI_UNIT": preset["ki_unit"]}


def banner(parameters):
    return ("cuave_ctrl_start loaded: N {N} band {BAND} units {UNITS} accumulator {ACCUMULATOR:05x}"
            " dac {DAC} ki_unit {KI_UNIT}").format(**parameters)


def compile_logic(folder, top, parameters, extra=(), iverilog="iverilog"):
    """TOP with its parameters as a .vvp file in FOLDER."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{top}.vvp"
    command = [iverilog, "-g2012", "-s", top, "-o", str(target)]
    for name, value in parameters.items():
        command += ["-P", f"{top}.{name}={value}"]
    command += [str(path) for path in icarus.sources(folder) + [START_WRAPPER, *extra]]
    try:
        status = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LogicError(f"{iverilog} is not on PATH") from None
    if status.returncode != 0 or not target.exists():
        raise LogicError(f"iverilog failed (exit {status.returncode}):\n{status.stderr}")
    return target


def check_log(log, parameters):
    """Raise LogicError unless the log shows the logic loaded as built and no wrapper error."""
    lowered = log.lower()
    for marker in ("unable to open input file", "mismatched xspice/co-simulator", "cannot open"):
        if marker in lowered:
            raise LogicError(f"d_cosim did not load the logic ({marker})")
    if banner(parameters) not in log:
        raise LogicError(f"the log lacks '{banner(parameters)}'")
    errors = [line for line in log.splitlines() if "cuave_ctrl_start error" in line or "dco_divider error" in line]
    if errors:
        raise LogicError("; ".join(errors))


def logic_models(target, outputs):
    # ngspice lowercases the model line, path and all, so the logic's image is
    # named within the run folder, where every deck runs
    image = Path(target).name
    if image != image.lower():
        raise ValueError(f"ngspice would lowercase the logic's image {image}")
    # ngspice cuts trtol to 1 for any XSPICE device, which quadruples a run, and
    # the logic only moves once a reference cycle, so the decks keep the default
    return [
        ".model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f'.model logic_sim d_cosim simulation="ivlng" sim_args=["{image}"] delay={LOGIC_DELAY:.3g}',
        f".model code_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={CODE_EDGE:.3g}"
        f" t_fall={CODE_EDGE:.3g} input_load=1f",
        f".model code_dac_b dac_bridge out_low={{vdd}} out_high=0 out_undef={{vdd/2}} t_rise={CODE_EDGE:.3g}"
        f" t_fall={CODE_EDGE:.3g} input_load=1f",
    ]


def transistor_logic(target, fine):
    """The start wrapper around the logic, driving en and the fine code of the chain.

    Each of these outputs reaches its node through the logic's own driver
    cell, whose input the bridge drives inverted. Until the wrapper releases
    the ring, the fine bank sees the preset code FINE, so that the operating
    point already holds it.
    """
    if not isinstance(fine, numbers.Integral) or not 0 <= fine <= 255:
        raise ValueError(f"fine code {fine!r} is not a code of the bank")
    outputs = " ".join(f"logic_{node}" for node in CODE_NODES)
    lines = [
        "alogic_in [div bb ref_buf] [logic_in_div logic_in_bb logic_in_ref] logic_adc",
        f"alogic [logic_in_div logic_in_bb logic_in_ref] [{outputs}] logic_sim",
        "alogic_en [logic_en] [en_b] code_dac_b",
        decks.driver("en"),
        decks.HELD_RING,
    ]
    # The bridges hold every bit low at the operating point and reach the
    # preset some 0.4 ns later. After that step the fine bank took about
    # 150 ns to settle at ss, and the ring sped up by 2e-4 in the cycles in
    # lock, so each bit is handed over once en rises.
    levels = dict(zip([f"f{bit}" for bit in range(7, -1, -1)], decks.bits(fine, 8)))
    for node, level in levels.items():
        lines += [f"alogic_{node} [logic_{node}] [logic_out_{node}] code_dac_b",
                  f"bhand_{node} {node}_b 0 v = v(en) > {{vdd/2}} ? v(logic_out_{node}) : {'0' if level else '{vdd}'}",
                  decks.driver(node)]
    return lines + logic_models(target, outputs)


def held_fine(preset):
    """The fine code that the start wrapper drives until tracking moves it."""
    return preset["accumulator"] >> 12


def held_codes(preset):
    """Ties for the codes that the logic holds in tracking, equal to its preset."""
    codes = decks.Codes(coarse=preset["coarse"], dac=preset["dac"], ratio=preset["ratio"], prop=preset["units"])
    return [line for line in decks.static_codes(codes) if not line.startswith(("rf", "rpb"))]


def reference_pwl(edges, stop, node="ref_src"):
    """A reference source whose rising edges cross half the supply at EDGES, 50 % duty."""
    period = 1 / REFERENCE_HZ
    half = REFERENCE_EDGE / 2
    points = [(0.0, "0")]
    for edge in edges:
        points += [(edge - half, "0"), (edge + half, "{vdd}"),
                   (edge + period / 2 - half, "{vdd}"), (edge + period / 2 + half, "0")]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ValueError("reference edges overlap or run backwards")
    if points[-1][0] >= stop:
        raise ValueError("the reference runs past the end of the run")
    text = " ".join(f"{time:.9e} {value}" for time, value in points)
    return f"v{node} {node} 0 pwl({text})"


def reference_lines(source):
    return [source, f"rref ref_src ref_in {SOURCE_OHMS}", "xref vdd 0 ref_in ref_buf refbuf",
            "xpd vdd 0 ref_buf div bb bbpd"]


def buffer_probe(edge):
    """A second reference buffer on its own source, which times the buffer's delay."""
    return [reference_pwl([edge], edge + 1 / REFERENCE_HZ, node="probe_src"), f"rprobe probe_src probe_in {SOURCE_OHMS}",
            "xprobe vdd 0 probe_in probe_out refbuf", "cprobe probe_out 0 12f"]


def transistor_deck(header, netlist, preset, target, reference):
    """The whole loop on transistors, the logic in d_cosim."""
    vdd = decks.corner_vdd()
    lines = ["* cuave closed loop on transistors", include_lines(header, netlist, ["analog/mmd.sp"]),
             decks.kit_cell(), f"vsup vdd 0 dc {vdd}"]
    lines += held_codes(preset)
    lines += decks.dco_chain(pb="bb")
    lines += reference_lines(reference)
    lines += transistor_logic(target, held_fine(preset))
    lines.append(".option xtrtol=7")
    return lines


def behavioural_logic(target):
    """The logic and the behavioural DCO and divider in one d_cosim instance.

    Icarus runs as one library in the process, so the two share an instance.
    """
    outputs = " ".join(["div_n_d"] + [f"logic_{node}" for node in CODE_NODES])
    lines = [
        "alogic_in [div bb ref_buf] [logic_in_div logic_in_bb logic_in_ref] logic_adc",
        f"alogic [logic_in_div logic_in_bb logic_in_ref] [{outputs}] logic_sim",
        "adiv [div_n_d] [div_n] code_dac",
    ]
    lines += [f"alogic_{node} [logic_{node}] [{node}] code_dac" for node in CODE_NODES if node.startswith("f")]
    return lines + logic_models(target, outputs)


def settling_deck(header, netlist, target, reference):
    """Reference buffer and detector on transistors, the ring and divider behavioural, and the
    logic in d_cosim.

    div reaches the detector from a copy of the output driver of mmd's output
    flop, with the wire load that mmd puts on it.
    """
    vdd = decks.corner_vdd()
    lines = ["* cuave settling run", include_lines(header, netlist), f"vsup vdd 0 dc {vdd}",
             "xmpo div div_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xmno div div_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "cw_div div 0 6f", "cw_div_n div_n 0 0.6f"]
    lines += reference_lines(reference)
    lines += behavioural_logic(target)
    lines.append(".option xtrtol=7")
    return lines


def period_table(periods_low, periods_high):
    """Text of the behavioural DCO's period table, attoseconds in hex, pb low then pb high."""
    if len(periods_low) != 256 or len(periods_high) != 256:
        raise ValueError("the period table needs 256 codes for each pb level")
    values = list(periods_low) + list(periods_high)
    if not all(0 < value < 1e-6 for value in values):
        raise ValueError("a period of the table is not a ring period")
    return "\n".join(f"{round(value * 1e18):016x}" for value in values) + "\n"
