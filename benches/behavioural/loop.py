#!/usr/bin/env python3
"""Closed loop with behavioural DCO, divider and detector around the logic.

Used while closing the loop block by block; never a judged testbench. The DCO
gain figures come from the command line so that they can be taken from the
transistor dco testbench.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cosim  # noqa: E402
import decks  # noqa: E402
import loop_measure  # noqa: E402
import measure  # noqa: E402
from spice import control, read_wrdata, run  # noqa: E402

REFERENCE_HZ = 48e6
ROOT = Path(__file__).resolve().parents[2]
CELLS = ["refbuf", "bbpd", "div23", "div_retime", "outbuf", "mmd"]


def detector(args, delay):
    period = 1 / REFERENCE_HZ
    pulse = f"pulse(0 {{vdd}} {delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})"
    if args.transistor_detector:
        return [f"vref ref_src 0 {pulse}", "rref ref_src ref_in 50",
                "xref vdd 0 ref_in ref_buf refbuf", "xpd vdd 0 ref_buf div bb bbpd"]
    return [
        f"vref ref_buf 0 {pulse}",
        "adiv [div] [div_d] bridge_in",
        "aref [ref_buf] [ref_d] bridge_in",
        "aref_n ref_d ref_n_d inverter",
        ".model inverter d_inverter rise_delay=1p fall_delay=1p",
        "asample ref_d div_d nul nul sample sample_n flop",
        "aretime sample ref_n_d nul nul bb_d bb_n_d flop",
        ".model flop d_dff clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p",
        "anul nul zero",
        ".model zero d_pulldown",
        "abb [bb_d] [bb] bridge_out",
        ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ]


def divider(args):
    if args.transistor_divider:
        return ["xout vdd 0 ring clk outbuf", "cclk clk 0 100f", *decks.bit_sources("p", args.ratio - 8, 3),
                "xmmd vdd 0 clk p2 p1 p0 div mmd"]
    return [f"bdiv div 0 v = {{vdd}}/2*(1 + tanh(8*sin(6.283185307*v(theta)/{args.ratio})))"]


def deck(args, logic, delay, cycles=None):
    code = " + ".join(f"{1 << bit}*(v(f{bit}) > {args.vdd / 2})" for bit in range(8))
    rate = (f"{args.f0}*(1 - {args.lsb}*(({code}) - {args.preset_code})"
            f" + {args.dfp}*((v(bb) > {args.vdd / 2}) - 0.5))")
    models = []
    if args.header:
        cells = [ROOT / "analog" / f"{cell}.sp" for cell in CELLS]
        models = [f".include {args.header}"] + [f".include {path}" for path in cells]
    return "\n".join(["* behavioural closed loop"] + models + [
        f".param vdd={args.vdd}",
        "vsup vdd 0 dc {vdd}",
        # dco as a phase integrator, in cycles
        f"bphase 0 theta i = {rate}",
        "ctheta theta 0 1 ic=0",
        "bring ring 0 v = {vdd}/2*(1 + tanh(8*sin(6.283185307*v(theta))))",
    ] + divider(args) + detector(args, delay) + [
        logic,
        control("\n".join([
            "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            f"tran 5p {(cycles or (delay * REFERENCE_HZ + args.cycles + 0.5)) / REFERENCE_HZ:.4g}"
            f" 0 {args.step:.3g} uic",
            "wrdata behavioural.txt v(ref_buf) v(div) v(bb)",
        ])),
        ".end",
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/behavioural")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--ratio", type=int, default=14)
    parser.add_argument("--lsb", type=float, default=3.3e-4, help="fine LSB as a share of f")
    parser.add_argument("--dfp", type=float, default=3.0e-4, help="pb step as a share of f")
    parser.add_argument("--code-error", type=float, default=0.4, help="preset error in fine LSBs")
    parser.add_argument("--start-error", type=float, default=-120e-12,
                        help="divider edge less reference edge at the start")
    parser.add_argument("--ki", type=int, default=82)
    parser.add_argument("--cycles", type=int, default=150)
    parser.add_argument("--step", type=float, default=5e-12, help="largest time step")
    parser.add_argument("--header", help="corner header, needed for transistor blocks")
    parser.add_argument("--transistor-detector", action="store_true")
    parser.add_argument("--transistor-divider", action="store_true")
    args = parser.parse_args()
    if (args.transistor_detector or args.transistor_divider) and not args.header:
        parser.error("transistor blocks need --header")

    args.f0 = args.ratio * REFERENCE_HZ
    args.preset_code = 128
    folder = Path(args.folder)
    accumulator = round((args.preset_code + args.code_error) * 4096)
    logic = cosim.build(folder, accumulator, args.ki, 0, 1)
    # third divider edge with the reference held low, then the reference behind it
    run(deck(args, logic, 1.0, cycles=4.2), "behavioural", folder)
    held = read_wrdata(folder / "behavioural.txt")
    div = measure.crossings(held["time"], held["v(div)"], args.vdd / 2)
    delay = div[2] - args.start_error - 50e-12
    log = run(deck(args, logic, delay), "behavioural", folder)
    cosim.check_log(log, accumulator, args.ki, 0, 1)
    wave = read_wrdata(folder / "behavioural.txt")
    ref = measure.crossings(wave["time"], wave["v(ref_buf)"], args.vdd / 2)
    div = measure.crossings(wave["time"], wave["v(div)"], args.vdd / 2)
    _, errors = measure.phase_pairs(ref, div)
    settle, hold = loop_measure.settle_and_hold(errors, 25e-12, 64)
    print(f"start error {errors[0] * 1e12:.1f} ps, settled after {settle} cycles, "
          f"hold {measure.peak_to_peak(hold) * 1e12:.1f} ps pp over the last 64 about {hold.mean() * 1e12:.1f} ps")
    for index in range(0, len(errors), 10):
        print(f"  cycle {index:3d}: {errors[index] * 1e12:8.2f} ps")


if __name__ == "__main__":
    main()
