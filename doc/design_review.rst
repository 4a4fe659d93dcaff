Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case,
the plan was changed, and no limit was eased. Findings 13 to 16 come from a
second reading of the plan and were checked by arithmetic only.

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
