Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case,
the plan was changed, and no limit was eased. Findings 13 to 16 come from a
second reading of the plan and were checked by arithmetic only. Findings 17
to 24 come from reading the first transistor loop, its netlists, testbenches
and corner runs, as a PLL designer would. Findings 25 to 31 come from a
reading of the changed plan by a reader with no part in the changes, who
showed each case with a cycle-by-cycle loop model of its own. Findings 32 to
39 come from a second such reading, after the proportional units, the quiet
last gear, the slew term in lock, the power-on reset of the trim registers and
the two-run loop testbench were added. Its reader had only the specification
and the plan, ran its own cycle model with the plan's figures and no
transistor tables, and marked where a figure is arithmetic only. Findings 40
to 42 come from a third such reading, after the lock windows were widened to
±24, the slew term was let act from the handover and the repeats of the last
gear were removed, by a reader with the same inputs and a cycle model of its
own. Findings 43 to 47 come from a fourth such reading, after the slew term
was set to start at the 64th equal decision in lock and the lock windows were
made unclean by a long term or a run of 64. Its reader had the specification
and the changed control logic reference only, and built its own cycle model
from them, without band search or neighbour visits, with a detector noise of
0.5 ps and, for the walk cases, a proportional step of 0.75e-4 to 1.0e-4 of
f, which gave the reference's own run lengths. Finding 48 comes from the
comparison of the model with the transistor loop at ff, and finding 49 from
the comparison of the trim's windows with settled runs.

