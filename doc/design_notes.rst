Design notes
============

Each note gives a failure met while designing, its cause and its fix. Figures
name the run that made them. Scratch runs are ngspice decks run outside the
sign-off with the corner's model header; sign-off runs are
``signoff sim signoff/cuave.toml BENCH --corner C``, whose folders are
``build/signoff/cuave.sim.BENCH/spec/BENCH/C``.

DCO core
--------

Ring stuck in a common-mode state
   A latch of about a sixth of the delay inverter left ``a_p = a_n`` as a
   static state, and the ring never started. The latch is now about 0.7 of
   the inverter, which breaks the common-mode state at every corner.

No response to the triode bias
   With the delay set by the inverters and a weak latch, the pushing was +1.5
   to +2 whatever ``vg`` was. A null needs a ring whose pushing is negative
   with the triode branch off, which takes a latch strong enough against the
   resistor load. The triode branch then sweeps the pushing through zero. A
   latch twice as strong again stops the ring.

Lengths at minimum
   With twice the minimum length the ring's own delay made 950 MHz at ss
   unreachable within 7 mW. The ring uses minimum length, which raises its
   flicker noise. The phase-noise budget must be checked against this once the
   model has the ring's device noise.

Fine bank load
   With a single 1 µm MIM as the least significant unit, a linear bridge needed
   about 150 fF of fixed load on each ring node, which cost the ss maximum
   frequency. The two lowest bits are now one unit each over a fixed shunt
   (half and quarter steps), which halves the switched total and brings the
   fixed load to about 58 fF a node.

Spread of the null gate bias
   The cancelling ``vg`` runs from 0.15 of the rail at ff to 0.44 at ss,
   because the balance between latch and load moves with process and
   temperature (scratch runs with ideal rail and gate sources, band 16). The
   DAC's range covers this spread.

Floating bridge nodes
   The fine bank's bridged nodes connect only to capacitors, so ngspice found
   no operating point (singular matrix at ``xfine.m_b_n``) and fell back to a
   slow transient start. ``rshunt`` of 1 TΩ in the simulator options gives
   every node a DC path, far below any leakage that sets these nodes on
   silicon.

Frequency measured too early
   Runs that restarted the ring for every code and measured from the sixth
   cycle read the frequency about 1e-3 high at tt, because the DAC output
   ``vg`` rises by about 6 mV over the first 50 ns as the ring's coupling
   through the triode gates charges it. The closed loop then ran away from
   its preset at 20 to 50 ps a reference cycle. ``decks.frequencies`` now
   starts the ring once, waits 100 ns and applies each set of codes in its own
   window of one transient (scratch run of 800 ns at band 11, tt: 671.64,
   671.55 and 671.62 MHz in successive windows of 50 ns after the first).

Time step moves the frequency
   The largest time step sets the trapezoidal rule's phase error, and going
   from 20 to 25 ps moved a 672 MHz ring by about 2.4e-4, almost one fine LSB.
   The loop testbench measures its presets with the time step of its own
   closed-loop transient.

Bank supply outside the trim
   With the bank drivers on ``vdd`` the frequency still fell by about
   30 MHz/V of ``vdd`` at a fixed rail, which the trim, stepping only the
   rail, could not see (pushing after trim 0.22 at tt in scratch runs). The
   banks are now supplied from ``vrail`` with the ring.

Divider
-------

Odd ratios counted N + 1
   The modulus input of the first cell was the AND of two cell outputs that
   ripple one flop apart. The AND glitched for about one flop delay at the end
   of each cycle, and a clock edge inside it swallowed a second time, so
   N = 13 and 15 failed between 1.1 and 1.4 GHz and above 1.8 GHz at tt.
   Each cell's modulus output now comes from its own flop on its input clock
   (the usual end-of-cycle register of the 2/3 cell), and the output flop
   samples the first cell's modulus signal. Every N divides from 0.4 GHz to
   1.4 GHz at ss, 1.8 GHz at tt and beyond 2.4 GHz at ff
   (``benches/blocks/divider.py`` at each corner).

Charge sharing in the first TSPC stage
   With the fix above, N = 12 gave one period of 20 at ss and 400 MHz. While
   the clock was high, the node between the clock device and the data
   pull-ups shared its charge onto the floating first-stage node, lifting it to
   0.58 V, and the next stage discharged during the long high phase at 125 °C.
   The clock device now sits next to that node in every first stage.

Trim DAC device count
   The first DAC, one 128-tap ladder with a seven-level switch tree, had 373
   devices and made a chain transient five times slower than a resistor
   divider in its place. It is now an eight-segment coarse ladder whose
   selected segment carries a 16-tap fine ladder, with 115 transistors and
   26 resistors. It stays monotonic by construction, because loading one
   segment shrinks it and pulls every other tap towards it.

Closing the loop
----------------

Co-simulation time step
   ngspice cuts ``trtol`` from 7 to 1 as soon as an XSPICE device is present,
   which made the closed loop about four times slower (114 ns of loop in
   7 minutes at tt). The logic moves once a reference cycle, so the loop deck
   sets ``xtrtol=7`` and keeps the analog default.

Behavioural loop
   The loop was first closed with a behavioural DCO (a phase integrator whose
   rate follows the fine code and ``pb``), a divider on the integrated phase
   and an XSPICE flip-flop detector, around the ``dlf`` RTL in d_cosim
   (``benches/behavioural/loop.py`` with its defaults: fine LSB 3.3e-4,
   proportional step 3.0e-4, preset 0.4 LSB off, Ki 82). It started 118 ps
   out, settled within 25 ps after 36 reference cycles and held 19 ps
   peak-to-peak over the last 64 cycles. An XSPICE divider on the clock was
   dropped first, because its bridge moves every edge to a time step and the
   phase error then moved in 20 ps steps.
