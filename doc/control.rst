Control logic
=============

The control logic is synthesisable SystemVerilog on ``clk_ref`` (48 MHz). The
divider output clocks one Gray-code counter, which is read into the reference
domain through a two-flop synchroniser. Only ``dlf`` is built so far. The other
modules below are the design that the next step builds, and their rules are
given here because their tests are written against them.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Module
     - Built
     - Function
   * - ``dlf``
     - yes
     - 20-bit accumulator with 8 MSBs to the fine bank and a first-order
       delta-sigma modulator on the 12-bit fraction. ``bb`` is sampled on the
       rising edge of ``clk_ref``; high counts down. The sum of MSBs, carry and
       proportional term saturates at 0 and 255 and the accumulator never
       wraps.
   * - ``band_search``
     - no
     - Binary search of the coarse code with N fixed, the fine code at mid and
       ``pb`` held. Each bit waits 4 cycles and counts divider cycles over 128
       reference cycles against 128.
   * - ``acquire``
     - no
     - Runs the gears (a digital proportional term and a larger Ki, stepped
       down every 64 cycles), then lock detection. Signed slips, the divider
       count less the reference count, are summed during the gears. A non-zero
       sum moves the band by one in its direction and restarts the gears. An
       accumulator held at either end for 32 cycles does the same for errors
       inside the fine range. Before lock is asserted, the step to each
       neighbouring band is measured as the difference between settled fine
       codes in both bands, after leaving the outer eighth of the fine range.
       A band move at code 0 or 31 stops and sets ``band_fail``.
   * - ``track``
     - no
     - In lock, a fine code in the outer eighth of its range moves the band by
       one and shifts the fine code by the step measured before lock, with
       lock kept asserted.
   * - ``trim``
     - no
     - With the loop open, compares counts at the upper and lower rail levels
       and binary-searches the DAC for the sign change, after measuring both
       end codes. If their signs agree, ``trim_fail`` is set and the end code
       with the smaller difference is kept. The rail returns to the middle
       level.
   * - ``lock_det``
     - no
     - Asserts lock only after three consecutive 64-cycle windows, each with
       the ``bb`` balance within ±16, the fine code within ±4 LSB and no slip.
       A cycle slip (a divider count per reference cycle other than one) or
       an accumulator saturated for 32 cycles deasserts it.
   * - ``freq_mon``
     - no
     - Counts divider cycles over 1,024-reference-cycle windows against
       programmable limits and raises an out-of-range flag.
   * - ``regs``
     - no
     - Sixteen 16-bit registers. A write of N outside 12 to 15 is refused and
       sets an error bit.

Gray counter capture
--------------------

In lock the divider's rising edge is aligned with the reference's rising edge,
and the Gray counter changes on that divider edge. The first synchroniser flop
therefore captures the counter on the falling edge of ``clk_ref``, half a
reference cycle away from the change, and the second flop retimes it to the
rising edge. A capture on the rising edge would sample the counter while it
changes and read differences of 0 or 2 as slips.

Lock time
---------

The lock time is taken from reset release to the first assertion of lock after
which lock and a bounded phase error hold to the end of the run.