The status column says what covers the finding in the current build. "Pending"
means the part that carries the test is not built yet, and the case stands on
the pending list of the sign-off (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The fine MSBs plus the modulator's carry reach 256 and read as 0, so a
       pinned accumulator sends the bank to code 0 and the end detector moves
       the band the wrong way. The proportional term wraps the same way.
     - high
     - The sum of MSBs, carry and proportional term saturates at 0 and 255.
       End detection reads the accumulator.
     - ``tests/test_dlf.py`` pins the accumulator at each end, with and
       without the proportional term, and checks that the code never wraps.
       Logic testbench case ``pinned_no_wrap`` pins it at both ends in the
       whole control logic.
     - covered (``dlf``, ``logic``)
   * - 2
     - Loss of lock after 32 equal decisions fires at about 0.8 of the
       proportional step, which a 2 mV supply step gives, and each drop
       restarts the band search.
     - high
     - Only a cycle slip or a saturated accumulator deasserts lock. The loop
       keeps its band and fine code and re-enters the gears.
     - Model runs with a 20 mVpp supply tone from 30 kHz to 10 MHz and a
       10 mV step. Logic testbench case ``slip_relock``.
     - logic covered, model pending
   * - 3
     - A ladder hung on ``vdd`` while the trim moves only the rail loses half
       of the trimmed cancellation on the chip.
     - high
     - The ladder is fed from ``vrail``. The pushing and supply testbenches
       drive ``vdd`` ahead of ``rail_switch`` with the DAC in place.
     - ``pushing`` testbench at every corner. ``supply`` testbench later.
     - covered (``pushing``)
   * - 4
     - With a one-bit rail step the trim null sits 25 mV from the operating
       rail, and the pushing window reaches 75 mV from the null.
     - medium
     - Three rail levels on a two-bit step. The trim compares the outer two
       and returns to the middle.
     - ``pushing`` prints the null's offset from the operating rail. The logic
       testbench checks the final rail level.
     - covered (``pushing``, ``logic`` cases ``trim_*``)
   * - 5
     - The smallest MIM pair in series switches three to twenty times the
       wanted proportional step.
     - high
     - The proportional capacitor sits behind a capacitive divider sized from
       the measured step.
     - ``dco`` prints the measured step as ``dfp_ppm`` at every corner.
     - covered (``dco``)
   * - 6
     - A bandwidth set from the proportional step alone falls below the
       floor once detector jitter is counted.
     - high
     - DCO walk budgeted at 3 ps rms per reference cycle, proportional step
       about 3e-4 of the frequency, jitter budget re-derived.
     - Model rows ``jitter``, ``loop_bw`` and ``loop_bw_typ``.
     - pending (model)
   * - 7
     - With MIM capacitance low at ff the bank shrinks and the lowest
       frequency misses 540 MHz.
     - high
     - Coarse 5 bits, fine 8 bits, bank ratio set at ff with MIM low.
     - Rows ``dco_fmin``, ``dco_fmax`` and ``band_overlap`` at ff and ss.
     - covered (``dco``)
   * - 8
     - A drawn ring runs at 0.45 to 0.8 of its schematic, so a ring sized to
       just meet the range fails after extraction.
     - high
     - The schematic carries floorplan wire loads and reaches 950 MHz at ss.
       Banks and constraints are re-derived from the extracted core.
     - ``dco`` at ss now. Extracted core and its own analog configuration
       with the layout.
     - partly covered, layout pending
   * - 9
     - A fine code locked at mid-range tracks only 1 to 2 % of drift, which a
       warming ring uses up.
     - high
     - Eight fine bits, and in lock a band move with a fine-code shift, lock
       kept asserted.
     - Model run with a 10 °C/ms warm-up ramp. Logic testbench case
       ``band_pairs``, a move in lock between every pair of bands at tt.
     - logic covered, model pending
   * - 10
     - A retiming flop on the reference's rising edge changes ``bb`` inside
       the accumulator's capture window.
     - high
     - The retiming flop runs on the reference's falling edge and the logic
       samples on the rising edge. ``bb`` gets an input delay in the
       constraints.
     - ``bbpd`` unit testbench prints clock-to-output. Flow rows for setup
       and hold at both corners later.
     - partly covered, flow pending
   * - 11
     - A trim whose null lies past an end code kept the mid code, 67 codes
       from the null.
     - medium
     - Both end codes are measured first. If their signs agree the end code
       with the smaller difference is kept and ``trim_fail`` is set.
     - Trim search of the ``pushing`` testbench. Logic testbench cases
       ``trim_fail_low_end`` and ``trim_fail_high_end`` check the kept code.
     - covered (``pushing``, ``logic``)
   * - 12
     - A write of N = 8 drives the search to the top code and the band move
       wraps to code 0, far outside the divider's constraint.
     - medium
     - Registers refuse N outside 12 to 15 and set an error bit. Band moves
       stop at codes 0 and 31 with ``band_fail``.
     - Logic testbench cases ``ratio_writes`` and ``beyond_reach_slow`` and
       ``beyond_reach_fast``.
     - covered (``logic``)
   * - 13
     - Locked, the divider's Gray counter changes on the edge that the
       reference edge is aligned to, so its synchroniser samples it during
       the change. Differences of 0 or 2 read as slips and drop lock.
     - high
     - The first synchroniser flop captures the counter on the falling edge
       of ``clk_ref``, half a reference cycle from the locked divider edge.
     - Logic case ``gray_skew`` sweeps the skew through zero with jitter.
     - covered (``logic``)
   * - 14
     - With the target up to 1.6 % beyond the fine range after the band
       search, a slipping bang-bang detector gives no steady sign, so the
       accumulator never stays at an end and no band move happens.
     - high
     - Signed slips (divider minus reference count) are summed during the
       gears. A non-zero sum moves the band in its direction. The saturation
       rule stays for smaller errors.
     - Logic cases ``signed_slips_fast`` and ``signed_slips_slow``, and the
       twelve lock cases, in which the target often lies beyond the first
       band's fine range. Model cases later.
     - logic covered, model pending
   * - 15
     - A band move in lock shifts the fine code by a step measured only to
       one count in 128 (about 26 fine LSBs), so the phase drifts half a cycle
       before the integrator follows.
     - high
     - Before lock is asserted, the neighbouring band steps are measured as
       differences between settled fine codes in both bands. A move in lock
       also runs a short settle that measures the step again.
     - Logic cases ``measured_steps`` and ``band_pairs``. Model runs later.
     - logic covered, model pending
   * - 16
     - Slipping once every 62 cycles, the detector's balance and the fine
       code both stay within the lock window, so lock is asserted 1.6 % off
       frequency.
     - high
     - Lock is asserted only after three consecutive 64-cycle windows that
       meet both limits with no slip. The lock time counts only a lock that
       holds, with bounded phase error, to the end of the run.
     - Logic case ``lock_windows``. Model lock-time runs with the target
       beyond the fine range.
     - logic covered, model pending
   * - 17
     - The proportional step at 672 MHz is 157 ppm at ff, 342 at tt and 558
       at ss, because a fixed capacitor meets a ring capacitance that the
       band search sets per corner. The ff loop swings by about 200 ps each
       way, the ss loop holds 86 ps peak to peak, and a loop set near 3 MHz
       at tt lands near 5 MHz at ss.
     - high
     - Three binary-weighted proportional units, of which the logic switches
       one to seven with ``bb``. The number, and the tracking integral with
       it, comes from the band found, through a table generated from measured
       unit steps, for a step of 1.5e-4 of the frequency at every N.
     - Model ``loop_bw`` at every corner, ``lock_transistors`` at tt, ss and
       ff, and the spread of the effective step over corners and N printed by
       the gain rule.
     - covered (``model`` ``loop_bw`` 3.40, 3.14 and 4.14 MHz at tt, ss and
       ff with the units and their table); ``lock_transistors`` pending
   * - 18
     - The gate bias ``vg`` is a node of about 100 kohm under four triode
       gates. The ring pulls it by 6 mV at start, the DCO drifts by 1.5e-4 in
       its first microsecond, and its pole near 10 MHz lets it lag the rail
       at the supply tone.
     - high
     - A fine string of 16 taps of about 1.6 kohm with low-threshold switch
       trees. The largest source impedance is 13 to 32 kohm over the corners
       and crossings, and every plate of the banks has a dc restore.
     - ``benches/blocks/dac.py`` (impedance, DNL),
       ``benches/blocks/startup.py`` (drift from 100 ns to 1 us, 1.4e-6 at
       tt), ``supply`` at 10 MHz in CI and 1 MHz outside it.
     - covered at tt (drift), ``supply`` at every corner
   * - 19
     - ``rail_switch`` returns its inverters and decoupling to global node 0,
       which the level above and LVS can't see. The output buffer loads
       ``a_p`` alone and skews the ring.
     - medium
     - A ``vss`` port on every block. ``ring_load`` copies the buffer's first
       two stages onto ``a_n``, ``b_p`` and ``b_n``.
     - ``tests/test_netlists.py`` fails on node 0 inside a subcircuit and on
       unequal loads of the four ring nodes.
     - covered (``pytest``)
   * - 20
     - At ss the loop sat 50 cycles at -120 ps with the DCO's slow state on
       frequency, because the preset was half a proportional step off and the
       integral moves one fine LSB in 50 cycles. Running the gears on
       transistors would take 30 to 34 minutes a corner.
     - high
     - Presets within a quarter of the proportional step, taken from the
       tables that the model's script measures, and the transistor run starts
       with the logic in tracking. The gears are shown by the model and the
       logic testbench.
     - ``loop`` prints ``preset_err_ppm`` at every corner and its CPU time.
     - covered (``preset_err_ppm`` -22.8, 16.7 and -32.8 ppm at tt, ss and
       ff against quarter steps of 40, 32 and 37 ppm in the CI run of
       revision a0707ce, the logic started in tracking)
   * - 21
     - CI took 79 minutes and 477 CPU-minutes on 8 cores, and the next CI
       machine may have two cores and stops at 120 minutes.
     - high
     - Code windows in one transient, mismatch samples that measure only the
       overlap, no parallel ngspice runs inside a testbench, the 1 MHz supply
       tone outside CI, and the loop in two runs.
     - ``.ci/run`` prints its wall and CPU time.
     - open (the CI run of revision 50d14ff on 8 cores, with the KLU solver
       and the trim one code a transient, printed 55 minutes of wall time and 208.6
       CPU-minutes, of which about 150 are the testbenches' ngspice runs and
       about 55 the planted faults' second runs of ``pushing`` and ``model``)
   * - 22
     - ``make test`` on a fresh clone fails until a virtual environment is
       made by hand.
     - low
     - ``make test`` and ``make loop`` set up the environment themselves.
     - A fresh clone with an empty HOME (``.ci/run``).
     - covered (CI)
   * - 23
     - ``dco`` trimmed in band 12 and ``pushing`` and ``loop`` in band 16,
       which no N uses. The null moves with the band, so one stored code can
       take pushing from 0.154 towards 0.2.
     - high
     - The trim runs in the band of each N and the logic stores one code per
       N. ``pushing`` is the worst over the four bands, each with its own
       code.
     - ``pushing`` prints each N's code and pushing at every corner.
     - covered (``pushing``)
   * - 24
     - Three lock windows and both neighbouring band steps measured before
       lock sum to about 40.9 us against the 40 us limit.
     - medium
     - Short neighbour settles sized for a 26-LSB error and the lock budget
       re-derived in the control logic reference.
     - Model ``lock_us`` with margin at every corner.
     - covered (see 26)
   * - 25
     - A 20 mVpp supply tone near 40 to 75 kHz, with pushing at its 0.2
       limit, slews the frequency faster than the tracking integral can
       follow. The phase passes half a reference period and the Gray count
       reads a slip (22 slips at a step of 1.5e-4 and an integral of 4.7e-6 a
       cycle).
     - high
     - A tracking integral of at least 1e-5 of the frequency a cycle, or a
       detector with no hold window.
     - Model tone sweep from 30 kHz to 1 MHz at eight points a decade and on
       to 10 MHz, pushing 0.2, every corner, no slip and phase under 8 ns.
     - covered (``model`` supply runs, a digital term on long runs in lock)
   * - 26
     - The lock budget has no time for pulling the phase in at the start of
       tracking. The ff model took 50.9 us at N = 13 with a swing of 1.7 ns
       at tracking entry, and no logic case ran the longest path.
     - high
     - The last gear's window counts as the first lock window when quiet,
       and the slew term pulls in the phase from the handover. The repeats
       of the last gear that first took up the pull-in were removed, and the
       budget counts one window that is not clean.
     - Model lock at every corner and N, with the worst path forced over 20
       seeds, every run within 40 us.
     - covered (the slew term from the handover, windows within ±24 and
       one unclean window in a budget of 1,836 cycles; ``lock_forced_us``
       35.02 us at ff from ``signoff sim`` of ``model`` on revision abcbf4f,
       and 35.73, 34.94 and 37.02 us at tt, ss and ff over 200 seeds in
       scratch runs of the model on the tables of revision a0707ce)
   * - 27
     - At ss the gear integral steps, derived from the tracking integral,
       scale with the few units there. A neighbour visit with the nominal
       step 22 codes off settles 7.6 codes off, and a tracking band move with
       a 4-code step error reaches 2.6 ns of phase.
     - medium
     - Gear integral steps in fine codes, independent of the units, 64-cycle
       gears after a tracking move, and a measured step taken only after a
       quiet last window.
     - Logic cases ``band_pairs`` with the ss and ff tables and
       ``measured_steps`` at ss.
     - covered (``logic`` cases ``band_pairs_ss``, ``band_pairs_ff``,
       ``measured_steps_ss_*``)
   * - 28
     - A unit sized for four units at tt leaves ff needing 8 to 10 units
       where it has seven, so the effective step spreads 1.78 times.
     - medium
     - The unit sized for about three units at tt near 672 MHz (about 48
       ppm).
     - The gain rule prints every band of tt, ss and ff at N = 12 to 15
       within 1.25e-4 to 1.85e-4.
     - covered (gain rule: 134 to 181 ppm over tt, ss and ff at N = 12 to 15
       for the 150 ppm target, spread 1.35)
   * - 29
     - The jitter budget is understated. The fine LSB is 1.6 to 3
       proportional steps, the detector's hold window 4 to 4.5, and the
       reader's model reached 13.9 ps with 8 to 10 dB of peaking near 2 MHz.
     - medium
     - The budget restated from the model's figures by source, each marked as
       an estimate.
     - Model ``jitter_ps`` at each corner with the measured window and the
       modulator on.
     - covered (budget in the model reference)
   * - 30
     - After a tracking band move at small overlap the fine code lands two
       codes from the outer eighth, within reach of the settle's term, which
       can move the band back.
     - low
     - The move is tested on the accumulator's top bits outside a settle,
       with a wider threshold where the band step is large.
     - Logic case ``band_pairs`` with a band step of 185 codes.
     - covered (``logic`` case ``band_pairs_wide``)
   * - 31
     - The stored trim codes reset with ``rst_n``, from which lock is timed,
       and a trim write during the search is not seen.
     - low
     - Trim registers reset at power-on only, and a write of the programmed
       N's trim restarts the search.
     - Logic cases that trim, pulse ``rst_n`` and lock with the stored code,
       and that write a trim during the search.
     - covered (``logic`` cases ``trim_kept_through_reset``,
       ``trim_write_restarts``)
   * - 32
     - The step carried into the first tracking band move is measured from
       the home code, where a bridged fine bank's step is shorter than from
       code 224. With a table whose step from 224 is 185 codes, the home step
       reads 113 to 150 codes, and the move lands 37 to 72 codes off: every
       seed slipped at 72 codes off, and 55 codes off gave 4.4 to 5.3 ns of
       phase (reader's model, 10 seeds). The ``band_pairs_wide`` case uses
       the table's own step and misses this.
     - high
     - Correct the first move for the fine bank's curvature with a ratio per
       band from the fine-bank testbench, or settle a tracking move from gear
       0 (0.8 to 1.07 ns, no slip, in the reader's model).
     - ``band_pairs_wide`` and ``band_pairs_ss`` with the step that the loop
       measured at its home code.
     - open
   * - 33
     - With a DCO random walk at the budget's 3 ps rms a cycle, the loop's
       own runs of equal decisions reach 44 to 57, so the slew term fires 11
       to 61 times a millisecond on noise and the integrated jitter rose from
       14.3 to 19.0 to 19.8 ps in the worst case tried (reader's model, 0.4
       to 1 M cycles).
     - medium
     - Fire the term at 64 equal decisions. In the reader's model it then
       never fired on noise, the tone sweep stayed free of slips (1.54 to
       1.89 ns) and the 10 mV step peak rose to 1.14 to 1.20 ns.
     - A model run of 0.5 M cycles in lock at each corner with the walk at
       its budget, counting the term's firings and giving the jitter with the
       term on and off.
     - covered (the term starts at the 64th equal decision in lock; with
       the walk at 3 ps rms a cycle over 0.5 M cycles in lock at N = 14 it
       fired 0, 0.18 and 0 times a millisecond at tt, ss and ff, against
       68.2, 169.3 and 45.2 at 32, and the jitter read 8.66, 10.01 and 7.92 ps
       with the term against 8.66, 9.98 and 7.92 without it; ``make
       model-stress`` on revision f693afe, on the block tables of the CI run
       of revision 50d14ff)
   * - 34
     - The term acts only in lock, and the lock windows need a ``bb`` sum
       within 16, which a 53 to 225 kHz supply tone prevents. A part powered
       up with such a tone never asserts lock (0 of 6 to 10 runs in 1 ms),
       and at 53 kHz it slipped 358 times while tracking (reader's model).
     - medium
     - Let the term act from the handover into tracking, and count a window
       in which it fired as clean when it has no slip and its code stays
       within 4. Every case then locked within 3,712 cycles with no slip.
     - Logic and model cases from reset with a 20 mVpp tone at 53, 100 and
       225 kHz and pushing 0.2.
     - covered (tones of 53.3, 100 and 225 kHz from reset, pushing ±0.2,
       N = 15, five seeds, 500 us: no slip in 90 runs, and lock held off in
       88, because the tone swings the error by up to 1.9 ns, past the
       0.35 ns of a settled loop; the two locks, at ss and 100 kHz, came
       at 29.56 us with the error within 260 ps over their windows. Lock
       is withheld under such a tone by design, and the loop tracks it
       without slips; ``make model-stress`` on revision f693afe)
   * - 35
     - The lock budget of 1,772 cycles has 148 cycles of margin, and one
       window with a ``bb`` sum beyond 16 costs 128 to 192. In 1,000 seeds
       1.8 % of starts passed 40 us (reader's model), and the model
       testbench's forced path reached 40.35 us at tt and 43.02 us at ff on
       the merged units (revision of this stage, ``signoff sim`` of
       ``model``).
     - medium
     - Widen the quiet and lock windows' ``bb`` limit to 24 (0.1 % past 40 us
       in the reader's model), or shorten a step of the fixed path, and
       budget one unclean window.
     - The model's forced path with 1,000 seeds a corner, its longest lock
       time and the count past 40 us.
     - covered (windows within ±24 and one unclean window budgeted; none
       of 1,600 forced paths a corner past 40 us in the scratch runs of 26)
   * - 36
     - The plan's cost of the transistor step runs, from its 45-minute figure
       for 120 cycles, came to 84 to 112 CPU-minutes a corner (arithmetic
       only). The reader also read that the settling run makes the trim DAC,
       rail switch and output buffer behavioural, where the specification
       names only the oscillator and the dividers.
     - medium
     - Compare the model with the transistors over the first cycles of each
       response from the locked state. The settling run keeps every block but
       the DCO and the divider as transistors, or counts the banks, DAC and
       rail as part of the oscillator's fitted tables.
     - The loop testbench prints its CPU time per corner.
     - covered (``loop`` prints ``cpu_s`` at each corner, 769 s at tt in the
       CI run of revision 50d14ff; the model is compared with the whole
       transistor deck over the 6 and 12 cycles after a phase and a frequency
       step from lock; the settling run's ring periods are fitted at each
       corner to the loop chain's own table, measured with the transistor
       banks, DAC, rail switch and ring loads, so those count as part of the
       fitted oscillator, and the output buffer's delay only adds a constant
       to the divider's path, which the lock point absorbs)
   * - 37
     - A behavioural DCO that rounds its half period to 1 ps moves in grains
       of 1,344 ppm and swings the settled phase by 40 ps (reader's model).
     - low
     - Keep the phase in real arithmetic and place each edge at 1 fs or
       finer.
     - The behavioural DCO toggled alone, its step within 5 % of the table's.
     - covered (the Verilog DCO keeps its phase in real arithmetic at 1 fs,
       and ``tests/test_loop_decks.py`` checks its periods at both ``pb``
       levels against its table within 1 fs)
   * - 38
     - With ``por_n`` unknown the reset test reads ``dac`` unknown, and if
       trim writes are refused while ``rst_n`` is low, a restore after power-
       on must finish within 148 cycles or lock misses 40 us (stand-in
       register in Icarus, and arithmetic).
     - low
     - Drive ``por_n`` in the reset test with a second phase of ``rst_n``
       alone, and accept trim writes while ``rst_n`` is low.
     - A logic case that writes the trims under ``rst_n`` after a ``por_n``
       pulse and locks within 40 us of release.
     - covered (``logic`` case ``trim_restored_in_reset``, 26.92 us on the
       code written under ``rst_n``, and a second phase of ``rst_n`` alone in
       the reset test with no unknown output; ``signoff sim`` of ``logic``
       on revision dc394ac)
   * - 39
     - The plan still carries the single proportional capacitor, an integral
       step of 1 % of the proportional step (20 per unit gives 1.6 to 8.8 %),
       2.6 to 3 MHz, a 32.9 us budget, one lock window and the loop testbench
       on the whole transistor deck.
     - low
     - The plan's tables brought into line with the control logic reference
       and the testbenches.
     - A reading.
     - covered (the control logic reference lists each departure from the
       plan with the testbench that shows it, section Departures from the
       plan, written from a reading of the plan and of the reference)
   * - 40
     - With the quiet and lock windows widened to ±24 and the slew term
       acting before lock, a 20 mVpp supply tone of 250 to 550 kHz with
       pushing at 0.2 gave three windows within ±24 while the term drove the
       phase through swings of up to 1.6 ns, and lock was asserted in 51 of
       108 runs at 300 to 450 kHz (15 with the old rules). At 300 kHz, seed
       6, the windows summed −14, +10 and −22 with runs of 39, 37 and 43
       (reader's model).
     - medium
     - The reader proposed that a window in which a run of equal decisions
       reaches 32 is not clean, which in its model kept every run of 250 to
       550 kHz unlocked (0 of 180) and the forced paths within 38.25 us. On
       the transistor tables that rule left 5 of 80 forced paths at tt
       unlocked after 50 us (design notes, Lock through a supply tone), so
       it was not kept.
     - Model runs from reset with tones of 250 to 550 kHz, counting false
       locks.
     - covered (a lock window is not clean when the slew term was on in
       more than 4 of its cycles or a run reached 64 in it; tones of 250 to
       550 kHz in 50 kHz steps, pushing ±0.2, six seeds, gave 0 false locks
       in 84 runs at each corner, against 53, 59 and 56 before, with no
       slip, and the forced lock paths locked 160 of 160 with the longest at
       35.06, 34.69 and 35.02 us; ``make model-stress`` on revision f693afe,
       on the block tables of the CI run of revision 50d14ff; ``logic`` case
       ``window_term``)
   * - 41
     - The text did not say whether a run that reaches 32 within the rest
       gets the term once the rest ends. The two readings gave 0.84 and 5.7
       ns of phase error at 53.3 kHz with pushing at 0.2 (reader's model,
       seed 1).
     - low
     - The control logic reference states that such a run gets the term from
       the first cycle after the rest, as the RTL and its twin do.
     - ``tests/test_control.py`` (a run inside the rest gets no term and the
       same run after it does).
     - covered (``pytest``)
   * - 42
     - A neighbour visit given up on a slip leaves the phase near half a
       period, and gear 0 at home can hand over about 5 codes off, more
       than the slew term holds. Ki_track then needed 4 to 7 windows, and
       lock came 448 to 576 cycles after the handover (37.58 and 36.88 us);
       past 40 us is arithmetic only, for a visit given up after more than
       52 cycles. One case in 434 give-ups (reader's model).
     - low
     - Settle after a given-up visit like the return, in gears 1 to 3 from
       the saved home accumulator.
     - The model's forced paths with a true step of 185 codes and a visit
       given up on a slip.
     - open
   * - 43
     - Supply tones of 650 to 900 kHz (20 mVpp, pushing 0.2, from reset,
       walk 3 ps rms) force runs of only 24 to 34 decisions, so the term
       never starts and no run reaches 64, and three windows pass: at
       700 kHz and a step of 1.5e-4, 20 of 20 seeds locked, 12 of them with
       the error above 0.35 ns (worst 452 ps); over 650 to 900 kHz and steps
       of 0.75e-4 to 2.6e-4 the worst was 405 to 485 ps (reader's model,
       seeds 1 to 20, 6,000 cycles). Tones of 250 to 600 kHz no longer lock.
     - medium
     - Extend the long model runs of tones up to 1.5 MHz and state the band
       in the control logic reference, or judge the error's amplitude in a
       lock window.
     - ``make model-stress`` with tones to 1.5 MHz, counting false locks.
     - open
   * - 44
     - The DCO walk alone can hold lock off past the budget, with the old
       rules as with the new: at a step of 1.0e-4, 3 of 400 seeds asserted
       lock more than 404 cycles after the handover (seed 274 after 512, with
       70 ps of peak error and window sums of −30 and +34); at 0.85e-4, 11
       of 400, the longest 896 cycles, about 42.9 us on a typical path
       (reader's model, walk 3 ps rms).
     - medium
     - Scale the window's sum limit with the walk, or accept three clean
       windows out of four.
     - Model lock paths with the walk at its budget and the smallest
       proportional step of the gain table.
     - open
   * - 45
     - With the term at 64 in lock, a 31.5 mV supply step (3.5e-3 of f)
       after lock slipped and dropped lock in 7 of 10 runs (seeds 1 to 5,
       both signs, step 1.5e-4), where a term at 32 held every run with a
       peak of 9.3 to 10.0 ns; below the slip every step peaked 0.4 to
       0.8 ns higher, 2.70 against 1.90 ns at 18 mV (reader's model). The
       specification has no supply-step row.
     - low to medium
     - State the step tolerance in the reference, or start the in-lock term
       early when the accumulator has moved during the run.
     - Model supply steps after lock from 10 to 40 mV, counting slips.
     - open
   * - 46
     - A 20 mVpp tone of 20 to 50 kHz after lock peaked at 1.19 ns against
       0.67 ns with the term at 32, with no slip (reader's model, step
       1.5e-4), within the reference's own figure of up to 1.9 ns.
     - low
     - Record the figure; the early start of finding 45 would recover most
       of it.
     - The ``model`` testbench's supply runs after lock.
     - open
   * - 47
     - The in-lock threshold of 64 leaves little margin over the walk it was
       raised for: at a step of 0.75e-4 the longest runs were 65 to 68; the
       term fired 4, 10 and 21 times a millisecond at walks of 3.0, 3.3 and
       3.6 ps rms, with 10.3, 12.7 and 15.4 ps rms against 9.9, 11.7 and
       13.7 ps with no term (reader's model).
     - low
     - Set the in-lock threshold from the run lengths at the smallest
       proportional step with a margin (about 80), or use the early start of
       finding 45.
     - ``make model-stress`` with walks of 3.0 to 3.6 ps rms at every
       corner, counting firings.
     - open
   * - 48
     - The fine bank steps unevenly: at ff the carries into bit 4 and above
       step 785 to 2,803 ppm against 120 to 400 ppm between them (scratch
       run of band 16 at every 16th code and the code before it), and the
       model's table, which takes the fine shape from codes 0, 128 and 255,
       put the step at the loop's code a third high (341 against 251 ppm),
       which sets ``model_freq_step`` at 23.60 % at ff. At ss two-cycle
       windows read possible down steps at 159 to 160 and 191 to 192, not
       confirmed in longer windows. The ss settling run turned from a hold
       of 25.9 ps to a miss with a different preset table.
     - high
     - Measure the fine bank at every code in a few bands (the sweep of all
       256 fine codes) and size the bridge and its parasitics for a DNL
       within the plan's bound, then take the model's fine shape from
       enough codes to hold the carries.
     - The sweep of all fine codes as a make target, its DNL recorded; the
       ``loop`` testbench's frequency step at ff.
     - open
   * - 49
     - The trim testbenches read each code's difference from short windows
       after a rail step inside one transient, where the logic counts
       4,096-cycle windows. Against runs held 260 ns a level, the old windows
       missed by 32 to 317 kHz (ss, N = 14, code 64: −27.4 against
       289.6 kHz), where a code's difference moves by 150 to 450 kHz, so the
       testbench's trim code can differ from the logic's by a code or more.
       The settled runs lacked the sign-off tool's ngspice set-up; the one
       code settled under it missed by 32 kHz (design notes, Held start and
       measured time step).
     - medium
     - Run each rail level of a code apart from a held start on a step from
       the measured frequency, at a CPU time no higher than today's.
     - Settled references under the sign-off set-up for the codes of every
       corner, against the testbench's windows.
     - open
