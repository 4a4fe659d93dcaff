Phase-domain model
==================

The model steps the loop once a reference cycle. The control logic is its
bit-true twin (``model/control.py``), and the DCO, divider and detector are
tables and equations taken from transistor runs at the corner being judged.
The ``model`` testbench makes those runs itself through ``$SIGNOFF_HEADER``
and ``$SIGNOFF_NETLIST``, builds the model from them and prints its figures.

Loop equations
--------------

::

    t_ref[k]  = k T + j[k]                          reference edge, crystal jitter j
    codes[k]  = logic(bb[k-1], count[k-1])          twin, on the rising edge
    theta(t)  = integral of f(codes, pb, rail, temperature) dt, less the DCO's noise
    t_div     : theta(t_div) = m N                  divider edge
    e[k]      = t_div - t_ref[k]                    error at the detector
    bb[k]     = 1 if e[k] > offset + w/2, 0 if e[k] < offset - w/2, else bb[k-1]
    pb        = bb[k] from t_ref[k] + T/2           proportional units, straight from bb
    count[k]  = divider edges up to t_ref[k] + T/2  Gray counter, captured on the falling edge

A new fine code acts from the rising edge, and ``bb`` switches the
proportional units from the falling edge, as the retiming flop gives it. Code
steps and ``pb`` steps shift the ring's edges by their measured kicks. The
output's timing error is e[k] + j[k], taken once a reference cycle.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Contents
   * - ``model/dco.py``
     - Frequency from coarse, fine, units, ``pb``, DAC code, rail and
       temperature, interpolated from a table. Its table format is given in
       the module.
   * - ``model/bbpd.py``
     - The detector: a sign with an offset, holding its last decision inside
       its metastable width.
   * - ``model/plant.py``
     - One reference cycle of DCO, divider and detector around the twin's
       codes.
   * - ``model/loop.py``
     - The run: twin, plant and noise for a number of cycles.
   * - ``model/ring.py``, ``model/tables.py``
     - Edge fits, kicks, impulse sensitivity, frequency noise and the DCO
       table from the transistor runs.
   * - ``model/noise.py``, ``model/figures.py``
     - Noise sequences, spectra, jitter, jitter transfer, spur and lock time.

Synthetic tables for the logic testbench are in ``tests/cases/dco_*.toml``,
written by ``tests/cases/dco_tables.py``. They span the first loop's CI run at
each corner and are not measurements.

Block runs
----------

Every run is of the DCO chain of the ``dco`` testbench (rail switch, trim DAC,
ring core, both banks, output buffer and divider) at DAC code 64, the rail's
middle level and N = 14, except the detector runs. Frequencies are timed on
the ring's differential output with trapezoidal integration at 50 time steps
a cycle.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Run
     - Gives
     - Length
   * - Bands
     - Fine code 0 at coarse codes 0, 1, 2, 4, 8, 16 and 31, fine code 255
       at 0, 16 and 31, and fine code 128 at 16. Other bands are
       interpolated in the code.
     - Two transients, 2 counted cycles a code
   * - Steps
     - Period step of one proportional unit, and the kicks of ``pb`` and
       of fine steps 128 to 129 and 127 to 128, in the band whose mid code
       lies nearest 672 MHz. The same transient is then run to the end of its
       first window at the other two of −40, 27 and 125 °C.
     - 7 windows of 5 counted cycles
   * - Impulse sensitivity
     - 20 kicks of ±6 fC on ``a_p`` two cycles apart, stepping through the
       cycle, at 100 time steps a cycle, fitted by five harmonics
     - About 50 cycles
   * - Device noise
     - ``.noise`` of the current into ``a_p`` with the four ring nodes held at
       eight points of one cycle, thermal and flicker, with the sparse solver
     - The chain without its divider
   * - Detector
     - Reference buffer and detector: the buffer's delay, then leads of both
       signs after large leads of the other sign
     - 2 and 36 reference cycles

The steps run switches the proportional units that the gain table gives the
lock band, and the model divides the measured step and the ``pb`` kicks by
that count. The kicks of a fine code step are interpolated by the binary
weight of the bits it toggles.

The ``loop`` testbench builds the same table from the same runs, less the
steps run's other two temperatures, because the loop runs at the corner's
temperature alone. Its table has a temperature gain of one.

Noise
-----

Every noise figure is an estimate. ngspice devices are silent in a transient,
so the DCO's noise comes from its impulse sensitivity and the noise currents
of ``.noise``, and the jitter of a noiseless run counts only as the loop's
deterministic limit cycle and dither.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Source
     - Model
   * - DCO
     - S_y(f) = 4 (⟨h² W⟩ + ⟨h √F(f)⟩²), from the sensitivity h of ``a_p``
       over the cycle, the white part W and the rest F of its noise current
       at each bias point. The other three ring nodes are taken as copies of
       ``a_p`` shifted in phase.
   * - Reference
     - An assumed 48 MHz crystal oscillator of −135, −150, −157 and
       −160 dBc/Hz at 1 kHz, 10 kHz, 100 kHz and 1 MHz and beyond. This is
       an assumption of the model, not a measurement.
   * - Detector
     - Its offset and metastable width from the detector runs.
   * - Modulator
     - The twin's first-order modulator on the fine bank.

