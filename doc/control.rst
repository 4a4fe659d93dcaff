Control logic
=============

The control logic is synthesisable SystemVerilog under the top ``cuave_ctrl``.
It runs on ``clk_ref`` (48 MHz) and sets every code of the analog blocks: the
coarse band, the fine code from the loop filter, the number of proportional
units that ``bb`` switches, the trim DAC code, the rail level and the divide
ratio. The only other clock is the divider output, which clocks one Gray-code
counter. ``model/control.py`` is its bit-true twin, and the logic testbench
compares the two on every cycle.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Module
     - Function
   * - ``dlf``
     - 20-bit accumulator with 8 MSBs to the fine bank and a first-order
       delta-sigma modulator on the 12-bit fraction. ``bb`` high counts down.
       The sum of MSBs, carry and proportional term saturates at 0 and 255.
   * - ``div_count``
     - Gray counter on ``div``, captured on the falling edge of ``clk_ref`` and
       retimed to the rising edge. It gives the divider cycles counted in each
       reference cycle (``delta``) and the count of each 1,024-cycle window.
   * - ``band_search``
     - Binary search of the coarse code.
   * - ``trim``
     - Sign search of the trim DAC code between the upper and lower rail levels.
   * - ``acquire``
     - Gears, band moves, neighbour step measurement and the band register. It
       holds ``track`` and ``gain_lookup``.
   * - ``track``
     - Band move in tracking when the fine code enters the outer eighth.
   * - ``gain_lookup``
     - Units of the band found, from the package ``gain_table``.
   * - ``lock_det``
     - Lock windows, lock and loss of lock.
   * - ``regs``
     - Sixteen 16-bit registers on a synchronous port.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - ``clk_ref``
     - in
     - Buffered reference clock.
   * - ``por_n``
     - in
     - Power-on reset of the trim registers alone, asynchronous, released
       synchronously to ``clk_ref`` like ``rst_n``.
   * - ``rst_n``
     - in
     - Asynchronous reset of everything else, released synchronously to
       ``clk_ref`` by the chip's reset controller.
   * - ``bb``
     - in
     - Retimed detector bit, high when the reference leads. It changes after
       the falling edge of ``clk_ref`` and is sampled on the rising edge.
   * - ``div``
     - in
     - Divider output.
   * - ``addr[3:0]``, ``wdata[15:0]``, ``we``
     - in
     - Register port, written on the rising edge of ``clk_ref``.
   * - ``rdata[15:0]``
     - out
     - Register at ``addr``, combinational.
   * - ``en``
     - out
     - DCO start. Low in reset, which holds the ring, and high from the first
       edge after reset.
   * - ``coarse[4:0]``, ``fine[7:0]``
     - out
     - Bank codes. A higher code is more capacitance and a lower frequency.
   * - ``prop[2:0]``
     - out
     - Number of proportional units that ``bb`` switches. 0 during start-up,
       band search, trim and hold.
   * - ``dac[6:0]``
     - out
     - Trim DAC code.
   * - ``rail_step[1:0]``
     - out
     - Rail level: 00 low, 01 middle, 11 high.
   * - ``ratio[2:0]``
     - out
     - Divider cells p2 p1 p0, N = 8 + 4·p2 + 2·p1 + p0.
   * - ``lock``
     - out
     - Lock.

Sequence
--------

Reset release starts the sequence with the trim code of the programmed N on
the DAC. The DCO is released on the first edge and given 24 cycles to start.

The band search then runs with the fine code at mid and ``prop`` at 0. For each
of the five bits from the MSB it sets the bit, waits 4 cycles and sums the
divider cycles less the reference cycles over 128 cycles. A positive sum means
the DCO is fast, so the bit (more capacitance) is kept. The search ends in the
band whose mid-code frequency lies just above the target, and the number of
proportional units is read from the gain table at that band.

