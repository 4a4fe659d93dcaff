# Cuave

Cuave is a clock generator IP for a system on chip. It multiplies a 48 MHz
reference by N = 12 to 15 to give 576, 624, 672 or 720 MHz, on SKY130 at 1.8 V
(±5 %, −40 to 125 °C). The loop is a dual-path bang-bang PLL around a
two-stage differential ring DCO. Resistor-triode loads on the ring cancel
supply pushing, and a trim of the triode gate bias finds the cancelling point
on each part. A frequency monitor will let the chip test its own clock.

```
 vdd ─[rail_switch]─ vrail ──────┬──────────────┐
          ▲ step[1:0]            ▼              ▼
 ref_in ─[refbuf]─ ref ─┬─►[bbpd]── bb ──┬──────────────►┌──────────────────────┐
                        │      ▲         │ pb, pe[2:0]   │ control logic        │
                        │     div        ▼               │ (clk_ref domain)     │
                        │      │    [dco_core]◄══[coarse_bank][fine_bank]◄─────│ coarse[4:0], fine[7:0]
                        │   [mmd]        ▲ vg ◄─[trim_dac]◄────────────────────│ dac[6:0], step[1:0]
                        │      ▲         │                                     │
                        │      └─[outbuf]┴─► clk_out                           │
                        └────── clk_ref ─────────────────────────────────────►│
                                                                               └──┘
```

The detector's retimed decision `bb` switches the proportional units in the
ring directly. There are three binary-weighted units (weights 4, 2 and 1),
and the logic sets their enables `prop[2:0]` to a count of 2 to 6 from a table
indexed by the band that the search found, so that the proportional step stays near 1.5e-4 of the
frequency at every corner and N. The accumulator in the logic integrates `bb`
at the reference rate, with a gain that scales with the units, and drives the
fine bank through a first-order delta-sigma modulator. A band search sets the
coarse bank. `bb` is high when the reference leads, which opens the units'
switches and counts the accumulator down, because a higher bank code always
means more capacitance.

## Results

Every figure below is from transistor-level ngspice runs of the schematics
with estimated wire loads (schematic), made by `signoff run
signoff/cuave.toml` inside `.ci/run` on a fresh clone of revision ad81e1a,
except where the text names another run. Nothing is extracted from a
layout, and no figure comes from the model yet.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| lowest frequency `dco_fmin` | ≤ 540 MHz | 374.8 | 295.4 | 508.9 | met |
| highest frequency `dco_fmax` | ≥ 760 MHz | 1271.0 | 1027.6 | 1644.2 | met |
| band overlap `band_overlap` | ≥ 25 % | 51.0 | 46.2 | 37.2 | met |
| band overlap over 5 mismatch samples `band_overlap_mismatch` | ≥ 25 % | 49.3 (worst) | | | met |
| proportional step `dfp_ppm` (design value about 300 at 648 MHz, tt) | | 305 at 673 MHz | 502 at 696 MHz | 181 at 703 MHz | |
| pushing after trim `pushing` | ≤ 0.2 | 0.154 | 0.125 | 0.124 | met |
| pushing, stretch | ≤ 0.1 | 0.154 | 0.125 | 0.124 | missed |
| closed-loop hold `lock_transistors_typ` | ≤ 50 ps pp | 17.6 | | | met |
| start error `lock_start_error` | ≥ 100 ps | 120.9 | 122.9 | 131.1 | met |
| closed-loop hold at every corner `lock_transistors` | ≤ 50 ps pp | 17.6 | 85.7 | 368.0 | pending |
| supply TIE, power, jitter, lock time, spur, bandwidth, model agreement, logic, monitor and flow rows | | | | | pending |

At tt the loop started with the reference 120.9 ps behind the divider,
settled within 25 ps of its lock point after 35 reference cycles and held
17.6 ps peak-to-peak over the last 64 of 121 (`doc/lock_transient.png`). At
ss it settled only after 90 cycles (85.7 ps over the last 64), and at ff it
swung by about 200 ps each way, because the proportional step spreads from
181 ppm at ff to 502 ppm at ss. CI took 52 minutes on 8 cores. The pending list, `signoff/pending`, gives the reason for every row
not met yet. The fine bank's worst differential non-linearity is −0.56 LSB
(band 12, tt, scratch run over all 256 codes), short of the −0.5 LSB the
design aims for.

## Running it

The project needs `ngspice` (45, with its Icarus co-simulation library),
Icarus Verilog, Yosys, GNU Make, Python 3.11 and `signoff`, the sign-off tool
of this design environment. `signoff` judges every figure against the locked
limits; only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending`.

Run the tests, and the closed loop at typical (it writes
`doc/lock_transient.png`). Each target sets up the Python virtual environment
`.venv` on its first run:

    make test
    make loop

`make dco`, `make pushing`, `make supply`, `make model` and `make logic` run the
other testbenches at typical, `make crossings` runs the block testbenches at the
crossings of the specification's ranges, and `make signoff` runs every
testbench at every corner as CI does (`.ci/run`, which also prints its wall and
CPU time).
`make supply-tones` runs the supply testbench with its 1 MHz tone as well, at
every corner and outside CI.

## Repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block |
| `rtl/` | SystemVerilog of the control logic |
| `benches/` | testbench scripts and decks, the measurements they use |
| `tests/` | pytest tests; inputs the project writes in `tests/cases/` |
| `doc/` | design notes, design review, control logic, plots |
| `signoff/` | sign-off configuration, locked limits and the pending list |
