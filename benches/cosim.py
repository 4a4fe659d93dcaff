"""The loop filter logic in ngspice, through XSPICE d_cosim and Icarus Verilog."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "dlf_top.sv", ROOT / "rtl" / "dlf.sv"]

FINE_BITS = 8


class CosimError(RuntimeError):
    pass


def icarus_library():
    """ngspice's ivlng.so, in the lib/ngspice folder of the prefix that ngspice runs from."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CosimError("ngspice is not on PATH")
    library = Path(ngspice).resolve().parent.parent / "lib" / "ngspice" / "ivlng.so"
    if not library.exists():
        raise CosimError(f"ngspice's Icarus library {library} is missing")
    return library


def nodes(prefix):
    return " ".join(f"{prefix}{index}" for index in reversed(range(FINE_BITS)))


def compile_logic(folder, preset, ki, kp, hold):
    """The wrapper and dlf as a .vvp file in FOLDER, gains and preset fixed."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise CosimError("iverilog is not on PATH")
    icarus_library()

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"dlf_{preset:05x}_{ki}_{kp}_{hold}.vvp"
    command = [iverilog, "-g2012", "-s", "dlf_top", "-o", str(target)]
    for name, value in (("PRESET", preset), ("KI", ki), ("KP", kp), ("HOLD", hold)):
        command += ["-P", f"dlf_top.{name}={value}"]
    command += [str(path) for path in SOURCES]

    status = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if status.returncode != 0 or not target.exists():
        raise CosimError(f"iverilog failed (exit {status.returncode}):\n{status.stderr}")
    return target


def check_log(log, preset, ki, kp=0, hold=4):
    """Raise CosimError unless the ngspice log shows the logic loaded as built.

    ngspice exits cleanly when the .vvp file is missing or its ports do not
    match the instance, and then leaves every fine bit low.
    """
    lowered = log.lower()
    for marker in ("unable to open input file", "mismatched xspice/co-simulator"):
        if marker in lowered:
            raise CosimError(f"d_cosim did not load the logic ({marker})")
    banner = f"dlf_top loaded: preset {preset:05x} ki {ki} kp {kp} hold {hold}"
    if banner not in log:
        raise CosimError(f"the log lacks '{banner}'")


def build(folder, preset, ki, kp=0, hold=4, release=1e-9):
    """Compile the logic into FOLDER and return the SPICE lines that place it.

    The lines hold the input bridges, the d_cosim instance, the output bridges
    and a source for the node rst_n. The bench must drive ref_buf (the buffered
    reference clock) and bb, both swinging 0 to {vdd}, and must define the
    parameter vdd. The fine code comes out on f7 .. f0 (0 to {vdd}, 100 ps
    edges, 300 ps after the sampling edge), which go to the fine bank's own
    inputs and never straight to a bank switch.

    PRESET is the 20-bit accumulator value the loop starts from (fine code in
    its 8 MSBs), KI the integral step in accumulator LSBs per reference cycle
    and KP the proportional term in fine LSBs. The logic comes out of reset
    with the accumulator at PRESET, so f7 .. f0 carry the preset code from
    about 0.5 ns on. rst_n is released at RELEASE seconds, and load is then
    held for HOLD more rising edges of ref_buf, which keeps the accumulator at
    PRESET while the divider starts.
    """
    if not 0 <= preset < 1 << 20:
        raise ValueError(f"preset {preset} outside 20 bits")
    if not 0 <= ki < 1 << 16:
        raise ValueError(f"ki {ki} outside 16 bits")
    if not 0 <= kp < 1 << 8:
        raise ValueError(f"kp {kp} outside 8 bits")
    if not 0 <= hold < 1 << 8:
        raise ValueError(f"hold {hold} outside 0 to 255 cycles")
    if not release >= 0.5e-9:
        raise ValueError(f"release at {release} s, before the reset pulse ends")

    target = compile_logic(folder, preset, ki, kp, hold)

    # d_cosim sets its inputs low before the logic runs, which the asynchronous
    # reset never sees as an edge, so rst_n starts high and falls at 100 ps.
    reset = f"pwl(0 {{vdd}} 100p {{vdd}} 200p 0 {release:.4g} 0 {release + 100e-12:.4g} {{vdd}})"

    lines = [
        f"vdlf_rst_n rst_n 0 {reset}",
        "adlf_in [ref_buf bb rst_n] [dlf_clk dlf_bb dlf_rst_n] dlf_adc",
        f"adlf_logic [dlf_clk dlf_bb dlf_rst_n] [{nodes('dlf_f')}] dlf_logic",
        f"adlf_out [{nodes('dlf_f')}] [{nodes('f')}] dlf_dac",
        ".model dlf_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        # about the clock-to-output of the synthesised flops at tt
        f'.model dlf_logic d_cosim simulation="ivlng" sim_args=["{target}"] delay=300p',
        ".model dlf_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
        " t_rise=100p t_fall=100p input_load=1f",
    ]
    return "\n".join(lines)
