Design review
=============

Every finding below was shown with a failing case, and no limit was eased to
meet it. Findings 1 to 12 come from a reading of the specification and the
plan before design work, and findings 13 to 16 from a second reading checked
by arithmetic only. Findings 17 to 24 come from a reading of the first
transistor loop, its netlists, testbenches and corner runs. Findings 25 to 47
come from four readings of the changed plan and of the control logic
reference, each made with a cycle model of its own that is not part of this
repository, so those models' figures are not repeated here. Finding 48 comes
from the comparison of the model with the transistor loop at ff, finding 49
from the comparison of the trim's windows with settled runs, findings R9
and R10 from a reading of the build as a PLL designer over every corner, and
findings R11 to R16 from a reading of the netlists against the crossing runs.
Findings C1 to C6 come from a reading of the changed plan (unit-plate banks,
a rebalanced core with an optional balance select, the divider's first cells
and a detector without memory) by a reviewer with no part in it, who got only
the specification and the plan and worked each case with scratch decks on the
kit and arithmetic, not with the project's netlists. Findings S1 to S5 come
from a reading of the slew term's change before lock (from 4 to 1 fine LSB)
by a reviewer with no part in it, who got the specification, the plan and
the control reference's tracking and lock sections, and worked each case in
a cycle model of its own that is not part of this repository.