The divider's, buffers' and DAC's own noise is not in the model.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Taken as
   * - ``jitter_ps``
     - Integrated rms jitter of the output's timing error, 10 kHz to 20 MHz,
       over 32,768 cycles after lock and 2,000 cycles of settling, worst of
       N = 12 to 15.
   * - ``lock_us``
     - Time from reset release to the lock after which lock holds and
       the error stays within ±0.35 ns to the end of the run, with the trim code
       loaded from its register, worst of N = 12 to 15. A run that has not
       locked by 4,400 cycles, where the analysis of the other figures
       starts, gives its own length.
   * - ``spur_dbc``
     - Sideband at 48 MHz of the DCO's timing error, sampled 16 times a
       reference period from the plant's stretches of constant frequency,
       trend removed and Hann windowed, worst of N = 12 to 15.
   * - ``bw_mhz``
     - Highest −3 dB point of the jitter transfer measured with 12 reference
       tones of 0.5 ps from 0.5 to 16 MHz over 65,536 cycles, highest of
       N = 12 to 15. A linearised value is printed beside it only as a check.

The testbench also runs N = 15 through a 20 mVpp supply tone at 8 points a
decade from 30 kHz and at 10 MHz, and through a 10 mV supply step, each with
pushing of +0.2 and −0.2 (the pushing limit, because the band table is
measured at one DAC code), and a warm-up of 10 °C in 1 ms. Each run starts
from reset and is judged from cycle 2,400 on. It prints whether lock held with
one divider edge a cycle, the cycles with any other count (``supply_slips``)
and the largest error.

The lock time of the longest path is taken apart from ``lock_us``. At each N
the target is placed at the mid-code frequency of the band nearest it and one
search count (1/128) above it. There the search's count of ±1 decides between
two bands, and the gears may move the band and visit both neighbours. Each
target runs with 20 seeds for 2,400 cycles, and ``lock_forced_us`` is the
longest lock of the 160 runs, or ``lock_forced_unlocked`` counts the runs
that did not lock.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 24 14 14 14

   * - Figure (model)
     - Row and limit
     - tt
     - ss
     - ff
   * - ``jitter_ps``
     - ``jitter``, ≤ 15
     - 5.75
     - 6.99
     - 4.11
   * - ``lock_us``
     - ``lock_time``, ≤ 40
     - 28.10
     - 30.90
     - 31.71
   * - ``lock_forced_us``
     - ``lock_time_worst``, ≤ 40
     - 38.19
     - 38.23
     - 32.40
   * - ``spur_dbc``
     - ``ref_spur``, ≤ −35
     - −73.1
     - −74.8
     - −77.4
   * - ``bw_mhz``
     - ``loop_bw``, ≤ 4.8, and ``loop_bw_typ``, 2.4 to 3.6 at tt
     - 3.38
     - 3.44
     - 4.13
   * - ``supply_held``
     - ``supply_tone_lock``, ≥ 1
     - 1
     - 1
     - 1
   * - ``supply_slips``
     - ``supply_tone_slips``, 0
     - 0
     - 0
     - 0
   * - ``supply_error_ps``, pushing at ±0.2
     - no row
     - 1,745
     - 1,914
     - 1,897
   * - ``pushing_measured``, N = 15
     - no row
     - −0.0071
     - 0.0144
     - 0.0048
   * - ``supply_error_measured_ps``, at that pushing
     - no row
     - 14.0
     - 54.8
     - 10.2
   * - ``peaking_db``, worst over N
     - no row
     - 10.77
     - 9.81
     - 6.82
   * - ``ramp_held``
     - ``warmup_lock``, ≥ 1
     - 1
     - 1
     - 1

The figures are from the CI run of revision 895fa69, each on the schematics with estimated wire loads and the gain table of the control logic
reference. Every figure is the model's, and the jitter is an estimate from
device noise. The supply runs repeat each tone and the step at the pushing
of the corner's trimmed DCO, the chord over ±10 mV around the operating rail
of the pushing testbench's sweep at N = 15 (``model/data/pushing_CORNER.csv``,
written by ``make pushing-data``, here from the CI run of revision e626edf).
``doc/phase_noise.png`` shows the output's phase noise by
source at tt, made by ``doc/phase_noise.py`` from a ``model`` run folder.

Jitter budget
-------------

