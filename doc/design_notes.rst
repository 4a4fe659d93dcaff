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
   The fine bank's bridged nodes connected only to capacitors, so ngspice
   found no operating point (singular matrix at ``xfine.m_b_n``) and fell back
   to a slow transient start. Each bridged node now has a minimum nfet held
   off as a keeper, which is also what sets these nodes on silicon, and
   ``rshunt`` of 1 TΩ in the simulator options gives any other node a DC path.

Fine bank not monotonic
   The fine bank stepped −5 LSB at code 63 to 64 and about −2.5 LSB at 127 and
   191, because the switches were not scaled with their capacitors and the
   upper bits were weakened by their on-resistance. The switches now scale
   with each capacitor (0.84 to 13.44 µm) and the shunt shrank from 6.6 to
   5.15 µm square to keep the step. The worst DNL left is −0.56 LSB (step 208
   to 209, band 12, tt, scratch run over all 256 codes), against the plan's
   −0.5. The bridge's attenuation shrinks the step as more fine capacitance
   switches in. Half-size units behind a larger bridge (about 350 fF) would
   keep the top step near 0.7 of the bottom one. This is not done yet.

Noisy frequency readings
   Timing the buffered clock's sharp edges at 50 time steps a cycle scattered
   single periods by about 400 ppm. The ``dco`` testbench times the ring's
   own differential output instead.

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

Gate bias dips after a rail step
   Within one transient, ``vg`` dips by about 4 mV after each rail step and
   recovers with a time constant near 15 ns, which fell straight into the
   difference between the upper and lower rail frequencies, where one DAC code
   is worth only about 0.1 MHz. The trim search gives every code and rail level
   its own start and 60 ns of settling.

DAC top codes compressed at ss and −40 °C
   Near half the rail, the fine-tap transmission gates of the DAC lose their
   drive when the rail is low and the devices slow, and the top segment
   shrank to 0.4 of its width with one step of 16 LSB. The DAC's range was
   lowered to 0.05 to 0.50 of the rail, which still leaves at least 19 codes
   below and 56 above the nulls found at ff, tt and ss (codes 19, 55 and 71).
   The top segment is now 0.63 of nominal there with a largest step of 3.9
   LSB, still monotonic. This crossing is not part of the sign-off corners.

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

Fine preset from a wide interpolation
   The preset fine code was first interpolated between codes 96 and 160 and
   extrapolated to 181.6 for 672 MHz in band 11. The fine bank's steps are not
   equal over its range, and the DCO at code 182 ran at 672.85 MHz, 1.3e-3
   fast, so the closed loop slipped 30 ps a reference cycle and had not turned
   after 130 cycles (scratch loop run at tt). The preset is now measured again
   four codes either side of the first estimate, which gave 187.2.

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