The status gives what covers the finding in the current build: the test or
testbench case, and the row of the locked limits that gates it. A figure that
is printed and judged by no row is named as such. A pending finding stands on
the pending list of the sign-off (``signoff/pending``) under the key given.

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
     - ``tests/test_dlf.py`` cases ``top`` and ``bottom`` pin the accumulator
       at each end, with and without the proportional term. ``logic`` case
       ``pinned_no_wrap`` pins it at both ends in the whole control logic.
     - covered (``make test``, ``logic_failures``)
   * - 2
     - Loss of lock after 32 equal decisions fires at about 0.8 of the
       proportional step, which a 2 mV supply step gives, and each drop
       restarts the band search.
     - high
     - Only a cycle slip or a saturated accumulator deasserts lock. The loop
       keeps its band and fine code and re-enters the gears.
     - ``logic`` case ``slip_relock``. The ``model`` supply runs after lock
       at N = 15: a 20 mVpp tone at eight points a decade from 30 kHz and at
       10 MHz, and a 10 mV step, each with pushing at +0.2 and −0.2.
     - covered (``logic_failures``, ``supply_tone_lock``,
       ``supply_tone_slips``)
   * - 3
     - A ladder hung on ``vdd`` while the trim moves only the rail loses half
       of the trimmed cancellation on the chip.
     - high
     - The ladder is fed from ``vrail``. The pushing and supply testbenches
       drive ``vdd`` ahead of ``rail_switch`` with the DAC in place.
     - ``pushing`` and ``supply`` at every corner.
     - covered (``pushing``, ``supply_tie``)
   * - 4
     - With a one-bit rail step the trim null sits 25 mV from the operating
       rail, and the pushing window reaches 75 mV from the null.
     - medium
     - Three rail levels on a two-bit step. The trim compares the outer two
       and returns to the middle.
     - ``pushing`` judges pushing after the trim and prints the null's offset
       (``null_offset_mv_n12`` to ``_n15``, judged by no row). ``logic``
       cases ``trim_success``, ``trim_fail_low_end`` and
       ``trim_fail_high_end`` check the rail levels.
     - covered (``pushing``, ``logic_failures``)
   * - 5
     - The smallest MIM pair in series switches three to twenty times the
       wanted proportional step.
     - high
     - The proportional legs sit behind a capacitive divider sized from the
       measured step.
     - ``model`` measures the unit step at each corner for its bandwidth.
       ``dco`` prints ``dfp_ppm``, judged by no row. The planted fault
       ``prop_cap_x10`` fails ``loop_bw``.
     - covered (``loop_bw``, ``loop_bw_typ``)
   * - 6
     - A bandwidth set from the proportional step alone falls below the
       floor once detector jitter is counted.
     - high
     - DCO walk budgeted at 3 ps rms per reference cycle, proportional step
       set by the gain table (finding 17), jitter budget re-derived.
     - ``model`` figures ``jitter_ps`` and ``bw_mhz`` at every corner (5.40,
       6.67 and 4.70 ps, 3.50, 3.11 and 4.08 MHz at tt, ss and ff in the CI
       run of revision 4bb62eb).
     - covered (``jitter``, ``loop_bw``, ``loop_bw_typ``)
   * - 7
     - With MIM capacitance low at ff the bank shrinks and the lowest
       frequency misses 540 MHz.
     - high
     - Coarse 5 bits, fine 8 bits, bank ratio set at ff with MIM low.
     - ``dco`` at every corner, and five mismatch samples for the overlap.
     - covered (``dco_fmin``, ``dco_fmax``, ``band_overlap``,
       ``band_overlap_mismatch``)
   * - 8
     - A drawn ring runs at 0.45 to 0.8 of its schematic, so a ring sized to
       just meet the range fails after extraction.
     - high
     - The schematic carries floorplan wire loads and reaches 950 MHz at ss.
       Banks and constraints are re-derived from the extracted core.
     - ``dco`` at ss (955.7 MHz in the CI run of revision 4bb62eb). The
       extracted core in its own analog configuration.
     - schematic covered (``dco_fmax``), layout pending
       (``ring_core_layout``)
   * - 9
     - A fine code locked at mid-range tracks only 1 to 2 % of drift, which a
       warming ring uses up.
     - high
     - Eight fine bits, and in lock a band move with a fine-code shift, lock
       kept asserted.
     - ``logic`` cases ``band_pairs_tt``, ``band_pairs_ss`` and
       ``band_pairs_ff``, moves in lock from a band to the next as the DCO
       cools. The ``model`` warm-up of 10 °C in 1 ms after lock.
     - covered (``logic_failures``, ``warmup_lock``)
   * - 10
     - A retiming flop on the reference's rising edge changes ``bb`` inside
       the accumulator's capture window.
     - high
     - The retiming flop runs on the reference's falling edge and the logic
       samples on the rising edge. ``bb`` gets an input delay in the
       constraints.
     - ``benches/blocks/bbpd.py`` prints the clock-to-output outside CI
       (``make crossings``), judged by no row. Flow rows for setup and hold
       at both corners.
     - pending (``openroad_flow`` and the ``cuave:spec:flow_*`` keys)
   * - 11
     - A trim whose null lies past an end code kept the mid code, 67 codes
       from the null.
     - medium
     - Both end codes are measured first. If their signs agree the end code
       with the smaller difference is kept and ``trim_fail`` is set.
     - ``logic`` cases ``trim_fail_low_end`` and ``trim_fail_high_end``
       check the kept code. ``tests/test_trim.py``
       ``test_search_fails_when_the_ends_agree_and_keeps_the_smaller_end``
       checks the testbenches' own search. ``pushing`` prints ``trim_fail``,
       judged by no row.
     - covered (``logic_failures``, ``make test``)
   * - 12
     - A write of N = 8 drives the search to the top code and the band move
       wraps to code 0, far outside the divider's constraint.
     - medium
     - Registers refuse N outside 12 to 15 and set an error bit. Band moves
       stop at codes 0 and 31 with ``band_fail``.
     - ``logic`` cases ``ratio_writes``, ``beyond_reach_slow`` and
       ``beyond_reach_fast``.
     - covered (``logic_failures``)
   * - 13
     - Locked, the divider's Gray counter changes on the edge that the
       reference edge is aligned to, so its synchroniser samples it during
       the change. Differences of 0 or 2 read as slips and drop lock.
     - high
     - The first synchroniser flop captures the counter on the falling edge
       of ``clk_ref``, half a reference cycle from the locked divider edge.
     - ``logic`` case ``gray_skew`` sweeps the skew through zero with jitter.
     - covered (``logic_failures``)
   * - 14
     - With the target up to 1.6 % beyond the fine range after the band
       search, a slipping bang-bang detector gives no steady sign, so the
       accumulator never stays at an end and no band move happens.
     - high
     - Signed slips (divider minus reference count) are summed during the
       gears. A non-zero sum moves the band in its direction. The saturation
       rule stays for smaller errors.
     - ``logic`` cases ``signed_slips_fast``, ``signed_slips_slow`` and the
       twelve ``lock`` cases. The ``model`` lock runs at each N and its forced
       lock paths, which run the same rule.
     - covered (``logic_failures``, ``lock_time``, ``lock_time_worst``)
   * - 15
     - A band move in lock shifts the fine code by a step measured only to
       one count in 128 (about 26 fine LSBs), so the phase drifts half a cycle
       before the integrator follows.
     - high
     - Before lock is asserted, the neighbouring band steps are measured as
       differences between settled fine codes in both bands. A move in lock
       also runs a short settle that measures the step again.
     - ``logic`` cases ``measured_steps``, ``measured_steps_ss_long``,
       ``measured_steps_ss_short`` and ``band_pairs_*``. The ``model`` forced
       lock paths, which visit both neighbours before lock.
     - covered (``logic_failures``, ``lock_time_worst``)
   * - 16
     - Slipping once every 62 cycles, the detector's balance and the fine
       code both stay within the lock window, so lock is asserted 1.6 % off
       frequency.
     - high
     - Lock is asserted only after three consecutive 64-cycle windows that
       meet both limits with no slip. The lock time counts only a lock that
       holds, with bounded phase error, to the end of the run.
     - ``logic`` cases ``lock_windows`` and ``window_limit``. The ``model``
       lock times at each N and on the forced paths.
     - covered (``logic_failures``, ``lock_time``, ``lock_time_worst``)
   * - 17
     - A fixed proportional capacitor meets a ring capacitance that the band
       search sets per corner, so the proportional step spreads several times
       over the corners, the ff loop swings far each way and a loop set near
       3 MHz at tt lands far higher at ss.
     - high
     - Three binary-weighted proportional units, of which the logic switches
       one to seven with ``bb``. The number, and the tracking integral with
       it, comes from the band found, through a table generated from measured
       unit steps, for a step of 1.5e-4 of the frequency at every N.
     - ``model`` bandwidth at every corner, the ``loop`` settling run's hold
       at every corner (3.50, 3.11 and 4.08 MHz, 13.12, 25.90 and 13.80 ps at
       tt, ss and ff in the CI run of revision 4bb62eb).
     - covered (``loop_bw``, ``loop_bw_typ``, ``lock_transistors_typ``,
       ``lock_transistors``)
   * - 18
     - The gate bias ``vg`` is a high-impedance node under four triode gates.
       The ring pulls it at start, the DCO drifts in its first microsecond,
       and its pole near 10 MHz lets it lag the rail at the supply tone.
     - high
     - A fine string of 16 taps of about 1.6 kohm with low-threshold switch
       trees. Every plate of the banks but the shunted units of fine bits 0
       to 3 has a dc restore.
     - ``supply`` at 10 MHz at every corner, and at 1 MHz outside CI
       (``make supply-tones``). ``benches/blocks/dac.py`` (impedance, DNL)
       and ``benches/blocks/startup.py`` (drift from 100 ns to 1 us) run
       outside CI, judged by no row.
     - covered (``supply_tie``)
   * - 19
     - ``rail_switch`` returns its inverters and decoupling to global node 0,
       which the level above and LVS can't see. The output buffer loads
       ``a_p`` alone and skews the ring.
     - medium
     - A ``vss`` port on every block. ``ring_load`` copies the buffer's first
       two stages onto ``a_n``, ``b_p`` and ``b_n``.
     - ``tests/test_netlists.py``
       ``test_no_block_returns_to_a_global_ground`` and
       ``test_every_ring_node_carries_the_same_load_in_the_chain``.
     - covered (``make test``)
   * - 20
     - At ss a preset half a proportional step off held the loop far from
       its lock point for 50 cycles, the time the integral takes to move one
       fine LSB. Running the gears on transistors would take over 30 minutes
       a corner.
     - high
     - Presets within a quarter of the proportional step, taken from the
       tables that the model's script measures, and the transistor run starts
       with the logic in tracking. The gears are shown by the model and the
       logic testbench.
     - ``loop`` settling run's start error and hold at every corner.
       ``preset_err_ppm``, its share of a quarter step and ``cpu_s`` are
       printed and judged by no row.
     - covered (``lock_start_error``, ``lock_transistors_typ``,
       ``lock_transistors``)
   * - 21
     - CI's CPU time was far beyond what 2 cores finish within the
       120-minute stop.
     - high
     - Code windows in one transient, mismatch samples that measure only the
       overlap, no parallel ngspice runs inside a testbench, the 1 MHz supply
       tone outside CI, the loop in two runs, KLU and a one-code trim search.
     - ``.ci/run`` prints its wall and CPU time.
     - covered by R9
   * - 22
     - ``make test`` on a fresh clone fails until a virtual environment is
       made by hand.
     - low
     - ``make test`` and ``make loop`` set up the environment themselves.
     - ``.ci/run`` runs ``make test`` with an empty HOME.
     - covered (CI)
   * - 23
     - ``dco`` trimmed in band 12 and ``pushing`` and ``loop`` in band 16,
       which no N uses. The null moves with the band, so one stored code can
       take pushing towards its limit.
     - high
     - The trim runs in the band of each N and the logic stores one code per
       N. ``pushing`` is the worst over the four bands, each with its own
       code.
     - ``pushing`` prints each N's code and pushing at every corner, and
       ``pushing_max`` is the worst.
     - covered (``pushing``)
   * - 24
     - Three lock windows and both neighbouring band steps measured before
       lock sum to about 40.9 us against the 40 us limit.
     - medium
     - Short neighbour settles sized for a 26-LSB error and the lock budget
       re-derived (Control logic, section Lock time).
     - ``model`` ``lock_us`` and ``lock_forced_us`` at every corner (28.10,
       30.90 and 33.04 us, 35.06, 34.69 and 35.02 us at tt, ss and ff in
       the CI run of revision 4bb62eb).
     - covered (``lock_time``, ``lock_time_worst``)
   * - 25
     - A 20 mVpp supply tone near 40 to 75 kHz, with pushing at its 0.2
       limit, slews the frequency faster than the tracking integral can
       follow. The phase passes half a reference period and the Gray count
       reads a slip.
     - high
     - A digital term on long runs of equal decisions slews the fine code
       with the tone (Control logic, section Sequence).
     - The ``model`` supply runs of finding 2 at every corner. The largest
       error is printed as ``supply_error_ps``, judged by no row.
     - covered (``supply_tone_lock``, ``supply_tone_slips``)
   * - 26
     - The lock budget has no time for pulling the phase in at the start of
       tracking. The ``model`` testbench at ff took 50.9 us at N = 13
       (revision b0bbec9).
     - high
     - The last gear's window counts as the first lock window when quiet,
       and the slew term pulls in the phase from the handover. The budget
       counts one window that is not clean.
     - ``model`` forced lock paths, 20 seeds at each N and target (160 a
       corner). ``logic`` cases ``lock_forced_tt``, ``lock_forced_ss`` and
       ``lock_forced_ff``.
     - covered (``lock_time``, ``lock_time_worst``, ``logic_failures``)
   * - 27
     - At ss the gear integral steps, derived from the tracking integral,
       scale with the few units there, so a neighbour visit with a wrong
       nominal step settles codes off and a tracking band move with a small
       step error reaches nanoseconds of phase.
     - medium
     - Gear integral steps in fine codes, independent of the units, 64-cycle
       gears after a tracking move, and a measured step taken only after a
       quiet last window.
     - ``logic`` cases ``band_pairs_ss``, ``band_pairs_ff``,
       ``measured_steps_ss_long`` and ``measured_steps_ss_short``.
       ``tests/test_control.py``
       ``test_gear_gains_do_not_follow_the_units``.
     - covered (``logic_failures``, ``make test``)
   * - 28
     - A unit sized for four units at tt leaves ff needing 8 to 10 units
       where it has seven, so the effective step spreads widely.
     - medium
     - The unit sized for about three units at tt near 672 MHz (about 48
       ppm).
     - ``model/gain_rule.py`` on revision 407fe44 gives 134.3 to 180.6 ppm
       over tt, ss and ff at N = 12 to 15 for the 150 ppm target, a spread
       of 1.345, judged by no row. ``tests/test_gain_rule.py`` holds the
       committed table to the committed steps.
     - covered (``loop_bw``, ``loop_bw_typ``, ``make test``)
   * - 29
     - The jitter budget is understated. The fine LSB is 1.6 to 3
       proportional steps and the detector's hold window 4 to 4.5, which the
       budget left out.
     - medium
     - The budget restated from the model's figures by source, each marked as
       an estimate (Phase-domain model, section Jitter budget).
     - ``model`` ``jitter_ps`` at every corner with the measured window and
       the modulator on.
     - covered (``jitter``)
   * - 30
     - After a tracking band move at small overlap the fine code lands two
       codes from the outer eighth, within reach of the settle's term, which
       can move the band back.
     - low
     - The move is tested on the accumulator's top bits outside a settle,
       with a wider threshold where the band step is large.
     - ``logic`` case ``band_pairs_wide``, a band step of 185 codes.
     - covered (``logic_failures``)
   * - 31
     - The stored trim codes reset with ``rst_n``, from which lock is timed,
       and a trim write during the search is not seen.
     - low
     - Trim registers reset at power-on only, and a write of the programmed
       N's trim restarts the search.
     - ``logic`` cases ``trim_kept_through_reset`` and
       ``trim_write_restarts``.
     - covered (``logic_failures``)
   * - 32
     - The step carried into the first tracking band move is measured from
       the home code, where a bridged fine bank's step is shorter than from
       code 224, so with a wide band step the move lands tens of codes off
       and can slip. The ``band_pairs_wide`` case uses the table's own step
       and misses this.
     - high
     - Correct the first move for the fine bank's curvature with a ratio per
       band from the fine-bank testbench, or settle a tracking move from gear
       0.
     - ``band_pairs_wide`` and ``band_pairs_ss`` with the step that the loop
       measured at its home code.
     - pending (``review_first_move_step``)
   * - 33
     - With a DCO walk of 3 ps rms a cycle, the loop's own runs of equal
       decisions pass 32, so a term at 32 fires on noise and raises the
       jitter. In lock at N = 14 it fired 68.2, 169.3 and 45.2 times a
       millisecond at tt, ss and ff, with 11.68, 17.81 and 8.79 ps against
       8.66, 9.98 and 7.92 ps without it (``make model-stress`` on revision
       d724d50).
     - medium
     - The term starts at the 64th equal decision in lock.
     - ``make model-stress``, 0.5 M cycles in lock with the walk at every
       corner, outside CI and judged by no row: 0, 0.18 and 0 firings a
       millisecond, 8.66, 10.01 and 7.92 ps (revision f693afe). ``logic``
       case ``slew_term``.
     - covered (``logic_failures``)
   * - 34
     - The term acts only in lock, and the lock windows need a ``bb`` sum
       within 16, which a 53 to 225 kHz supply tone prevents. A part powered
       up with such a tone never asserts lock and slips while tracking.
     - medium
     - Let the term act from the handover into tracking. Lock stays withheld
       under such a tone, which swings the error past the 0.35 ns of a
       settled loop, and the loop tracks it without slips.
     - ``make model-stress``, 20 mVpp tones of 53.3, 100 and 225 kHz from
       reset, pushing ±0.2, five seeds, outside CI and judged by no row: no
       slip in 90 runs, lock in 2 (revision f693afe).
     - covered (outside CI)
   * - 35
     - The lock budget of 1,772 cycles has 148 cycles of margin, and one
       window with a ``bb`` sum beyond 16 costs 128 to 192 cycles.
     - medium
     - The quiet and lock windows' ``bb`` limit widened to 24, and one
       unclean window budgeted.
     - ``model`` forced lock paths (finding 26). ``logic`` case
       ``window_limit``.
     - covered (``lock_time_worst``, ``logic_failures``)
   * - 36
     - The plan's cost of the transistor step runs came to 84 to 112
       CPU-minutes a corner (arithmetic). The settling run made the trim DAC,
       rail switch and output buffer behavioural, where the specification
       names only the oscillator and the dividers.
     - medium
     - The model is compared with the whole transistor deck over the 6 and
       12 cycles after a phase and a frequency step from lock. The settling
       run's ring is fitted to a table measured with the transistor banks,
       DAC, rail switch and ring loads, which count as part of the fitted
       oscillator.
     - ``loop`` at every corner. ``cpu_s`` is printed and judged by no row.
     - covered (``model_phase_step``), ``model_freq_step`` pending at ff
       (``cuave:spec:model_freq_step``, finding 48)
   * - 37
     - A behavioural DCO that rounds its half period to 1 ps moves in grains
       of 1,344 ppm (arithmetic) and swings the settled phase.
     - low
     - Keep the phase in real arithmetic and place each edge at 1 fs or
       finer.
     - ``tests/test_loop_decks.py``
       ``test_dco_divider_divides_its_table_period_and_follows_pb`` checks the
       periods at both ``pb`` levels against the table within 1 fs.
     - covered (``make test``)
   * - 38
     - With ``por_n`` unknown the reset test read ``dac`` unknown, and if
       trim writes are refused while ``rst_n`` is low, a restore after
       power-on must finish within 148 cycles or lock misses 40 us
       (arithmetic).
     - low
     - Drive ``por_n`` in the reset test with a second phase of ``rst_n``
       alone, and accept trim writes while ``rst_n`` is low.
     - ``logic`` case ``trim_restored_in_reset``. The reset test's second
       phase of ``rst_n`` alone.
     - covered (``logic_failures``, ``logic_reset_unknowns``)
   * - 39
     - The plan still carried the single proportional capacitor, an integral
       step of 1 % of the proportional step, 2.6 to 3 MHz, a 32.9 us budget,
       one lock window and the loop testbench on the whole transistor deck.
     - low
     - Each departure listed with the testbench that shows it (Control
       logic, section Departures from the plan).
     - A reading of the plan and of the reference.
     - covered (a document, judged by no row)
   * - 40
     - With the windows widened to ±24 and the term acting before lock, a
       20 mVpp supply tone of 250 to 550 kHz with pushing at 0.2 let three
       windows pass while the term swung the phase. Lock was false in 53, 59
       and 56 of 84 runs at tt, ss and ff (``make model-stress`` on revision
       d724d50).
     - medium
     - A lock window is not clean when the slew term was on in more than 4 of
       its cycles or a run reached 64 in it.
     - ``make model-stress``, tones of 250 to 550 kHz in 50 kHz steps,
       pushing ±0.2, six seeds, outside CI and judged by no row: no false
       lock in 84 runs a corner (revision f693afe). ``logic`` case
       ``window_term``. The ``model`` forced lock paths under the rule.
     - covered (``logic_failures``, ``lock_time_worst``)
   * - 41
     - The text did not say whether a run that reaches 32 within the rest
       gets the term once the rest ends, and the two readings differ by
       nanoseconds of phase under a 53.3 kHz tone.
     - low
     - The control logic reference states that such a run gets the term from
       the first cycle after the rest, as the RTL and its twin do.
     - ``tests/test_control.py`` ``test_digital_term_rests_after_a_run``.
       ``logic`` case ``slew_term``.
     - covered (``make test``, ``logic_failures``)
   * - 42
     - A neighbour visit given up on a slip leaves the phase near half a
       period, and gear 0 at home can hand over further off than the slew
       term holds, so lock can come late.
     - low
     - Settle after a given-up visit like the return, in gears 1 to 3 from
       the saved home accumulator.
     - The model's forced paths with a true step of 185 codes and a visit
       given up on a slip.
     - pending (``review_given_up_visit``)
   * - 43
     - Supply tones of 650 to 900 kHz (20 mVpp, pushing 0.2, from reset)
       force runs too short to start the term or reach 64, so three windows
       can pass and lock is asserted with the error above 0.35 ns.
     - medium
     - Extend the long model runs of tones up to 1.5 MHz and state the band
       in the control logic reference, or judge the error's amplitude in a
       lock window.
     - ``make model-stress`` with tones to 1.5 MHz, counting false locks.
     - pending (``review_tone_above_600khz``)
   * - 44
     - The DCO walk alone can hold lock off past the budget at a small
       proportional step, with the old window rules as with the new.
     - medium
     - Scale the window's sum limit with the walk, or accept three clean
       windows out of four.
     - Model lock paths with the walk at its budget and the smallest
       proportional step of the gain table.
     - pending (``review_walk_lock_time``)
   * - 45
     - With the term at 64 in lock, a supply step of about 30 mV after lock
       can slip and drop lock where a term at 32 held, and smaller steps
       peak higher. The locked rows judge a 10 mV step only.
     - low to medium
     - State the step tolerance in the reference, or start the in-lock term
       early when the accumulator has moved during the run.
     - Model supply steps after lock from 10 to 40 mV, counting slips.
     - pending (``review_supply_step_in_lock``)
   * - 46
     - A 20 mVpp tone of 20 to 50 kHz after lock peaks higher with the term
       at 64 than at 32, with no slip.
     - low
     - Record the figure against the reference's own figure of up to 1.9 ns.
     - The ``model`` supply runs after lock from 30 kHz at every corner. Each
       tone's largest error is printed, and the worst as
       ``supply_error_ps`` (1,799.1, 1,693.8 and 1,876.1 ps at tt, ss and ff
       on revision ca07bc5), judged by no row.
     - covered (``supply_tone_lock``, ``supply_tone_slips``)
   * - 47
     - The in-lock threshold of 64 leaves little margin over the runs of a
       DCO walk of 3.0 to 3.6 ps rms at the smallest proportional step.
     - low
     - Set the in-lock threshold from the run lengths at the smallest
       proportional step with a margin, or use the early start of finding
       45.
     - ``make model-stress`` with walks of 3.0 to 3.6 ps rms at every
       corner, counting firings.
     - pending (``review_walk_threshold_margin``)
   * - 48
     - The fine bank steps unevenly across its carries into bit 4 and above,
       and the model's table takes the fine shape from codes 0, 128 and 255.
       At ff the model put the step at the loop's code a third high (341
       against 251 ppm in the CI run of revision 50d14ff), which sets
       ``freq_step_err_pct`` at 23.60 % at ff (CI run of revision 4bb62eb).
     - high
     - Measure the fine bank at every code in a few bands and size the bridge
       and its parasitics for a DNL within the plan's bound, then take the
       model's fine shape from enough codes to hold the carries.
     - The sweep of all fine codes as a make target, its DNL recorded. The
       ``loop`` testbench's frequency step at ff. The unit-plate fine bank
       read a DNL of −0.37 to +0.44 LSB at tt, ss and ff (``make
       fine-sweep``, revision 4f10f86), and the model takes the fine shape
       from every 32nd code. The frequency step still misses 20 % at one
       corner.
     - covered for the bank (``make fine-sweep``); pending
       (``cuave:spec:model_freq_step``)
   * - 49
     - The trim testbenches read each code's difference from short windows
       after a rail step inside one transient, where the logic counts
       4,096-cycle windows, so the testbench's trim code can differ from the
       logic's by a code or more.
     - medium
     - Run each rail level of a code apart from a held start on a step from
       the measured frequency, at a CPU time no higher than today's.
     - Settled references under the sign-off set-up for the codes of every
       corner, against the testbench's windows.
     - pending (``review_trim_window_error``)
   * - R9
     - The CI run of revision 4bb62eb printed 279.8 CPU-minutes and 75
       minutes of wall time, and that of revision 656184a 175.9 CPU-minutes
       and 50 minutes on another machine. On 2 cores 280 CPU-minutes pass the
       120-minute stop. The planted faults reran ``pushing`` and ``model`` at
       three corners, about 55 CPU-minutes of it.
     - high
     - Each fault on the shortest testbench whose row it moves:
       ``prop_cap_x10`` at ``loop_bw_typ`` (``model`` at tt alone) and
       ``dac_taps_reversed`` at ``dac_monotonic`` of the DAC testbench. The
       trim stops at its first code within reach of the survey's slope, and
       the transistor loop places its own reference in one transient.
     - The CI run of revision fd17cdd printed 25 min 43 s of wall time and
       89.7 CPU-minutes on 8 cores, the faults 183 s, each caught (design
       notes, Testbench CPU time).
     - covered (CI)
   * - R10
     - The transistor cycles' count and sign, the forced lock paths and the
       model's supply and warm-up runs were printed and gated nothing.
     - medium
     - Six locked rows. The review table, the pending list and the notes
       brought to the build.
     - ``lock_transistors_count`` and ``lock_transistors_sign`` (``loop``),
       ``lock_time_worst``, ``supply_tone_lock``, ``supply_tone_slips`` and
       ``warmup_lock`` (``model``), each at tt, ss and ff. Before the rows
       were locked, the CI run of revision 4bb62eb printed the count and sign
       right at every corner and the forced paths within 35.06, 34.69 and
       35.02 us, and ``supply_slips`` read 0 at every corner on revision
       ca07bc5. The CI run of revision fd17cdd held every one at every corner,
       with forced paths of 35.10, 35.73 and 35.73 us. The README, the model
       reference's results and this table give those figures.
     - covered (``loop``, ``model``)
   * - R11
     - At slow and cold the trim's difference read +14.0 MHz at code 0 and
       +7.5 MHz at code 127, so the null lay near code 274, above the rail,
       and with fast devices and slow passives below code 0. Pushing after
       trim read 0.958 and 0.537 at two crossings.
     - high
     - Rebalance the latch against the load, with the triode branch at the
       kit's modelled widths, so that the null lies in codes 2 to 125 at the
       three corners and the five crossings, or add a static balance select.
     - ``dco`` and ``pushing`` at the five crossings of
       ``benches/crossings.toml``, with pushing after trim as rows of that
       configuration. The null lies in range at tt, ss, ff, fast and hot at
       low supply and fast devices with slow passives (codes 56.1, 62.0,
       35.5, 121.1 and 3.2, revision 4eec1a3), and pushing after trim read
       0.902, 1.445 and 0.488 at the three slow-device crossings.
     - pending (``crossing_trim_range``,
       ``crossings:spec:crossing_pushing``)
   * - R12
     - The triode branch's res_high_po at w = 1.35 µm carries about 230 Ω of
       head resistance whatever its length, so the branch moves its
       conductance by only +10 % and −27 % over the DAC's range, about
       50 kHz a code.
     - high
     - Resistors at modelled widths (5.73 µm) and a narrower triode PMOS.
       ``rs`` and ``rt`` are 5.73 by 0.5 µm with a 15.3 µm triode PMOS.
     - As R11, and ``tests/test_core_netlist.py`` for the modelled widths.
     - covered (``pushing`` at tt, ss and ff); the slow-device crossings
       stay under R11
   * - R13
     - The coarse overlap read 12.12 % with slow devices and fast passives,
       because each bit is one square plate of its own size and the
       perimeter's share differs by bit.
     - high
     - Each bit from copies of one unit plate with its switch and restore.
     - ``dco`` at every corner and crossing, and its five mismatch samples.
       With unit-plate bits the overlap read 40.24 % or more at the three
       corners, 36.48 % or more in every mismatch sample and 39.51 % or more
       at the five crossings (revision 4f10f86).
     - covered (``band_overlap``, ``band_overlap_mismatch``; crossings by
       ``signoff sim`` of ``dco`` on ``benches/crossings.toml``)
   * - R14
     - The divider's sweep stepped from 1.4 to 1.6 GHz, so its margin at two
       crossings was undecided, and the odd ratios stopped at 1,400 MHz
       where 1.2 times the fastest band needs up to 1,580 MHz.
     - medium
     - The first cell's swallow node discharged a second time, because its
       modulus input fell through a narrow pull-down a flop delay after
       ``fout``. With ``modin`` next to the swallow node and the second
       cell driving it through wider devices, every N divided up to 1.45
       times the fastest band or more at the three corners and the five
       crossings (divider testbench, 25 MHz steps, revision 53ac99e). With
       that divider the ss settling run held 94.90 ps (CI run of revision
       856c3c1), which the earlier divider also did on the unit-plate banks
       (77.03 ps), because the slew term's limit cycle, not the divider,
       set it. With the term mended the divider is in the sign-off, with a
       margin of 2.09, 1.98 and at least 1.66 at tt, ss and ff (revision
       e6e9b5b).
     - Divider testbench at every corner and crossing with the margin
       printed, and the ``loop`` testbench at ss.
       At the five crossings the margin read 1.42 or more (divider
       testbench on revision e626edf, Crossings in the design notes).
     - covered (divider testbench at the crossings, outside CI)
   * - R15
     - The detector keeps its last decision over a width of 6.8 to 12.9 ps
       (thresholds to 0.1 ps after three cycles of each sign), because the
       slave's gate joins its stored node to the undecided master when
       ``div`` rises. The model's jitter budget puts 3.6 to 8.2 ps in the
       limit cycle, the modulator and this width.
     - high
     - An inverter isolates the master, the slave is reset each cycle, and
       the retiming master opens about 1 ns after ``ref``. That detector
       read a width of 0.00 ps at the three corners and the five crossings
       (detector testbench on revision 08e9f4c). With its higher gain the
       loop needs a proportional step near 9e-5, and against fine LSBs of
       263 to 498 ppm the settling run held 83.99 and 170.09 ps at tt and ff
       (``loop`` on revision 13ebf9b), so the sign-off keeps the detector
       with memory until the fine LSB comes near the proportional step.
     - The detector testbench's bisection, the ``model`` figures
       ``detector_offset_ps`` and ``detector_width_ps`` with a row at the
       mended value, and the ``loop`` testbench at every corner.
     - pending (``detector_memory``, ``detector_div_edge``)
   * - R16
     - The fine bank's carries into bit 4 and above step 785 to 2,803 ppm
       against 120 to 400 ppm between them, so the model's fine shape from
       three codes sets ``model_freq_step`` past 20 % at ff.
     - high
     - Unit-plate fine bits, a sweep of all 256 codes at every corner, and
       the model's fine shape from enough codes.
     - ``make fine-sweep`` and the ``loop`` testbench's frequency step.
       The unit-plate bank read a DNL within ±0.45 LSB at tt, ss and ff
       (revision 4f10f86), the model takes the fine shape from every 32nd
       code, and the row read 6.32, 21.87 and 12.73 % at tt, ss and ff
       (revision 962b1aa).
     - covered for the bank (``make fine-sweep``); pending
       (``cuave:spec:model_freq_step``)
   * - C1
     - With binary fine bits from unit plates, the carry at code 127 to 128
       switches 32 units against 31.75, and the kit's MIM mismatch gives a
       carry DNL of 0.70, 0.45 and 0.17 LSB (one sigma) for units of 1, 2
       and 5.33 µm in a scratch Monte Carlo of 20 seeds. Units large enough
       for the bound need a heavy bridge that spreads the local LSB by ten
       times across the codes.
     - high
     - Thermometer-decode the upper fine bits, or keep small units with a
       mild bridge and sweep the DNL on mismatch samples.
     - The fine sweep on mismatch samples. With 1.1 µm units, sample 1 at
       tt read −0.69 LSB at code 192 and sample 2 at ss −0.40 to +0.53 LSB,
       both monotonic (revision 4f10f86).
     - pending (``review_fine_bank_unit_matching``)
   * - C2
     - A restore on a fine unit that sits over a shunt puts the shunt on the
       bridged node while the bit is off, so the off state is heavier. A
       scratch unit cell stepped −1.1 to −4.3 LSB at all eight corners.
     - high
     - No restore across a shunted unit, or a weak path to vss.
     - The fine sweep's sign of every step at every corner. The unit-plate
       fine bank leaves bits 0 to 3, each one unit over a shunt, without
       restores, and every step was positive at tt, ss and ff (revision
       4f10f86).
     - covered (``make fine-sweep``)
   * - C3
     - A two-stage ring with a weak latch has a second stable state
       (``a_p`` and ``a_n`` low, ``b_p`` and ``b_n`` high), and a balance
       select that weakens the latch can move the ring across it. A scratch
       ring parked from a common-mode start at a latch of half the load at
       four of five corners, and started at all five at 0.7.
     - high
     - Keep a latch ratio that starts from any state, and start-up runs from
       the common-mode state for every balance at coarse codes 0 and 31.
     - No balance select is built. The ``dco`` testbench starts the ring
       from ``en`` at every corner and crossing.
     - open, with the balance select
   * - C4
     - A whole transistor loop through gears and lock detection costs 125 to
       175 CPU-minutes a corner, over the specification's 30 minutes.
     - high
     - The two runs that the specification allows.
     - The ``loop`` testbench: the settling run on the behavioural DCO and
       ten cycles on the whole transistor deck.
     - covered (``loop``)
   * - C5
     - The trim code is stored once, and the null moves with temperature, so
       a part trimmed hot and run cold sits far from its null, by at least
       147 codes at ss on the earlier core, a pushing of 0.36 to 0.45.
     - medium
     - A retrim in lock, or a load whose null holds over temperature, and a
       run that trims at 27 °C and measures pushing at −40 and 125 °C.
     - Not built.
     - pending (``review_trim_temperature_drift``)
   * - C6
     - The kit's layout generator gives res_high_po a least length of
       0.5 µm, and the triode branch's resistors are 0.2 µm long, so the core
       cannot be drawn as simulated. At 0.2 µm the contact ends dominate and
       the resistor spreads by ±38 % over the passive corners.
     - low
     - Resistors of 0.5 µm or longer, with the passive corners in the null's
       range.
     - ``tests/test_core_netlist.py`` holds every res_high_po of the core
       and the DAC at a modelled width and 0.5 µm or longer. The layout is
       not drawn.
     - covered (``make test``)
   * - S1
     - With the term before lock at 1 fine LSB, a 20 mVpp supply tone of 30
       to 50 kHz at pushing 0.2 from the handover slipped cycles in 12 of 12
       runs at an ff band (LSB 190 ppm, step 90 ppm), where 4 LSB held the
       error within 1.4 ns. The integral follows 2.8 ppm a cycle and the tone
       slews 4.4 to 7.3 ppm a cycle, so the term and half a step (235 ppm)
       must hold the rest.
     - medium
     - The term before lock is 3 fine LSB, 550 to 630 ppm at ff, near the
       eight proportional steps with which the reviewer's model read no
       slip. A term that follows the proportional step is not built.
     - No model run of a supply tone before lock is built.
     - pending (``review_tone_before_lock``)
   * - S2
     - No fixed count of fine LSB served every corner in the reviewer's
       model: 4 LSB rang at ss (51 to 105 ps left after cycle 150 from a
       160 ps start), 2 LSB slipped under slow tones at two ff bands and
       1 LSB at tt and ff, because the LSB spans 180 to 530 ppm while the
       tone needs a term of fixed size in ppm and the overshoot goes with
       the term against the step.
     - medium
     - A term of one fine LSB a unit (about seven steps) settled the loop
       but put the ss forced lock path at 40.06 µs (``model`` at ss on
       revision 88b9337, not in the sign-off), because its bursts at ss
       outlast a clean window. The build uses 3 fine LSB. Scratch runs of
       the project's model on the tables of revisions 4f10f86 and bce98f9
       settled it from every start of −200 to +200 ps at tt, ss and ff
       within 154 cycles, and locked the ss forced paths within 36.06 µs.
       A term in fractions of an LSB through the modulator is not built.
     - The ``loop`` testbench's settling runs and ``lock_time_worst``
       (``model``) at tt, ss and ff.
     - pending (``review_term_scaling``)
   * - S3
     - In lock the term stays 4 fine LSB, which overshoots as it did before
       lock: a 160 ps step in lock at an ss band (LSB 510 ppm, step 85 ppm)
       left 71 ps after 150 cycles against 35 ps with a term of eight steps.
     - low
     - The term scaled with the proportional step in lock, once the
       supply-tone rows are run with it.
     - Not built. The supply-tone rows pass with 4 LSB in lock.
     - pending (``review_term_in_lock``)
   * - S4
     - The lock window's limit of four cycles with the term on was set for a
       4-LSB term. Bursts of a 1-LSB term last 7 to 18 cycles, so a window in
       which it fires is never clean, and lock came after 256 cycles in
       place of 128 from starts of 100 to 160 ps. A limit of 16 let a 550 kHz
       tone assert lock in 12 of 12 runs.
     - low
     - The limit stays, and the term before lock is 3 fine LSB, whose
       bursts are short. The project's model read the ss forced path at
       41.02 µs with 1 LSB (CI run of revision bce98f9).
     - ``lock_time_worst`` (``model``) at tt, ss and ff.
     - covered (``model``)
   * - S5
     - A 1-LSB term pulls in less phase within the lock-time budget: from
       700 ps at ff lock took 448 cycles, against 384 or fewer up to 1 ns
       with 4 LSB. The gears leave about 30 ps in the reviewer's model, so
       this matters only where something leaves far more.
     - low
     - As S4.
     - ``lock_time_worst`` (``model``) at tt, ss and ff.
     - covered (``model``)
