# Cuave

Cuave is a clock generator IP for a system on chip. It multiplies a 48 MHz
reference by N = 12 to 15 to give 576, 624, 672 or 720 MHz, on SKY130 at 1.8 V
(±5 %, −40 to 125 °C). The loop is a dual-path bang-bang PLL around a
two-stage differential ring DCO. Resistor-triode loads on the ring cancel
supply pushing, and a trim of the triode gate bias finds the cancelling point
on each part. A frequency monitor will let the chip test its own clock.

```
 vdd ──►[rail_switch]◄─────────────────────────────── rail_step[1:0] ─┐
             │ vrail                                                  │
             ├────────────►[trim_dac]◄───────────────────── dac[6:0] ─┤
             │                  ▼ vg                                  │
             ├────────────►┌──────────┐◄────────────── en, prop[2:0] ─┤
             │             │ dco_core │◄─ pb ──┐                      │
             │             └────╥─────┘        │                      │
             ├─ vdd pin ─►[coarse_bank]◄───────┼──────── coarse[4:0] ─┤
             │                  ║              │                      │
             └─ vdd pin ──►[fine_bank]◄────────┼────────── fine[7:0] ─┤ control logic
                                ║ ring         │                      │ (clk_ref domain)
                clk_out ◄───[outbuf]           │                      │
                                │              │                      │
                              [mmd]◄───────────┼───────── ratio[2:0] ─┤
                                │ div          │                      │
                                ├──────────────┼─────────────── div ─►┤
                                ▼              │                      │
 ref_in ─►[refbuf]─ ref ─┬──►[bbpd]── bb ──────┴─────────────────────►┤
                         │                                            │
                         └────────────── clk_ref ────────────────────►┘
```

The rail switch makes `vrail` from `vdd` at the level that `rail_step[1:0]`
selects, and `vrail` supplies the ring, the trim DAC and both banks. The
banks' supply pin is named `vdd` in `coarse_bank` and `fine_bank`, but it
connects to `vrail`, not to the IP's `vdd`. The trim steps only the rail, so
it sees the banks' switch drivers only when they run from the rail: with the
drivers on `vdd`, the frequency follows `vdd` at a fixed rail, where the trim
cannot see it, and the trim's null leaves that pushing uncancelled (design
notes, Bank supply outside the trim). The testbenches' DCO chain wires the
banks to `vrail`. The reference buffer, the detector, the output buffer and
the divider run from `vdd`.

The detector's retimed decision `bb` switches the proportional units in the
ring directly. There are three binary-weighted units (weights 4, 2 and 1),
and the logic sets their enables `prop[2:0]` to a count of 2 to 6 from a table
indexed by the band that the search found. At the twelve points of the
unit-step records (tt, ss and ff at N = 12 to 15, revision 97ce85f) the table
gives proportional steps of 1.29e-4 to 1.75e-4 of the frequency, a spread of
1.35 (`model/gain_rule.py` on revision f3dd66c; Control logic, Gain table).
The accumulator in the logic integrates `bb` at the reference rate, with a
gain that scales with the units, and drives the fine bank through a
first-order delta-sigma modulator. A band search sets the
coarse bank. `bb` is high when the reference leads, which opens the units'
switches and counts the accumulator down, because a higher bank code always
means more capacitance.

## Results

The figures below come from `.ci/run` on a fresh clone of revision 895fa69
(8 cores), which ran every testbench at every corner and the three planted
faults, each caught on its shortest testbench, and printed a wall time of
16 min 16 s and a CPU time of 65.3 minutes. "Schematic" figures are transistor-level ngspice runs of the
schematics with estimated wire loads, and every logic input of an analog
block is driven by the kit's `inv_1` as the synthesised logic would drive it.
"Model" figures come from the phase-domain model, whose tables the same
testbench measures on transistors at the corner, and its jitter is an
estimate from the impulse sensitivity and device noise. "Behavioural DCO"
figures come from the settling run, which has the reference buffer and
detector on transistors, the control logic in co-simulation and a
behavioural DCO and divider fitted to the corner's block tables. Nothing is
extracted from a layout yet.