The jitter of the output is set by the loop's own deterministic motion, not by
the device noise. The budget below repeats each model run of ``jitter_ps``
with one source at a time, on the tables, noise and detector of the runs
above. A source's share is the rise in quadrature over the run with no random
source, and every figure is an estimate. The random sources also move the
limit cycle, so a share can come out as zero, and the shares do not add up
to the total exactly.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Source (ps rms, N = 12 to 15)
     - tt
     - ss
     - ff
     - Taken from
   * - limit cycle, modulator and the detector's metastable width
     - 5.5 to 6.1
     - 6.8 to 8.2
     - 3.6 to 4.7
     - runs with no random source
   * - DCO device noise
     - 0 to 2.8
     - 0 to 2.6
     - 0.8 to 1.9
     - DCO noise alone, from ``.noise`` and the ISF
   * - reference (assumed crystal)
     - 0 to 0.5
     - 0 to 0.9
     - 0 to 0.3
     - crystal jitter alone
   * - total
     - 5.6 to 6.1
     - 7.4 to 8.1
     - 3.9 to 4.9
     - every source (``jitter_ps``)

The plan budgeted 4 ps for the limit cycle, 1.5 ps for the modulator and 6 ps
for the DCO. The deterministic part alone now takes 3.6 to 8.2 ps, because
the fine LSB is 0.75 to 1.9 proportional steps at four units and the detector
keeps its decision inside a width of 8 to 14 ps, while the DCO's walk is well
below its share. The divider's, buffers' and DAC's own noise is not in the
model. These runs were scratch runs of ``model/loop.py`` with 32,768 cycles
after 4,400, one seed at each N, on the tables of the CI run of revision
84d6c09, before the unit-plate banks, and are not repeated on this build.

Comparison with the transistor loop
-----------------------------------

The ``loop`` testbench checks the model against the whole transistor deck,
started in lock for ten cycles, then given a reference phase step of 40 ps
and, six cycles later, a frequency step that lowers the reference by
1,200 ppm for twelve cycles. Each model run starts one cycle before its step. The twin
replays the transistor run's ``bb`` up to that cycle, which gives its
accumulator and modulator bit for bit, and the plant's phase is set to the
transistors' error there. The model's table is scaled so that the preset meets
672 MHz in it, because a loop in lock has absorbed its table's error.

Errors are taken about each loop's own lock point. The model's lock point is
its mean error over the last 256 of 512 cycles in lock from the preset, and
the transistors' is the mean of their ten cycles before the steps.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Taken as
   * - ``phase_step_err_pct``
     - RMS difference of the two error trajectories over the six cycles after
       the phase step, in percent of the step.
   * - ``freq_step_err_pct``
     - RMS difference over the twelve cycles after the frequency step, in
       percent of the largest move of the transistors' divider edge against
       the reference grid of before the step.

The frequency step is scaled by the divider's own move because that move is
the loop's response, which the model has to predict, while the imposed ramp of
25 ps a cycle is the same in both loops and would flatter any model. The step
exceeds half the proportional step at every corner, so ``bb`` stays at one
level and the move shows the proportional step and the integral path's ramp.

The testbench writes the preset and the transistor run's reference edges to
``loop_state.toml`` beside the waveform, the DCO table and the detector.
``benches/loop_rerun.py`` prints the comparison again from such a run folder
without ngspice, optionally with another DCO table.

Long runs
---------

``make model-stress`` runs ``benches/stress.py`` at tt, ss and ff, outside CI
because it takes about 3.5 CPU minutes a corner. It takes the block tables of
a ``model`` run from ``STRESS_TABLES``/CORNER, or measures them first with the
``model`` testbench at that corner. Every run starts from reset with the trim
code from its register and the crystal's jitter.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Taken as
   * - ``walk_firings_per_ms``
     - Starts of the slew term while lock is asserted, per ms, over 524,288
       cycles at N = 14 from cycle 4,400, with the DCO's noise replaced by a
       walk of 3 ps rms a reference cycle.
   * - ``walk_jitter_on_ps``, ``walk_jitter_off_ps``
     - Integrated jitter of that run, 10 kHz to 20 MHz, and of the same run
       with a twin that never applies the term.
   * - ``power_up_locked``, ``power_up_slips``
     - Runs that asserted lock, and cycles in tracking whose divider count
       was not one, of 30 runs of 24,000 cycles at N = 15 with a 20 mVpp
       supply tone from the first cycle at 53.3, 100 and 225 kHz, pushing of
       +0.2 and −0.2 and seeds 1 to 5.
   * - ``windows_false``
     - Runs in which lock rose while the error in the 192 cycles before it
       passed 0.35 ns or lost a divider edge, of 84 runs of 12,000 cycles at
       N = 15 with tones of 250 to 550 kHz in steps of 50 kHz, both signs of
       pushing and seeds 1 to 6. ``power_up_false`` counts the same for the
       tones above.
   * - ``lock_forced_us``
     - The forced lock paths of the ``model`` testbench on the same tables,
       with ``forced_locked`` the count of the 160 that locked.