Acquisition runs four gears from the fine code at mid. Each gear adds a
digital proportional term to the fine code and an integral step to the
accumulator, and both fall by the same power of two from gear to gear. Both are
counted in fine codes and do not depend on the units, because the errors
that the gears absorb (the search's count, the band step) are counted in
codes too.

.. list-table::
   :header-rows: 1

   * - Phase
     - Proportional term (fine LSB)
     - Integral step (accumulator LSB a cycle)
     - Default
     - Cycles
   * - gear g (0 to 3)
     - ``kp_start`` >> (``gear_shift`` · g)
     - (``ki_start`` · 512) >> (``gear_shift`` · g)
     - 64, 16, 4, 1 and 20480, 5120, 1280, 320
     - 64, 32, 32, 64
   * - tracking
     - 0, or 4 in a long run in lock
     - Ki_track = ``prop`` · ``KI_UNIT``
     - 20 a unit
     -

The fine LSB is 4096 accumulator LSBs, so the gears integrate 5, 1.25, 0.31
and 0.08 codes a cycle. Ki_track scales with the units, because the fine LSB
and the unit step both scale with the ring's capacitance.

The window of the last gear is judged as a lock window. It is quiet when the
sum of ``bb`` (+1 high, −1 low) lies within ±24, the fine code (the
accumulator's MSBs) stays within ±4 of its value in the window's first cycle,
and no slip is counted. The loop hands over to tracking at the end of the last
gear, and a quiet last window counts as the first clean lock window. The phase
error left after the gears is pulled in by the digital term of tracking
(below), so the last gear does not run again.

During the gears the band moves by one, with the fine code back at mid and
the gears restarted, in these cases:

- the accumulator held at 0 or its top for 32 cycles, towards the end it is
  held at, unless divider slips were counted in that gear, whose sign then
  decides,
- a non-zero sum of signed slips (divider cycles less reference cycles) over
  any gear after the first, in its direction.

A positive slip sum means the DCO is fast and moves to a higher band. The
slips take precedence over the pinned end because ``bb`` aliases when the
divider runs far from the reference. A move beyond band 0 or 31 stops the
logic in hold with ``band_fail`` set and every code kept.

After the last gear a fine code in the outer eighth (below 32 or from 224 up)
moves the band towards the middle of the range, shifts the fine code by the
nominal step ``BAND_STEP`` and runs the gears again. The step to each
neighbouring band is then measured before lock. The loop moves to the
neighbour with the fine code shifted by the nominal step and settles in gears
0 to 3 (32, 32, 32 and 64 cycles), whose first term of 64 LSB covers a
nominal step well over 22 LSB off. The step is the difference of the two
settled accumulators, and it counts only if the neighbour's last window was
quiet and its settled code lies 8 or more inside the range. A visit that
slips or holds its accumulator at an end for 32 cycles is given up at once,
and the loop returns to its band and runs the gears again. The lower
neighbour follows the upper one the same way, and the loop returns to its
band with its accumulator and settles in gears 1 to 3 (32, 32 and 64
cycles), whose last window is judged as above. A slip during the return runs
the gears again from gear 0. A neighbour is visited only where
its expected code lies 16 codes or more inside the range.
A step that could not be measured takes the other neighbour's, and if neither
was measured the nominal step stands and status bit 4 is set.

Tracking uses the analog proportional units and Ki_track. Outside a settle,
a run of equal decisions adds a digital term in the sense of ``bb`` until
the run ends, and no term follows for the next 64 cycles. Before lock the term
is 3 fine LSB and starts at the run's 32nd decision. In lock it is 4 fine LSB
and starts at the 64th. A
run that reaches the threshold within the rest gets the term from the first
cycle after the rest if it still goes on. The loop's own limit cycle gives
runs of up to 30 decisions, while a phase that the integral cannot hold, as
under a supply tone near 50 kHz with pushing at its limit, holds ``bb`` for
hundreds of cycles. The term in lock is about as large as the frequency
swing of such a tone, and the rest keeps its overshoot from starting another
term at once. Before lock the term is smaller, because 4 fine LSB are up to
15 proportional steps at ss, where the overshoot of such a term outlasted the
rest and rang for the whole settling run. It is not smaller still, because
bursts of a 1- or 2-LSB term last longer than the four cycles that a clean
lock window allows, and lock then came one to three windows later.
After the handover the term pulls in the phase that the gears left, which the
units alone pull in at one proportional step a cycle. Where the accumulator
sits at fine code 128, each dither step toggles every bit and takes the fine
bank's largest kick, and without the term the phase then rang for four to
six windows after the handover. In lock the threshold is higher because a
DCO walk at its budget of 3 ps rms a cycle gives runs of up to 65, on which
a term at 32 fired 45 to 170 times a millisecond and raised the jitter.

A fine code that enters the outer eighth moves the band by one, shifts the
accumulator by the measured step (its fraction kept) and settles in gears 1 to 3 of 64
cycles each, with lock kept asserted. The settle measures the step again at
the code where it was needed, and the new step replaces the old one only if
the settle's last window was quiet. The rule reads the accumulator's MSBs,
never the fine code with its proportional term, and is not tested during a
settle. Where the step in use exceeds 160 codes, a move from 224 would land
fewer than 32 codes above the lower threshold, so the band moves only in the
outer sixteenth (below 16 or from 240 up). That leaves 224 − S codes between
the landing code and the other threshold for a step of S codes (39 at 185).

Lock
----

``lock_det`` runs in tracking over windows of 64 cycles. A window is clean
when its ``bb`` sum and fine code meet the quiet rule above, the slew term
was on in at most 4 of its cycles, and no run of equal decisions reached 64
in it. Lock is asserted at the end of the third clean window in a row,
counting the quiet last gear that ended acquisition, so lock comes 128 cycles
after the handover at the earliest.

A clean window has at least 20 decisions of each sign, so the phase stayed
near the detector's threshold through it. A loop that is still pulling in
holds ``bb`` at one level for most of a window and is not counted. A supply
tone of 250 to 550 kHz with pushing at its limit can give three windows
within ±24 while the slew term holds the phase through swings of up to
1.9 ns. The term then stays on for tens of cycles of a window, or, while it
rests, a run goes past 64, where after the handover at the mid-code target
the term stops within 2 to 5 cycles. The two further conditions keep such a
tone from asserting lock (design notes, False lock under tones of 250 to
550 kHz). With the
target at a band's mid-code frequency, 4 % of the windows of a locked loop
passed ±16 and 0.5 % passed ±24, against 0.6 % and none one search count
above it (model at tt on the block tables of the ``model`` testbench of
revision a0707ce, 20 seeds at each N, windows from the seventh after the
handover on). Each such window costs up to three windows of lock time.

A 20 mVpp supply tone of 53 to 225 kHz from reset, with pushing at +0.2 and
−0.2 and N = 15, kept lock off in 88 of 90 runs of 500 µs at tt, ss and ff,
with no slip (``make model-stress``, design notes). The two locks, at ss and
100 kHz, came where the error stayed within 260 ps over the three windows.
The tone swings the error by up to 1.9 ns, as it does when it starts after
lock (the ``model`` testbench's supply runs), so a lock under it would not
meet the 0.35 ns of a settled loop. The term before lock keeps the phase from
slipping. Without it, at tt the tone of 53.3 kHz slipped 4 times and the
error reached 8.4 ns (model on the block tables of revision a0707ce).

Only a cycle slip (a divider count other than one in a reference cycle) or an
accumulator held at 0 or its top for 32 cycles drops lock. The loop then keeps
its band and fine code and runs the gears again, and moves the band only by
the rules of the gears. The measured steps are kept. Slips are ignored for
the first 3 cycles of tracking, because the count pipeline still holds the
cycles from before a preset start. A new N, a restart command, a write of the
programmed N's trim code or reset starts the band search again.

Gray counter capture
--------------------

In lock the divider's rising edge is aligned with the reference's rising edge,
and the Gray counter changes on that divider edge. The first synchroniser flop
therefore captures the counter on the falling edge of ``clk_ref``, half a
reference cycle away from the change, and the second flop retimes it to the
rising edge. A capture on the rising edge would sample the counter while it
changes and read differences of 0 or 2 as slips. The ring is held while
``rst_n`` is low, so no divider edge comes near the reset release and the
counter needs no reset synchroniser.

Trim
----

The trim command runs the band search for the programmed N, then searches
the DAC with the loop open (fine code at mid, ``prop`` at 0). Each code is
measured as the divider cycles counted at the upper rail level less those at
the lower level, over windows of 128 · 2^``TRIM_WINDOW`` reference cycles
(65,536 at most), each after 16 cycles of settling. Codes 0 and 127 are
measured first. If their differences have the same sign, ``trim_fail`` is set
and the end code with the smaller difference is kept. Otherwise a binary
search brackets the sign change and keeps the bracketing code with the smaller
difference, or the code whose difference is zero. The rail returns to the
middle level, the code is written to the trim register of the programmed N,
and acquisition follows. At the default window of 4,096 cycles the trim takes
about 9 measurements of 8,224 cycles, 1.5 ms.

Preset start
------------

The preset-start command loads the band, the units and the DAC code from
``PRESET_CODES`` and the accumulator from ``PRESET_FINE``, and enters tracking
with lock detection running and the nominal step. The DAC keeps the preset
code until the next restart. ``benches/logic/cuave_ctrl_cosim.sv`` is a
d_cosim wrapper that starts the logic this way, with its ports and parameters
described in the module. It writes the registers in the first five cycles
after reset and drives the preset codes itself until the preset has taken
effect, so the analog blocks never see the start-up codes.
``benches/logic/icarus.py`` compiles it with the parameters and gives the line
that it prints when ngspice loads it.

The loop decks start through ``benches/logic/cuave_ctrl_start.sv`` instead.
It writes the same registers and the command on a local clock before the
first reference edge, so the loop tracks from that edge, and holds the ring
until the preset stands. It drives ``por_n`` with its ``rst_n``. The decks
hold the band, units, DAC code, rail level and N with sources, and the
wrapper reports any move of the logic away from them, which fails the run.

Gain table
----------

``rtl/gain_table.sv`` gives the number of proportional units for each coarse
band. ``model/gain_rule.py`` writes it from the unit-step records in
``model/data/prop_steps_tt.csv``, ``prop_steps_ss.csv`` and
``prop_steps_ff.csv``, which ``benches/blocks/prop.py`` measured on revision
97ce85f at N = 12 to 15, each in the band whose mid-code frequency lies
nearest N times 48 MHz, at DAC codes 56, 62 and 35 at tt, ss and ff. The
records hold settings of one, two, four and seven units, and the step of
three, five or six units is the sum of its bits' measured steps.
The rule interpolates the inverse step of one leg linearly in the
band code for each corner, because the coarse code is linear in the ring's
capacitance, and gives every band the count whose worst step over the corners
that use it lies nearest the target of 150 ppm.

.. list-table::
   :header-rows: 1

   * - Bands
     - Units
   * - 0 to 7
     - 2
   * - 8 to 12
     - 3
   * - 13 to 17
     - 4
   * - 18 to 23
     - 5
   * - 24 to 31
     - 6

At the twelve measured points this table gives steps of 129.0 to 174.6 ppm, a
spread of 1.35 (``model/gain_rule.py`` on revision f3dd66c). Both ends are ss
points. There one unit steps 56.6 to 65.3 ppm, about 40 % of the target, and
the nearest whole count lies 16 % off at N = 13 (three units in band 8,
174.6 ppm) and 14 % off at N = 14 (two units in band 6, 129.0 ppm). Tables
that the rule makes for 125 and 185 ppm from the same records spread 1.36 and
1.51.

Registers
---------

Writes take effect on the rising edge of ``clk_ref`` with ``we`` high. A command
takes effect on the edge after its write.

.. list-table::
   :header-rows: 1
   :widths: 8 16 32 12 32

   * - Address
     - Name
     - Fields
     - Reset
     - Function
   * - 0x0
     - ``RATIO``
     - [3:0] N
     - 12
     - A write outside 12 to 15 is refused and sets the N error bit. A
       valid write restarts the band search.
   * - 0x1
     - ``COMMAND``
     - [0] restart, [1] trim, [2] preset start
     - reads 0
     - Restart runs the band search, trim runs it and then the trim.
   * - 0x2
     - ``GEARS``
     - [7:0] ``kp_start``, [9:8] ``gear_shift``, [15:10] ``ki_start``
     - 64, 2, 40
     - Gear gains in fine codes, the same at every number of units.
   * - 0x3
     - ``KI_UNIT``
     - [15:0]
     - 20
     - Tracking integral step for each proportional unit.
   * - 0x4 to 0x7
     - ``TRIM_12`` to ``TRIM_15``
     - [6:0]
     - 64 at ``por_n``
     - Trim DAC code for each N. The DAC takes the code of the programmed N.
       These registers keep their codes through ``rst_n``. A write to the
       programmed N's code restarts the band search.
   * - 0x8
     - ``TRIM_WINDOW``
     - [3:0]
     - 5
     - Trim window of 128 · 2^value cycles, 65,536 from value 9 up.
   * - 0x9
     - ``PRESET_CODES``
     - [4:0] band, [7:5] units, [14:8] DAC
     - 16, 4, 64
     - Codes of a preset start.
   * - 0xA
     - ``PRESET_FINE``
     - [15:0] accumulator [19:4]
     - 0x8000
     - Accumulator of a preset start, the fine code in [15:8].
   * - 0xB
     - ``BAND_STEP``
     - [7:0]
     - 100
     - Nominal band step in fine LSBs.
   * - 0xC
     - ``MONITOR_LOW``
     - [15:0]
     - 0
     - Held for the frequency monitor.
   * - 0xD
     - ``MONITOR_HIGH``
     - [15:0]
     - 0xFFFF
     - Held for the frequency monitor.
   * - 0xE
     - ``MONITOR_COUNT``
     - [15:0], read only
     - 0
     - Divider cycles in the last window of 1,024 reference cycles, counted
       from reset.
   * - 0xF
     - ``STATUS``
     - [0] lock, [1] ``band_fail``, [2] ``trim_fail``, [3] N error,
       [4] nominal step, [7:5] mode, [12:8] band
     - 0x1000
     - Writing 1 to bit 3 clears the N error. Modes: 0 start, 1 band search,
       2 trim, 3 acquisition, 4 tracking, 5 hold.

The reset value of ``STATUS`` is band 16 in the start mode.

Software that restores stored trim codes writes them before ``RATIO``. The
write of ``RATIO`` restarts the search, and so does each later write of the
running N's trim code, so a code written during a search or an acquisition
never meets a window that was started with the old code. A write of another
N's code takes no effect until that N is programmed.

Lock time
---------

The lock time is taken from reset release to the first assertion of lock after
which lock holds to the end of the run. The specification allows 40 µs, with
the trim loaded from its register. The budget counts every step at its longest
in the sequence above, with one band move during acquisition, both neighbours
visited, and one lock window that is not clean.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - µs
   * - DCO start
     - 24
     - 0.50
   * - band search, 5 × (4 + 128)
     - 660
     - 13.75
   * - gears, 64 + 32 + 32 + 64
     - 192
     - 4.00
   * - one band move and the gears again
     - 192
     - 4.00
   * - upper and lower neighbours, 2 × (3 × 32 + 64)
     - 320
     - 6.67
   * - return, 32 + 32 + 64
     - 128
     - 2.67
   * - lock detection after the quiet handover, 2 × 64
     - 128
     - 2.67
   * - one window that is not clean, 3 × 64
     - 192
     - 4.00
   * - total
     - 1,836
     - 38.25

The margin against 40 µs is 1.75 µs. A window that is not clean costs three
windows when it follows two clean ones, two when it follows the handover, and
one when it is the last gear's own window, which then hands over with no clean
window counted. The pull-in of the phase left after the gears falls within
these windows, because the digital term of tracking pulls it in at 3 fine LSB
a cycle. A second band move during acquisition adds 192 cycles. A neighbour
visit that is given up runs the gears again at home (192 cycles) in place of
the rest of the visits and the return, which fits the budget when the lower
visit is given up within its first 96 cycles. A lower neighbour beyond reach
pins its accumulator within a few cycles and is given up 32 cycles later.

The forced paths put the target at a band's mid-code frequency and one search
count above it, at N = 12 to 15. The mid-code target leaves the last search
count near zero, so the search may end one band off and move, and the fine
code then dithers across its middle step. The figures below come from the
twin and plant on the block tables, noise and detector that the ``model``
testbench measured on revision a0707ce, with 200 seeds (1 to 200) at each N
and target, 1,600 runs a corner, and the lock time as the ``model``
testbench takes it.

.. list-table::
   :header-rows: 1

   * - Forced paths
     - tt
     - ss
     - ff
   * - longest lock, µs
     - 35.73
     - 34.94
     - 37.02
   * - runs past 40 µs
     - 0
     - 0
     - 0
   * - longest lock before the change, µs
     - 45.65
     - 43.56
     - 45.06
   * - runs past 40 µs before the change
     - 17
     - 8
     - 11

Before the change the last gear repeated until quiet, lock windows took a
``bb`` sum within ±16, and the digital term acted in lock only. The mid-code
target then rang for four to six windows after the handover, as described
under tracking. In none of the runs after the change was lock asserted before
the phase error had settled within 0.35 ns, and the largest error from the
first assertion on was 153, 159 and 136 ps at tt, ss and ff.

Timing constraints
------------------

``rtl/cuave_ctrl.sdc`` gives ``clk_ref`` 20.833 ns and ``div`` 6.083 ns, 1.2
times the fastest band at ff over N = 12 (``dco_fmax`` of 1,644.2 MHz in the CI
run of the ``dco`` testbench at ff). The path from the Gray counter to its
capture flop is bounded to one divider period, because a Gray code tolerates
any phase between the clocks. ``bb`` has an input delay after the falling edge
of ``clk_ref`` of 0.335 ns, the clock-to-output of the detector's retiming flop
that ``benches/blocks/bbpd.py`` measured at ss (1.71 V, 125 °C) with the ss
corner header of ``signoff sim``. The register port has 30 % of the period on
each side, and the codes to the analog blocks must settle within half a
reference period.

Logic testbench
---------------

``benches/logic/bench.py`` (the ``logic`` testbench, ``make logic``) runs the
RTL in Icarus under cocotb, with the twin and the model's plant
(``model/plant.py`` with the synthetic DCO tables in ``tests/cases/``) in
Python. Every cycle the same ``bb``, divider edges and register writes go into
the RTL and the twin, and every output and the status register are compared.
The plant gets the codes and returns the next ``bb``, the divider count at the
falling edge and the phase error, and the testbench places the divider edges
at their times within the cycle. Directed cases drive ``bb`` and the divider
edges themselves. The testbench then runs a reset test in plain Icarus, which
counts the output ports that are unknown at any sample in reset (with every
input unknown) or in 400 cycles after it. It prints ``failures`` (failed
checks), ``cases`` (cases that ran to their end) and ``reset_unknowns``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Checks
   * - ``lock_C_nN``
     - Lock from reset at N = 12 to 15 with the tt, ss and ff tables, within
       40 µs and held to the end of 2,200 cycles, phase error within 100 ps
       over the last 128 cycles, measured steps within 4 LSB of the table's.
   * - ``lock_forced_tt``, ``lock_forced_ss``, ``lock_forced_ff``
     - The checks of ``lock_C_nN`` with the target at the mid-code frequency
       of the band nearest N times 48 MHz, at the N with the slowest lock of
       each table (12 at tt and ff, 15 at ss).
   * - ``measured_steps``
     - Neighbour visits before lock, and the step against the table's.
   * - ``measured_steps_ss_long``, ``measured_steps_ss_short``
     - At ss and N = 12, ``BAND_STEP`` 22 codes above and below the table's
       step at the home code: lock within 40 µs, a step measured within 2
       codes of the table's.
   * - ``trim_success``
     - Trim at N = 14 (window 2,048) within 4 codes of the table's null, rail
       levels, the stored code, lock after the trim.
   * - ``trim_kept_through_reset``
     - A trim at N = 12, then a pulse of ``rst_n`` alone: the stored code on
       the DAC from the first cycle, and lock.
   * - ``trim_write_restarts``
     - During the search a write of ``TRIM_13`` at N = 12 restarts nothing,
       and a write of ``TRIM_12`` restarts the search, whose whole length
       follows with the new code on the DAC, then lock.
   * - ``trim_fail_low_end``, ``trim_fail_high_end``
     - Pushing of one sign at both ends: ``trim_fail`` set, the end code with
       the smaller difference kept (0 and 127), rail back at the middle.
   * - ``ratio_writes``
     - N = 8 and 16 refused with the error bit and no restart, the bit
       cleared, N = 15 taken with a restart and lock.
   * - ``beyond_reach_slow``, ``beyond_reach_fast``
     - A DCO at 0.4 and 3 times the table's frequency ends in hold with
       ``band_fail`` at band 0 and 31.
   * - ``slip_relock``
     - One divider cycle lost in lock drops lock and relocks in the same band
       without a search.
   * - ``gray_skew``
     - Divider edges swept from 1.5 ns before to 1.5 ns after the rising edge
       of ``clk_ref`` with 40 ps rms jitter: no slip read, lock held, the
       monitor count.
   * - ``signed_slips_fast``, ``signed_slips_slow``
     - An extra or a missing divider edge every 16 cycles moves the band up or
       down at the end of the second gear.
   * - ``lock_windows``
     - A window with a ``bb`` sum of 40 delays lock to the end of the third
       clean window after it.
   * - ``window_limit``
     - A second window with a ``bb`` sum of +24 or −24 is clean and lock comes
       at the end of the third window. One of +26 or −26 is not, and lock
       comes at the end of the fifth.
   * - ``window_term``
     - A second window within the sum's limit whose run of zeros keeps the
       slew term on for 4 cycles is clean, and one with 5 is not. A run that
       goes on 3 cycles into the third window leaves it clean with 62
       decisions and not clean with 64.
   * - ``slew_term``
     - In lock, 40 equal decisions get no digital term, 70 get it from the
       64th to the last, and a run of 80 that starts within the rest gets it
       again from its 64th.
   * - ``pinned_no_wrap``
     - ``bb`` held low at band 31 and high at band 0: the accumulator pins,
       the fine code never wraps, ``band_fail`` is set.
   * - ``band_pairs_tt``
     - A tracking band move in lock from every band to the next at tt, with
       the DCO cooled slowly and the nominal step at its reset value: lock
       held through the move and its settle, phase error within 2 ns.
   * - ``band_pairs_ss``, ``band_pairs_ff``, ``band_pairs_wide``
     - The same from every third band with the ss and ff tables and with a
       tt table whose band step at code 224 is 185 codes, each with the step
       set 4 codes longer than the table's, as a measured step may be.

All 39 cases passed with no failed check and no unknown output in the reset
test (``signoff sim signoff/cuave.toml logic --corner tt`` on revision
d968f02, 117.2 s of CPU time as the testbench counts it). The lock times below come from
the RTL and the twin around the model's synthetic DCO tables, so they are model
figures. N is written in the first cycle where it is not 12.

.. list-table::
   :header-rows: 1

   * - Lock time (µs)
     - N = 12
     - N = 13
     - N = 14
     - N = 15
   * - tt table
     - 26.92
     - 30.58
     - 31.25
     - 26.48
   * - ss table
     - 26.92
     - 27.69
     - 30.56
     - 27.69
   * - ff table
     - 27.75
     - 27.90
     - 26.48
     - 27.94

The forced cases locked after 28.12, 28.52 and 29.83 µs with the tt, ss and ff
tables. In the same run the phase error held within 12.0 ps over the last 128
cycles of every lock case, the trim at tt kept code 56 against the table's
null at 55.0, and the loop relocked 322 cycles after a lost divider cycle. At
ss the steps measured with the nominal step 22 codes long and short were both
140.2 codes. The trim of 128-cycle windows stored code 47, which the DAC held
through the pulse of ``rst_n``, and the loop locked after 26.92 µs. Every band
pair held lock within 2 ns.

Icarus 13 takes no array parameters, packed or unpacked, so the testbench
replaces ``rtl/gain_lookup.sv`` by a case statement that
``benches/logic/icarus.py`` writes from the same table. The twin reads the
table too, so a wrong lookup shows as a mismatch of ``prop``.

Departures from the plan
------------------------

The plan (Cuave architecture, sections Loop, Analog blocks, Control logic,
Model and Verification) was written before the first loop was measured. Where
the design now differs, this reference and the testbenches hold.

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - Design
     - Where it is shown
   * - Proportional path
     - one proportional capacitor behind a capacitive divider
     - three binary-weighted units, one to seven switched by ``bb``
       together, their number read from the gain table at the band found
     - ``dco`` (unit steps), ``model`` (step a band in ppm)
   * - Integral step in tracking
     - about 1 % of Δf_p
     - Ki_track = 20 accumulator LSB a cycle for each unit, 1.6 to 8.8 %
       of Δf_p over the bands and corners
     - design review, finding 39; ``model``
   * - Bandwidth at tt
     - 2.6 to 3 MHz
     - 2.4 to 3.6 MHz, the specification's row; the model gave 3.50 MHz
       at tt, 3.11 at ss and 4.08 at ff, worst over N (CI run of
       revision 50d14ff)
     - ``model``
   * - Lock detection
     - one window of 64 cycles with the ``bb`` sum within ±16 and the fine
       code within ±4
     - three clean windows of 64 cycles in a row, each with the ``bb`` sum
       within ±24, the fine code within ±4 and no slip, counting the quiet
       last gear
     - ``logic`` cases ``lock_windows`` and ``window_limit``
   * - Lock time budget
     - 32.9 of 40 µs, with one band move and the neighbour steps
     - 1,836 cycles (38.25 µs), which adds the return's settle and one
       window that is not clean; the worst forced path of the model took
       35.06 µs at tt, 33.69 at ss and 35.02 at ff (CI run of revision
       50d14ff)
     - Lock time (above); ``model``
   * - Slew term
     - none
     - a digital term while a run of equal decisions goes on, of 3 fine LSB
       from its 32nd decision before lock and of 4 fine LSB from its 64th in
       lock, then a rest of 64 cycles
     - ``logic`` case ``slew_term``
   * - Loop testbench
     - the corner's whole transistor deck, with presets from its own short
       search
     - the specification's two runs: a settling run of 256 cycles with a
       behavioural ring, dividers, DAC, rail switch and buffer, fitted to
       their testbenches at the corner, and 28 cycles of the whole
       transistor deck started in lock, with a phase and a frequency step
     - ``loop``; the settling run's behavioural DAC, rail switch and
       buffer are design review finding 36, open