| row | limit | tt | ss | ff | from | status |
|---|---|---|---|---|---|---|
| lowest frequency `dco_fmin` | ≤ 540 MHz | 358.5 | 277.6 | 495.2 | schematic | met |
| highest frequency `dco_fmax` | ≥ 760 MHz | 1227.7 | 1004.5 | 1561.1 | schematic | met |
| band overlap `band_overlap` | ≥ 25 % | 46.91 | 52.92 | 40.18 | schematic | met |
| band overlap, 5 mismatch samples `band_overlap_mismatch` | ≥ 25 % | 45.96 to 47.39 | | | schematic | met |
| pushing after trim, worst of N = 12 to 15 `pushing` | ≤ 0.2 | 0.147 | 0.128 | 0.124 | schematic | met |
| pushing, stretch `pushing_stretch` | ≤ 0.1 | 0.147 | 0.128 | 0.124 | schematic | missed, gates nothing |
| supply TIE, 20 mVpp at 10 MHz `supply_tie` | ≤ 50 ps | 6.64 | 10.42 | 7.66 | schematic | met |
| integrated jitter, 10 kHz to 20 MHz `jitter` | ≤ 15 ps | 5.75 | 6.99 | 4.11 | model, estimate | met |
| jitter, stretch `jitter_stretch` | ≤ 12 ps | 5.75 | 6.99 | 4.11 | model, estimate | met, gates nothing |
| lock time from reset release `lock_time` | ≤ 40 µs | 27.19 | 30.90 | 28.52 | model | met |
| longest forced lock path `lock_time_worst` | ≤ 40 µs | 38.19 | 38.23 | 32.40 | model | met |
| reference spur `ref_spur` | ≤ −35 dBc | −70.3 | −75.6 | −83.6 | model | met |
| loop bandwidth `loop_bw` | ≤ 4.8 MHz | 3.38 | 3.44 | 4.13 | model | met |
| loop bandwidth at tt `loop_bw_typ` | 2.4 to 3.6 MHz | 3.38 | | | model | met |
| lock through supply tones and a 10 mV step `supply_tone_lock`, `supply_tone_slips` | held, 0 slips | held, 0 | held, 0 | held, 0 | model | met |
| lock through a 10 °C/ms warm-up `warmup_lock` | held | held | held | held | model | met |
| closed-loop hold, last 64 of 256 cycles `lock_transistors_typ`, `lock_transistors` | ≤ 50 ps pp | 12.42 | 23.09 | 12.48 | schematic, behavioural DCO | met |
| start error of the closed loop `lock_start_error` | ≥ 100 ps | 146.89 | 142.37 | 156.06 | schematic, behavioural DCO | met |
| ten cycles on transistors, count and sign `lock_transistors_count`, `lock_transistors_sign` | right | right | right | right | schematic | met |
| model against transistors, phase step `model_phase_step` | ≤ 20 % | 7.17 | 2.82 | 11.72 | schematic and model | met |
| model against transistors, frequency step `model_freq_step` | ≤ 20 % | 6.32 | 21.87 | 12.73 | schematic and model | pending |
| logic testbench failures, cases, reset unknowns | 0, ≥ 8, 0 | 0, 40, 0 | | | RTL | met |
| trim DAC monotonic, code 0 and code 127 as shares of `vrail` (the project's own rows) | rising, ≤ 0.06, ≥ 0.45 | rising, 0.0050, 0.548 | rising, 0.0050, 0.546 | rising, 0.0050, 0.550 | schematic | met |
| power, monitor and flow rows | | | | | | pending |

The forced lock path puts the target at a band's mid-code frequency and one
search count above it, 20 seeds at each N. The model also prints figures that
no row judges: the jitter transfer peaks by 10.77, 9.81 and 6.82 dB at tt,
ss and ff (worst over N), and under the supply tones and step the phase
error stays within 17.4, 44.8 and 12.2 ps at the corner's own pushing after trim
(−0.0071, 0.0144 and 0.0048 at N = 15, the chord over ±10 mV of the pushing
testbench's sweep of the CI run of revision e626edf), against 1,561, 1,715
and 1,593 ps at the limit's ±0.2. The closed loop runs in the two runs that
the specification allows where a whole transistor run would pass 30 minutes
a corner: the settling run (`doc/lock_settling.png` at tt), and ten reference
cycles on the whole transistor deck, started in lock, which check the
divider count and the sign of each correction. A phase step and a frequency
step then follow on transistors and on the model from the same state. The
frequency step misses 20 % at ss, and the corner that misses moves with the
preset, because the comparison is one sample that moves by several points
with a picosecond's change of the start. The whole transistor loop also ran
outside CI for 200 reference cycles from the preset and a 160 ps start
(`make loop-full`, revision e626edf): it settled after 58, 129 and 73 cycles
at tt, ss and ff and held 19.37, 30.70 and 18.05 ps peak to peak over its last
64, with no slip (`doc/lock_transient.png` at tt). The pending list,
`signoff/pending`, gives the reason for every row not met yet, and
`doc/design_review.rst` the review findings and their status.

The block testbenches also ran at the five crossings that the
specification's ranges allow beyond the sign-off corners (the steps of `make
crossings`, recorded in the design notes with the three corners). Every
corner keeps a band overlap of 39.59 % or more and a divider margin of 1.42
or more against 1.2 times its fastest band. At the three slow-device
crossings (slow and cold, with fast passives or not, and slow devices with
fast passives) the ring pushes positive even with the triode branch off, the
trim's null lies beyond the DAC's range, and pushing after trim reads 0.90,
1.45 and 0.49, against 0.2 (pending with the attempts in the design notes).
The detector keeps its last decision inside a width of 8 to 16 ps. A
detector without that memory is built and measured, but the loop's
re-derived gain for it waits for a slew term in fractions of a fine LSB, so
it is not in the sign-off (design review, findings R15 and S2).

## Running it

The project needs `ngspice` (45, with its Icarus co-simulation library),
Icarus Verilog, Yosys, GNU Make, Python 3.11 and `signoff`, the sign-off tool
of this design environment. `signoff` judges every figure against the locked
limits; only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending`.

Run the tests, and the closed loop at typical (it writes
`doc/lock_settling.png`). Each target sets up the Python virtual environment
`.venv` on its first run:

    make test
    make loop

`make dco`, `make dac`, `make pushing`, `make supply`, `make model` and
`make logic` run the other testbenches at typical, `make crossings` runs the block testbenches at the
crossings of the specification's ranges, and `make signoff` runs every
testbench at every corner as CI does (`.ci/run`, which also prints its wall and
CPU time).
`make supply-tones` runs the supply testbench with its 1 MHz tone as well, at
every corner and outside CI. `make model-stress` runs the long model runs of
the slew term and the lock windows (a DCO walk in lock and supply tones from
reset) at every corner, also outside CI. `make loop-full` runs the whole
transistor loop for 200 reference cycles at tt, ss and ff and redraws
`doc/lock_transient.png`, and `make fine-sweep` steps every fine code of the
N = 14 band at each corner, both outside CI.

## Repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block |
| `rtl/` | SystemVerilog of the control logic |
| `benches/` | testbench scripts and decks, the measurements they use |
| `tests/` | pytest tests; inputs the project writes in `tests/cases/` |
| `doc/` | design notes, design review, control logic, plots |
| `signoff/` | sign-off configuration, locked limits and the pending list |
