.. ============================================================================
.. design_notes.rst          Torcol design failures, causes and fixes
.. ============================================================================

===================
Torcol design notes
===================

1. Boosted switch drive
=======================

A boosted gate level of 1.13 times VDD does not make the mid-supply switches
conduct at the slow corner. The level was checked with plain ngspice runs of
one sg13_lv NMOS switch of W/L = 20 (2.6 um by 0.13 um) at ss, 1.08 V and
-20 C, schematic. The table below gives the measured on-resistance.

.. list-table::
   :header-rows: 1

   * - Gate level
     - Node at 0.6 V
     - Node at 0.7 V
   * - 1.22 V (1.13 x 1.08 V)
     - 7.3 kOhm
     - 138 kOhm
   * - 1.45 V
     - 0.84 kOhm
     - 1.7 kOhm

The cause is the body effect at a source near 0.7 V, which leaves almost no
overdrive at 1.22 V on a cold slow device. The OTA outputs swing up to
0.73 V, so the HOLD and AZ switches would exceed the 10 kOhm limit. The fix is
a boost rail regulated near 1.42 V at every corner, below the 1.5 V terminal
limit, made by a charge pump clocked from CLK and switched off in power-down
(cell ``torcol_pump``). Each switch driver is then a level shifter onto that
rail (cell ``torcol_boost``). The pump is not built yet, so the switches bench
has not confirmed the fix.

2. Charge pump for the boost rail
=================================

Each failure below was met in plain ngspice runs of ``torcol_pump`` on the
schematic, with a 20 uA load and one boost driver toggling 100 fF.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Top plates of a cross-coupled doubler reach 2.64 V at fast.
     - A plain doubler lifts its top plate to twice VDD.
     - The top plate is precharged from a regulated current and switched onto
       VBST by gates driven at the VBST level. Each bottom plate rises only
       after its transfer switch has closed.
   * - Skip-mode regulation gave steps of 0.2 to 0.3 V at fast.
     - The charge packet sized for slow (about 0.5 pC) lands on a few pF.
     - The precharge current is regulated continuously instead.
   * - VBST reached 1.57 V at power-up.
     - Top plates left at VDD in power-down dumped about 1.2 pC each.
     - The top plates are cleared in power-down.
   * - The rail sagged with half the expected pump current.
     - A PMOS precharge switch with its source at 0.2 to 0.6 V barely
       conducted.
     - An NMOS was added in parallel.
   * - About 100 mV of static error on VBST.
     - Proportional control only, with a zero-error current that moves 3 to 1
       over the corners.
     - An integrating path was added, as a five-transistor stage whose output
       rests near its own load diode, which removed 50 mV of systematic error.
   * - VBST fell from 1.2 V to 0.83 V at power-up.
     - A 48 um precharge source pulled to VDD in power-down took 30 ns to turn
       on under the load.
     - The source is now 16 um by 0.26 um.
   * - VBST overshot to 1.69 V at fast.
     - Integrator windup on 0.2 pF.
     - 0.6 pF and half the proportional start-up gain.

3. Core and its benches
=======================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The common-mode loop gain never crossed unity in the stability bench.
     - The sign of the current ratio in the double-injection formula was
       reversed.
     - The ratio is taken as +iL/iR, which gives zero loop gain for a loop
       with no gain.
   * - The stability bench found a false operating point at fast, VBN at
       -0.7 V.
     - A common-mode servo of gain 100 on the CMFB node.
     - A unity-gain source holds C1 at VCM - VBN through a large inductor,
       which is the DC condition that the switched capacitors set.
   * - An 18 mV sawtooth on the output common mode.
     - Charge from the switches that leave C2 floating reached the sink gates
       every cycle.
     - Those six switches are minimum width, which leaves about 2 mV.
   * - The power-down operating point of the startup bench failed at slow.
     - The CMFB gate preset above 0.6 V left no converging solution.
     - ``.option rshunt=1e12`` in the startup bench, 1 pA per volt.
   * - The clamp opened before AZ.
     - One ``sg13g2_dlygate4sd1_1`` is faster than the boost driver of AZ.
     - Two ``sg13g2_dlygate4sd3_1`` cells. The margin is about 0.6 ns.

4. Sequencer and its co-simulation
==================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``write_spice`` connected kit cells with wrong pin order, without a
       warning.
     - Blackboxes read from the Liberty list pins in another order than the
       kit's SPICE netlists.
     - The blackboxes are made from the kit's SPICE cell headers, and the port
       script checks each cell's pin count and supply pins.
   * - The mapped netlist joined AZ and CLAMP with an ideal source.
     - ``write_spice`` writes an alias of two ports as a zero-volt source.
     - The port script merges such nets and buffers each port.
   * - ``read_liberty`` did not find the kit Liberty.
     - Yosys commands do not expand ``$PDK_ROOT``.
     - A shell line in the script links the file into the build folder.
   * - Every channel deck stopped at its operating point.
     - The output bridges start low, so AZ, HOLD and the clamp were open and
       the core nodes floated in power-down. An unknown level at mid-supply
       left the level shifters without a solution instead.
     - The wrapper brings AZ, CLAMP, HOLD and PIXRST out inverted and the
       analog part inverts them back, so the operating point is the reset
       state.
   * - A second transient in a deck ran without the sequencer.
     - Icarus reports that a VVP simulation that has run cannot be reused.
     - Each deck runs one transient. The pixel calibration run was replaced
       by a fixed hit current per volt, and the five wakes of the wake bench
       follow one another in one run.

5. Reference for the floating Cc
================================

With VREF at 0.2 V the first channel run at typical (``make channel``, schematic)
gave 0.43 of the ideal code over the whole range. After HOLD opens, Cc hangs from a floating node and
no longer loads the DAC, so the DAC step is that of its own array. VREF is now
86 mV, and the pump divider was changed to fifteen and a half units over one
so that VBST stays near 1.42 V from the same pin. The slower regulation loop
raised the pump's ready time to 214 ns at typical and 456 ns at slow with a
15 uA load, in plain ngspice runs of the pump's schematic alone.

6. Bench failures on the assembled channel
==========================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The offset bench printed no figure.
     - The reference ramp started below VREF while the clamp sampled, so the
       trip was not referred to VREF. A bracket test written as
       ``found[n] eq 0`` did not parse in ngspice.
     - VREF holds while the clamp and HOLD sample and then steps down and
       ramps. The test is written with ``=``.
   * - The offset bench's operating point failed at slow.
     - The power-down state of the core has nodes held only by leakage.
     - ``.option rshunt=1e12`` in the bench, as in the startup bench.
   * - The ramp runs were stopped at signoff's 30-minute default.
     - A conversion takes about 47 s of CPU at one corner, and eight runs
       shared eight cores.
     - The ramp, wake and power benches carry a 90-minute time-out.
   * - The pixel's column step grows faster than the hit charge, so the
       bench inputs of 45 and 57 mV reached 71 and 99 mV.
     - The bench pixel's row select limits the column near the reset level.
     - The ramp and injection pulses were reduced to land in range. The codes
       are always judged against the column's measured step.
   * - The power bench printed no figure at typical or fast.
     - Its ``meas`` read a vector made by ``let`` from an unsaved node, so
       the vector was never made and the measure found nothing.
     - The run is linearised and the averages are taken with ``mean`` over
       index ranges.
   * - The ramp runs stopped with an index error.
     - The last code was read at 7.0 us, after the 6.91 us end of the run.
     - The run length follows from the number of steps.

7. Conversion timing and bench hits
===================================

With AZ and the clamp both opening at 30 ns, the injection bench gave
0.44 LSB at zero input at typical. The waveforms of a scratch copy of that
run show the OTA differential output creeping from -0.8 mV to -2.9 mV during
the 8 ns after AZ opens, while the clamp had stored it 0.6 ns after AZ. The table below lists
this failure and those that followed from its fix. All come from ``signoff
sim`` runs and scratch copies of their decks, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Residual injection of 0.44 LSB at zero input, typical.
     - The clamp opened 0.6 ns after AZ, and the OTA needs about 8 ns to
       settle the step that the AZ switches inject.
     - AZ opens at 20 ns and the clamp at 30 ns, from separate sequencer
       registers. The delay cells in the clamp path were removed. The
       zero-input clamp step fell from 1.6 mV to 0.28 mV at the comparator.
   * - The clamp step grew to 1.9 mV at mid-scale and 4.7 mV near full
       scale.
     - The hit ended 15 ns before AZ, and the bench pixel's follower was
       still settling while the clamp was closed, so the bench measured the
       column and not the switches.
     - The injection hits follow the previous HOLD. The other benches use a
       4.5 ns hit that ends 30 ns before the conversion start, 50 ns before
       AZ opens.
   * - After the hit change the convert bench read code 22 for 46.2 mV at
       typical.
     - The input lay 0.2 mV above a code transition, and the channel reads
       about 0.1 LSB low.
     - The convert inputs were moved back to mid-code.
   * - The wake bench gave 1010 ns at typical.
     - Its hit of 46.1 to 46.7 mV sat on the transition between codes 22 and
       23, so a drift of 0.15 LSB over the first microsecond changed codes.
     - The wake hit lands mid-code, near 25 mV, at every corner. The first
       choice at slow gave 24.2 mV and a wake time of 710 ns in the
       clean-clone sign-off run, and at fast 25.5 to 25.9 mV and 1010 ns, so
       both were moved once more.
   * - The first conversion after a long power-down gave code 10 against a
       steady code of 12 at fast, because its column step was 22.1 mV
       against 25.5 mV later in the same wake run.
     - The preamble released PIXRST 40 ns before the first conversion, so the
       first integration lasted 60 ns against 160 ns later. The bench
       pixel's photodiode starts up to 20 mV above VDD after the reset
       feedthrough and drifts back by about 10 mV in 160 ns at fast and 85 C.
     - The preamble releases PIXRST 140 ns before the first conversion, so
       every integration lasts 160 ns.
   * - The ramp could not cover the middle codes at slow and fast.
     - One hit charge per volt for every corner, while the bench pixel's gain
       is about 0.85 of typical at slow and 1.4 at fast.
     - The hit charge per volt is set per corner from the convert runs, and
       the ramp has 36 steps from 13.9 to 52.1 mV at typical.

8. Switch conduction at slow and -20 C
======================================

The switches bench measures each mid-supply switch with its real driver at
1.08 V, slow corner and -20 C, against the 10 kOhm limit. Three attempts are
recorded. The table below gives the worst on-resistance of each.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Cause
   * - Gates at 1.13 times VDD (section 1, one switch alone).
     - 138 kOhm at 0.7 V.
     - Body effect at a 0.7 V source on a cold slow device.
   * - Gates at a VBST rail regulated near 1.42 V, bench rail load of 20 uA.
     - 2610 kOhm.
     - VBST sat at 1.21 V in the window, because the bench load was six times
       the 3.2 uA that the channel draws from VBST at slow.
   * - Bench rail load of 3 uA plus one toggling driver, and the column
       gate's NMOS half driven from VBST.
     - 571 kOhm for a CMFB refresh switch at 0.7 V, 141 kOhm for the W/L 10
       switch at 0.75 V, 2.1 kOhm for the column gate.
     - VBST averages 1.36 V in the bench at slow, and an NMOS gate at 1.36 to
       1.42 V has no overdrive at a 0.7 V source at -20 C.

HOLD was then narrowed to W/L 7.7 for the injection row, and the bench's
OTA-side switch, now the HOLD switch, reads 252 kOhm at 0.75 V.

A boosted NMOS gate cannot reach the upper part of the OTA output and VCM
range at slow and cold without passing the 1.5 V terminal limit. The
switches that pass the upper range need a PMOS half, and the CMFB switches
need more width. Neither is built yet, so the row stays in
``signoff/pending``.

The same bench gives the terminal stress at every corner. The largest
readings come from the level-shifter nodes of the boost drivers and the pump,
which step 0.1 to 0.2 V beyond VSS or VBST on edges, from VBST overshooting
to 1.52 V at 362 ns at typical during start-up, and at slow from the 2 uA test
current, which lifts the far side of the non-conducting CMFB switches to
1.94 V. A scratch run of the convert deck at slow and -20 C also showed VBST
at 1.57 V 500 ns after PWR_ON.

9. Power-down current
=====================

The power bench gave 2.08 uA at fast, 1.32 V and 85 C, against a 1 uA limit.
An operating-point run of the deck as it stood before the last HOLD and
sequencer changes (2.04 uA in its transient), with a zero-volt source in each
block's supply, splits the current as the table below gives.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
   * - Sequencer, mapped kit cells
     - 1.47 uA
   * - Pump
     - 0.23 uA
   * - CDS stage
     - 0.05 uA
   * - Bias
     - 0.04 uA
   * - IBIAS pin
     - 0.04 uA
   * - Clock buffer, comparator and DAC
     - 0.03 uA

The cause is the leakage of the mapped sequencer's kit cells at 85 C. A supply switch on the sequencer needs its reset held while the logic
supply comes up, and is not built yet.

10. Active power
================

The power bench gave 302 uW at typical against a 300 uW limit. In a plain
ngspice run of ``torcol_pump`` alone at typical with a 3 uA load, the pump drew
58.6 uA from VDD, about 70 uW, and overshot to 1.60 V at 408 ns. Halving both
flying capacitors left that current unchanged, so it does not go into the
delivered charge. Its phase generator, level shifters and regulation loop
are the remaining suspects and are not traced yet.

11. Complementary switches without the pump
===========================================

The pump and its rail were removed, and every mid-supply switch became a
complementary pair with its own driver (``torcol_boost``). Each failure below
was met in ``signoff sim`` runs of the switches, injection and stability
benches, or in scratch ngspice runs of one driver, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - PHI reached only 0.54 V at slow in a scratch driver run.
     - The lift came 0.5 ns after closing, before the pull-up had charged
       PHI.
     - The delay line to the lift capacitor was lengthened (L of 1.5 um),
       giving about 2.4 ns at slow and 2.1 ns at fast.
   * - A spike of 1.437 V on PHI at fast.
     - A keeper gated by PHIB coupled its gate edges onto the lifted PHI.
     - The keeper is gated from the delay line, so its edges land while PHI
       is driven.
   * - stress_v of 13.0 V at slow.
     - Two 12 um keepers in series left a node between them that swung to
       -12 V at their turn-on.
     - One keeper of 24 um length.
   * - stress_v of 1.495 V at fast.
     - A 20 fF lift capacitor.
     - 16 fF, and the smaller AZ switch below brought it to 1.469 V.
   * - 10.4, 10.0 and 9.9 kOhm at slow for the VCM, output and HOLD switches
       at W/L 10 and 20.
     - Closing at the top of the range and sweeping down, the lift decays
       and the gate loses its coupling.
     - W/L 14 and 28, and 18 at VBN and the CMFB node. The worst switch now
       reads 7.44 kOhm.
   * - 0.284 LSB of residual injection at typical with the AZ switch at W/L
       25 and 50.
     - Almost all of it was the clamp storing the AZ switch's step.
     - AZ at W/L 14 and 28 gives 0.188 LSB, with 69.7 degrees of AZ loop
       margin at slow.
   * - The switches bench printed ``meas`` results as figures.
     - signoff reads every ``name = value`` line as a figure.
     - The on-resistance averages come from a linearised run and plain means.

The stability bench reads AZ without its lift, because the keepers hold PHI
at VDD at DC. That is the lower margin.

12. Operating point of the power-down state at slow
===================================================

With the complementary CMFB switches every channel deck stopped at slow and
-20 C in its operating point, after gmin and source stepping, with every node
NaN (``signoff sim signoff/torcol.toml injection --corner slow``). A scratch
copy of the deck converged once a 1 TOhm shunt was added to the eight nodes
of the CMFB refresh capacitors and to no other group of nodes. In power-down
both CMFB phases are open, so C2 and the internal node of its cap_cmim model
have no DC path, and the off-state leakage of the NMOS and PMOS halves at
-20 C no longer defines them. Holding PH1 closed in power-down gives C2 a
path to VCM and VBN, which are both clamped to VSS there.

13. Tester steps one code low at slow and fast
==============================================

The tester bench read the reference conversion as code 4 and the steps as
11, 19 and 27 at fast (``signoff sim signoff/torcol.toml tester --corner
fast``, schematic). Returning the step in the capture state instead of
during the SAR cycles changed nothing. A scratch copy that printed CMPP-CMPN
after HOLD gave 18.3, 54.6, 91.8 and 129.1 mV, a line through the three steps
with an intercept of -3.5 mV at the comparator node, about -0.76 LSB. At the
start of every test conversion the input plate of Cs moves from the column
level (0.73 V at fast) to VSS, and the OTA cannot settle that step on one
summing node within the 20 ns of AZ. The residual is stored by the clamp and
recovered during AMP, so every test conversion carries the same offset, which
put the reference conversion against a code transition.

A scratch copy with the input plate left floating in test mode broke the
balance of the two summing nodes and gave a gain 35% high. The fix is in the
sequencer. A change of the test selection now enters the last two cycles of
the wake preamble, so AZ is held for 40 ns after the swap. The same run then
gave 20.0, 57.6, 94.9 and 132.2 mV, an intercept of -0.73 mV, and codes 4, 12,
20 and 28.

14. Column steps alternating over two conversions
=================================================

A conversion holds nine CMFB pulses, because PH1 and PH2 pause in the cycle
before HOLD opens. With a free-running phase, odd and even conversions began
on different phases, so the CMFB kick coupled onto the column through AZ and
Cs differed between them. Every conversion now starts on PH1 (an Icarus run
of the sequencer counts five PH1 and four PH2 pulses in every conversion).

15. Simulation options
======================

The decks run at reltol 1e-3 with a maximum time step of 0.2 ns, against
reltol 1e-4 and 0.1 ns before. The comparison runs below were made at typical
on the schematic with the complementary switches.

.. list-table::
   :header-rows: 1

   * - Run
     - reltol 1e-4, 0.1 ns
     - reltol 1e-3, 0.2 ns
   * - convert codes
     - 3, 12, 23, 31, 31
     - 3, 12, 23, 31, 31
   * - convert column steps (mV)
     - 6.755, 24.78, 46.72, 70.75, 98.19
     - 6.787, 24.83, 46.79, 70.31, 97.39
   * - convert CPU
     - 231 s
     - 110 s
   * - injection residual
     - 0.188 LSB
     - 0.188 LSB

The codes agree, the column steps agree within 0.1 mV below full scale and
within 1% above it, and the residual within 0.001 LSB. Scratch runs of the
hit calibration deck at typical showed why the step was not raised further.
At 0.3 and 0.5 ns the column step of single hits jumped by up to 3 and 4 mV
against its neighbours, while 0.1 and 0.2 ns agreed.

The wake deck first kept reltol 1e-4. In the first clean-clone CI run at
reltol 1e-3 its runs at typical and fast stopped with ``time reversal ... in
Icarus Shim VPI`` at 1.5208 us and 3.3208 us, just after PWR_ON falls. The
co-simulation's output delay was 10 ps, shorter than the 0.2 ns step limit,
so d_cosim cut a step short after Icarus had run, and a rejected retry
landed behind Icarus's time (found by reading d_cosim's source). The delay
is now 0.3 ns and the wake deck runs at the common reltol 1e-3. A scratch
run of the old design and deck at typical with reltol 1e-3 and the 0.3 ns
delay gave the same 21 codes and wake_ns of 860 ns as CI at reltol 1e-4 with
10 ps, in 680 s of CPU against about 23 minutes.

The power bench stopped with ``timestep too small`` at the bench
photodiode's diode with its 1 ns step limit, at 1.361 us on the extracted
core and 1.712 us on the schematic, where the photodiode is held at VDD. It
now runs with a 0.5 ns limit. No run of the same design at 1 ns finished, so
the comparison is with the CI run before the change (schematic, eight-cycle
preamble, 1 ns). That run read 259.9 uW and code_error 1 at typical, and the
0.5 ns run on the extracted core with the ten-cycle preamble reads
273.6 uW and code_error 0.

16. Ramp hits
=============

The bench pixel's column step grows faster than the hit charge, from 0.4
times the intended step at small hits to 1.7 at 57 mV, because the row
select pins the column near the reset level. A ramp of evenly rising hits
therefore gave steps of 0.9 to 1.3 mV. ``benches/calibrate_hits.py`` now runs
the bench pixel and bias at each corner and fits the hit current as a cubic
in the column step, which ``benches/parts/torcol_hits.spice`` holds. The ramp
bench prints the spread of its measured steps against 1 mV. In its first run
at typical the steps after the eighth conversion lay within 1% of 1 mV, but
the first eight wandered between 0.90 and 1.17 mV while the bias settled
after power-up (16.7%). Two settling conversions then preceded the 32 that are
judged, and the first clean-clone CI run still read 17.0% at slow (the first
step 1.17 mV, the later ones within 3.6%), 5.6% at fast and 4.8% at typical.
Four settling conversions now precede them. The second clean-clone CI run read 2.1%
at slow, 3.9% at typical and 5.3% at fast, where the steps scatter between
0.947 and 1.029 mV, so the row stays open at fast.

17. Common-mode ripple from the CMFB switches
=============================================

With the complementary CMFB switches the startup bench read 745 ns at fast
(``signoff sim signoff/torcol.toml startup --corner fast``, schematic), the
last sample of the run, against 375 to 405 ns before. A scratch copy that
printed every sample showed the output common mode settled but rippling with
the 40 ns CMFB period between 683.7 and 693.4 mV, so one sample in four lay
6.5 mV from the period's mean. The same bench at fast process, 1.32 V, 85 C
with wcs passives also read 745 ns. At VBN and the CMFB node the PMOS half of
each switch has almost no channel, so the NMOS half's charge lands on the sink
gates at every opening. NMOS dummies of half the switch width on those two
nodes, gated by the PMOS phase, gave 395 ns at fast but 745 ns at typical,
where the ripple turned over to 11 mV. Quarter-width dummies give 355 ns at
typical, 425 ns at slow and 395 ns at fast, and 395 ns at the fast and wcs
crossing.

18. Logic supply switch and isolation
=====================================

Each failure below was met in scratch ngspice runs of ``torcol_logic_supply``
with a ramped logic supply, or in ``signoff sim`` runs of the power and wake
benches at typical and fast, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first reset hold released the logic at a logic supply of 0.32 V
       at slow, 0.47 V at typical and 0.66 V at fast.
     - Its load was as strong as its sense device.
     - Sense device of 2 um and a 0.15/4 um load, which trips near 0.55 of
       VDD at slow and leaves about 2 ns of margin, latched by READY.
   * - The wake and power operating points left both comparator outputs at
       mid-supply, drawing 21 uA at typical and 68 uA at fast.
     - The comparator's output latch is symmetric while LATCH is low, and
       ``.nodeset`` did not move it.
     - The two benches start the latch from a stored state with ``.ic``.
   * - The logic supply dipped 107 mV at typical.
     - Clock-edge current through a 40 um header into 1 pF.
     - An 80 um header and 2 pF, which gave 68 mV.
   * - The power bench took about 1900 s a corner.
     - The 0.1 ns step limit held while the clock was stopped.
     - A 1 ns limit in that bench. At typical active_uw moved from 303.05 to
       302.43 uW and the power-down current from 0.14244 to 0.14243 uA, with
       the same codes (this comparison also holds the ``.ic`` change).

19. Drawn core
==============

``layout/torcol_cds.py`` places the kit's PCells one at a time from row
tables and connects them over channel tracks. The failures below were shown
by ``signoff run signoff/cds.toml --only drc,lvs``, ``signoff extract`` and
``signoff sim`` runs of the startup and convert benches.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - TopMetal1 spacing in the C1 and C2 row.
     - The 5.1 um capacitor pulls its top plate in only 30 nm from its edge.
     - A 7.0 um pitch, with the top-plate contact 2.8 um above the unit.
   * - Metal2 and Via2 spacing, and Metal2 pads 0.15 um apart.
     - Two terminals of one net 0.33 um apart, and wires from two rows on
       adjacent tracks.
     - Filled between the terminals with one via, and square 0.29 um pads.
   * - NW.b1 between wells of different nets.
     - Wells 1.48 um apart.
     - A well gap of 4.2 um.
   * - LVS refused the schematics.
     - Their cparasitic wire loads are ideal elements.
     - ``make layout`` writes copies of the core's cells without them for
       ``signoff/cds.toml``. The channel benches keep the estimated loads.
   * - core_startup read 775 ns on the first drawing.
     - Asymmetric coupling from adjacent tracks and spines (out_p 37 fF to
       VSS against 10 fF on out_n, out_p to ph1_on 8.3 fF against 0.1 fF).
     - Mirrored spines for each net pair, phase lines kept 10.8 um from
       signal spines and shielded by VSS tracks. The drawing before the CMFB
       dummies read 405, 435 and 445 ns. With the dummies it reads 505 ns at
       fast, still open.
   * - Convert at typical on the extracted core read 14 and 26 against 12
       and 23.
     - Long routes on the held and comparator nodes (35 and 28 fF), which
       divide the signal on the floating Cc.
     - HOLD and clamp switches next to Cc (21 and 18 fF). The codes now read
       2, 12, 24 against 3, 12, 23, still open.
   * - TopVia2 lay partly off TopMetal2 at 18 capacitor top plates (TV2.d).
     - Each TopMetal2 strap ended at the centre of its last via.
     - Straps reach 1.0 um past that centre, 0.55 um past the via.
       ``layout/torcol_cds.py`` stops when a via lies partly off either
       metal it joins.

The sign-off's DRC does not show the TopVia2 failure, because its TV2.d
enclosure check does not flag a via that crosses its metal's edge.

20. Crossings
=============

``make crossings`` runs the startup, stability, switches and convert benches
on the schematic at the corners of ``crossings/torcol_crossings.toml``, with
``signoff sim``. The slow corner of the sign-off itself is slow process,
1.08 V and -20 C. The table below gives the figures of the runs made on the
final circuits. The startup and convert runs include the CMFB dummies of
section 17, and the stability and switches runs were made just before them.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff, 1.08 V, 85 C, bcs
     - ss, 1.08 V, -20 C, bcs
     - ff, 1.32 V, 85 C, wcs
   * - startup, settle_ns
     - 355
     - 385
     - 395
   * - stability, pm_deg and pm_cm_deg
     - 76.6, 89.1
     - 69.0, 94.9
     - 78.8, 89.6
   * - stability, pm_vcm_deg and pm_vcmc_deg
     - 77.0, 82.9
     - 76.0, 81.8
     - 74.6, 81.6
   * - switches, ron_kohm and stress_v
     - 1.43, 1.214
     - 7.76, 1.371
     - 0.654, 1.469
   * - convert, code_error
     - 1
     - 1
     - 1

Every row that these benches serve holds at the crossings. The startup bench
read 745 ns at ff with wcs passives before the CMFB dummies (section 17),
which were the fix. Convert misses the exact code by one at each crossing,
within the one-code row. At ff and 1.08 V the bench's hit table follows the
supply and places two hits on code transitions (12.02 and 38.02 mV). At ss
with bcs passives the gain reads about 1.5% high (51.6 mV gives 26), and at
ff with wcs passives about 5% low (38.7 and 55.2 mV give 18 and 26), because
the MOS and wire capacitance on the floating Cc does not follow the cap_cmim
corner.

21. First conversion after a wake
=================================

The second clean-clone CI run read wake_ns of 860 ns at typical and fast and
410 ns at slow, against 260 ns with the pump design. In every run whose clock
started 50 ns or more after PWR_ON the first conversion read 11 where the
steady code is 12. A scratch copy of the wake deck with three wakes (clock
600 ns late, at once and 150 ns late) at typical showed that the channel
converted its input correctly and the input itself was short. The first
conversion's column step was 23.48 and 23.62 mV against 24.39 to 24.65 mV
later. The table below lists this failure and those that followed, from that
deck and ``signoff sim signoff/torcol.toml wake`` runs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First conversion one code low after a late clock.
     - While the clock was stopped both CMFB phases were open, so C1 alone
       set the output common mode, 532.7 mV against VCM of 607.6 mV. Its
       climb after the clock start lifted the column through AZ and Cs, and
       the column carried the floating photodiode 2.5 mV high, so Vsig read
       0.9 mV high.
     - Both CMFB phases stay closed in IDLE, and PH2 is held high in
       power-down like PH1, so VCM and VBN charge C1 directly (601.4 mV
       against 602.0 mV while the clock is stopped).
   * - With the clock at once the first conversion then read 13.
     - The column was still falling at a PIXRST release 70 ns after PWR_ON,
       while VCM overshot to 724 mV.
     - The preamble is ten cycles, so the first conversion starts 240 ns
       after the first clock edge and PIXRST falls 140 ns before it.
   * - With the clock at once at slow the first conversion read 11 twice.
     - The refresh capacitors had taken VCM - VBN while VCM was still
       rising, and the common mode moved by 19 mV inside the first
       conversion.
     - Both phases stay closed through the first three preamble cycles.
   * - wake_ns of 900 ns at fast on the extracted core.
     - A 24.45 mV step sat on the core's 11 to 12 transition.
     - The wake hits land near the mid-code 25 mV at every corner.

After these fixes the wake bench reads 250 ns at typical, slow and fast, and
every one of its 21 judged conversions reads 12. The stretch row (200 ns) is
not met, since the first conversion starts 250 ns after PWR_ON.

22. Residual injection and the column
=====================================

On the schematic without wire loads the injection bench read 0.280 LSB at
typical, and on the extracted core before the halves were balanced
0.336 LSB, against 0.25. Nearly all of it is the clamp step, which
grows from -0.70 mV at zero input to -1.30 mV near full scale at the
comparator node. The runs below are scratch copies of the deck that
``signoff sim signoff/torcol.toml injection --corner typical --schematic``
wrote, each with one change, at typical.

.. list-table::
   :header-rows: 1

   * - Change
     - Clamp step at 0, 31 and 59 mV (mV)
     - Residual (LSB)
   * - None
     - -0.70, -1.18, -1.30
     - 0.280
   * - Column driven by a 50 Ohm source in place of the bench pixel
     - -0.25 at zero input
     - 0.05 (clamp), 0.06 (HOLD)
   * - Dummies on the driven side of the AZ switch as well
     - -0.61, -1.07, -1.19
     - 0.255
   * - Column sink current doubled
     - -0.88, -1.34, -1.40
     - 0.301
   * - 2 pF more on the column
     - -0.48, -0.94, -1.26
     - 0.292

The waveforms of the first run show the cause. When AZ opens the output
common mode steps by about -13 mV and then moves by about +6 mV over the
next 20 ns as the switched-capacitor CMFB settles, and it moves by 1 to
2 mV at every CMFB edge. The summing nodes follow the outputs through Cf.
On the negative side Cs goes to VSS, but on the positive side it goes to
the column, which the pixel's follower holds only through about 25 ns of
its own time constant, so the column takes part of every common-mode move.
The two sides then see different sampling capacitance at these speeds, and
the OTA turns the common-mode motion into a differential drift of about
-0.15 mV per ns at its outputs, which the clamp stores as a step. With the
column held by a stiff source the step falls to -0.25 mV. A faster or a
heavier column does not help enough, and the driven-side dummies take only
0.025 LSB off, so none of these was kept.

On the balanced drawing of section 23, with the wake changes of section 21
(both CMFB phases closed in reset, the 0.3 ns co-simulation delay) and the
1 ns PWR_ON edge, ``signoff sim`` runs of the injection bench on the
extracted core read 0.163, 0.185 and 0.113 LSB at typical, slow and fast,
with a clamp step of -0.34 mV at zero input at typical. The row is met.
Which of these changes took the clamp step down was not separated.

23. Balanced drawing of the core
================================

On the extracted core before this change, out_p had 23.2 fF to VSS against
14.2 fF on out_n, the channel read about -0.8 LSB of offset, and
core_startup read 745, 505 and 505 ns at typical, slow and fast. The
failures below were shown by ``signoff extract signoff/cds.toml torcol_cds``,
``signoff run signoff/cds.toml --only drc,lvs`` and ``signoff sim
signoff/cds.toml startup`` runs, some on scratch copies of the extracted
netlist with chosen couplings removed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - CMFB ripple of 9.4 mV peak to peak on the extraction, 745 ns at
       typical.
     - Phase lines coupled onto VBN and the C2 gate nodes. The CMFB NMOS row
       put VBN drains beside PH2 gate pads (0.95 fF to ph2_on). With the
       phase couplings removed from a copy of the netlist the ripple fell
       to 1.4 mV.
     - The row was reordered so that drains face drains (0.08 fF), 505 ns
       at typical.
   * - 705 ns at slow with the VBN dummies of section 17.
     - The drawn PH1B coupling onto VBN already takes back the NMOS charge,
       so the dummies overcompensate on the extraction.
     - XDRBP and XDRBN were removed. 465 ns at slow.
   * - out_p and out_n 23.2 and 14.2 fF to VSS.
     - CFN's drop ran under the CFP plate, CFP's neighbours were sample
       plates and CFN's VSS plates, and the array sat left of the axis.
     - The capacitor array was mirrored about the transistor axis, with VSS
       guards over the feedback plates and drops in the gaps. 15.1 and
       15.3 fF.
   * - TopMetal1 spacing of 1.53 um at the CMFB top stacks.
     - The moved capacitors brought two stacks together.
     - The CMFB capacitors were raised by 3.8 um.
   * - LVS short between out_p and out_n.
     - The two nets shared a track level while changing sides between
       channels.
     - A level is shared only by a pair whose nets keep to their own side in
       every channel.
   * - CMPN 1.07 fF to hold_on against 0.12 fF on CMPP.
     - The router's crossing check counted Metal4 drops and dropped the VSS
       shield in two channels.
     - The check ignores drops, so the shields are back.
   * - 475 ns at fast.
     - The cmfb spine ran beside the output and sample spines.
     - Pair spines keep eight slots from the axis and the axis net four
       from other spines. 435 ns at fast.

The pairs now match within 1 fF to VSS and 0.11 fF in their coupling to any
phase line, except the summing nodes (20.1 and 23.9 fF), whose difference is
the fringe of each Cs top plate to its own bottom plate, VSS on one side and
the column on the other. core_startup reads 425, 465 and 435 ns.

24. Offset search
=================

The offset bench ramped the reference over 500 ns and read a grid of
0.21 mV at the input in 67 s of CPU a sample. It now runs two interleaved
binary searches of six decisions in each conversion, and the script
``benches/measure/offset_trip.py`` reads the trips from the deck's raw file.
The table below lists what was met on the way, in ``signoff sim`` runs of the
offset bench at typical and scratch copies of their run folders.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A search with the latch every 10 ns read sample 1 at 0.36 mV, where
       the ramp read 0.09 mV.
     - The comparator's trip depends on which CMFB phase ends at the latch
       edge, by about 0.85 mV of VREF (0.28 mV at the input). A 10 ns latch
       lands on alternating phases.
     - The latch runs at the sequencer's 20 ns timing, one search takes its
       decisions at the end of PH1 and the other at the end of PH2, and the
       offset is the mean of both.
   * - With ``set xtrtol=7`` a sample took 31 s, but 4 of 5 trips moved by
       one search step.
     - The XSPICE flip-flops of the search force trtol to 1, and the looser
       setting changes the steps that decide the trips.
     - The deck keeps trtol at 1, 42 s a sample.

With 30 samples at typical on the extracted core the bench read a sigma of
0.933 mV with a mean of 0.28 mV, on a grid of at most 0.157 mV, in 1277 s of
CPU. The trip's dependence on the CMFB phase at the latch edge is taken to
come from the CMFB switches kicking the held nodes, which is not shown.

25. Odd codes and hits during the SAR cycles
============================================

On the extracted core the ramp bench read odd codes about 1 mV wide and even
codes about 3 mV wide, and the convert bench at typical read 18 for 38.9 mV.
The runs below are scratch copies of the convert deck at typical on the
extracted core, each with twelve conversions from 19 to 24.5 mV in 0.5 mV
steps and the comparator nodes saved. A decision threshold is the column
step at which the differential before that cycle's latch crosses zero.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Run
     - Finding
     - Conclusion
   * - As drawn.
     - The bit 1 and bit 2 thresholds lay at 19.86 and 23.81 mV against 20
       and 24 mV, and the bit 0 threshold at about 22.5 mV against 22 mV.
       The bit 0 trial moved the comparator nodes by 5.72 mV against 4.40 mV
       a unit for the other bits.
     - Only the last decision is late, by about a third of an LSB.
   * - Latch held low, so every bit is set in turn without a decision.
     - Bits 4 to 1 gave 4.34 to 4.40 mV a unit and bit 0 4.74 mV. The
       differential drifted by -0.75 mV in cycle 8 and -0.32 mV in cycle 9,
       while the column fell by 19 mV under the next conversion's hit, which
       the bench delivers 35 ns before that conversion.
     - The OTA still amplifies the column after HOLD opens, and its outputs
       reach the floating Cc plates through the open HOLD switch (4.3 fF of
       drawn coupling from out_p to held_p, and the junctions of held_p on
       the PMOS well, which sat on out_p).
   * - 5.2 fF from each output to the other side's held node, added to a copy
       of the extracted netlist.
     - The drift fell to -0.06 mV, but the DAC steps fell by 1.7%, and the
       smallest cap_cmim whose TopMetal1 passes the width rule is 2.2 um
       (7.5 fF), which would overshoot.
     - Not kept.
   * - The PMOS wells of the HOLD switch and its dummy tied to the other
       output, in a copy of the netlist.
     - The drift fell to -0.21 and -0.12 mV, with the DAC steps unchanged.
     - Kept, in ``torcol_cds_hold`` and the layout.

With the wells on the other output the drawn core passes DRC and LVS, its
area falls from 37301 to 37095 um2, and the same twelve-conversion deck on
the new extraction puts the bit 0, 1 and 2 thresholds at 21.74, 19.87 and
23.82 mV, so the last decision now sits with the others, within 0.15 mV.
``signoff sim signoff/torcol.toml convert --corner typical`` on the new
extraction reads codes 6, 12, 19, 26 and 31 for 12.1, 25.0, 38.9, 52.9 and
70.4 mV (code_error 0). The injection bench at slow reads 0.229 LSB
against 0.185 LSB before, and the switches bench at slow still reads
7.40 kOhm and 1.369 V. The conduction figure comes from the bench's switch
with its well on its own node, since both halves there share one node.

26. Bench and fault repairs on the extracted core
=================================================

The table below lists the failures of benches and of the planted circuit
fault that the extracted core brought, from ``signoff run`` and ``signoff
sim`` runs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The convert deck stopped at fast with ``timestep too small`` just
       after PWR_ON rose.
     - PWR_ON rose in 0.2 ns, and the logic header and the closed CMFB
       switches turned on together.
     - PWR_ON rises in 1 ns in the channel benches
       (``benches/parts/torcol_clocking.spice``).
   * - The refresh fault (C2 a quarter of its size) was not caught on the
       extracted core.
     - The layout script drew the CMFB capacitors at a fixed 5.1 um, so the
       patched netlist never reached the extracted core, and the startup
       row read the unchanged layout.
     - The script draws each CMFB capacitor at its netlist size, and the
       fault entry rebuilds the layout (``build = "make layout"``). The
       startup bench then reads 695 to 715 ns against 500 ns.
   * - The power bench at typical stopped with ``timestep too small`` at
       552.2 ns, in the first decision after power-up, naming VREF before
       the wells of section 25 and the bench photodiode after them. Offset
       sample 7 stopped at 511.8 ns before the wells.
     - Not shown. On a scratch copy the stop moved with small changes. The
       same deck ending at 552.3 ns finished, ``maxord=2`` stopped at the
       same time, and ``rshunt=1e12`` passed typical while the fast run then
       stopped at 1.672 us at the photodiode.
     - The power deck keeps the 0.2 ns step limit of the other decks in
       place of 0.5 ns. Scratch copies of the deck on the extracted core
       compare the two. At fast it reads 343.6 uW, 0.4889 uA and code_error
       0 against 343.1 uW, 0.4902 uA and 0 with 0.5 ns, in 884 s of CPU. At
       typical it reads 275.3 uW and code_error 1 (47.9 mV reads 24). The
       offset deck is unchanged, and all 30 samples ran on the new
       extraction.
   * - The wake bench read 900 ns at typical and fast after the wells of
       section 25.
     - The first conversion after a long power-down reads a column step
       about 0.6 mV larger than the later ones, and with the bit 0
       threshold moved down 25.7 to 26.2 mV now reads 13, while the steady
       step of 25.1 to 25.4 mV reads 12.
     - The wake hits aim at 24.6 mV, the middle of code 12 with the
       channel's offset of about -0.15 mV. ``signoff sim`` of the wake
       bench then reads 250 ns at typical, slow and fast, with the first
       conversion after 600 ns of stopped clock at 25.0 to 25.1 mV.

27. Ramp steps on the extracted core
====================================

The ramp_steps row (5%) was met on the schematic at typical and slow after
the three attempts of section 16 (3.9% and 2.1%) and missed at fast
(5.3%). On the extracted core with the HOLD wells of section 25, the
clean-clone CI run of commit a0cdd10 read 15.8% at typical, 10.2% at
slow and 4.1% at fast, with every code from 8 to 23 present and no reversal
at any corner. At typical 21 of the 31 steps lie within 7% of 1 mV. The
other ten come in pairs, a short step of 0.84 to 0.89 mV and then a long one
of 1.07 to 1.10 mV, so single conversions read 0.1 to 0.16 mV low while the
hits rise evenly. At slow three steps lie beyond 7% (0.90 to 0.92 mV) and at
fast none. Which part of the extracted core moves those conversions is not
shown, so the row stays in ``signoff/pending`` with these figures.

28. Simulation cost on the extracted core
=========================================

In the clean-clone CI run of commit a0cdd10 the convert bench took 185 s at
typical for its eight conversion periods, about 23 s a conversion against
the aim of 10 s, and the whole CI run took 1750 s. Section 15 records the
options that were changed for cost. One more comparison was made on a
scratch copy of that run's convert deck at typical. With ``set xtrtol=7``,
which lifts the truncation tolerance that the XSPICE bridges otherwise hold
at 1, the run took 97 s of CPU against 169 s, but the first column step
moved from 12.10 to 11.88 mV and its code from 6 to 5, and the fourth moved
by 0.11 mV. The ramp row judges steps to 0.05 mV, so the option was not
kept, and the aim of 10 s a conversion is not met.

The comparison was repeated on the convert deck of the clean-clone CI run of
commit 88306df at typical, four runs side by side on the cores that the end
of that CI run left free. The table below gives their CPU times and column
steps.

.. list-table::
   :header-rows: 1

   * - xtrtol
     - CPU
     - Column steps (mV)
     - code_error
   * - 1 (as built)
     - 166 s
     - 12.100, 25.045, 38.897, 52.938, 70.418
     - 0
   * - 2
     - 130 s
     - 12.160, 25.196, 38.810, 53.002, 70.613
     - 1
   * - 3
     - 121 s
     - 12.142, 24.933, 38.804, 52.744, 70.189
     - 0
   * - 5
     - 101 s
     - 11.713, 25.148, 39.074, 53.063, 70.692
     - 1

Three more options were compared on the same deck. The table below gives
them, each against the deck as built (xtrtol 1, gear, reltol 1e-3, 0.2 ns
maximum step).

.. list-table::
   :header-rows: 1

   * - Change
     - CPU
     - Column steps (mV)
     - code_error
   * - method=trap
     - 132 s
     - 12.137, 25.133, 39.027, 53.100, 70.662
     - 1
   * - 0.5 ns maximum step
     - 151 s
     - 12.042, 25.039, 38.936, 52.869, 70.477
     - 0
   * - reltol 1e-4
     - 320 s
     - 12.114, 25.025, 38.907, 52.879, 70.478
     - 0

Even at an xtrtol of 2 the steps move by up to 0.19 mV and a code moves,
and the trapezoidal method moves them by up to 0.24 mV, so neither was
kept. The 0.5 ns step saves 9% and moves the steps by as much as reltol
1e-4 does, up to 0.06 mV. That is the size of the ramp row's 5% of 1 mV,
so the steps at reltol 1e-3 carry an error of the order of the figure that
the ramp row judges.

29. Model block runs
====================

The model bench takes its parameters from one run of the extracted core
with the bias, the DAC and the comparator (``model/torcol_blocks.sp``). Three
readings failed on the first runs at typical, and a reading of the model
found a fourth fault. The table below gives them.

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - The DAC bit steps read 69.0, 35.3, 16.8, 9.3 and 3.75 mV on the
       held comparator node, so bit 0 looked 15% light and bit 1 7% heavy
     - Every CMFB phase pulse kicks the held node by about 0.6 mV, PH1 up
       and PH2 down, and each bit edge fell in the window of one pulse.
       Solving the five steps for a unit and two kicks gives 4.35 mV and
       plus and minus 0.6 mV
     - The phases stay paused from HOLD opening through the DAC steps. The
       steps then read 69.65, 34.82, 17.41, 8.705 and 4.353 mV, binary
       within 0.1%
   * - The wake reading never settled within 2 mV before the conversions
     - The CMFB switching kicks VBN by up to 13 mV for a fraction of a
       nanosecond at each phase edge, and VCMC creeps by 2 mV for 300 ns
     - The bias nodes VBN, VBNC, VBP and VBPC are read in the middle of
       each 10 ns clock slot and must stay within 1% of their final level.
       VCMC and VCM set only common-mode levels and are not read. The wake
       reads 180, 250 and 210 ns at typical, slow and fast
   * - The model gave code 1 for a 1.875 mV step, one LSB high every
       eighth step of the ramp
     - The model sampled the input and restarted the amplifier in two
       processes on the same AZ edge, and in one order the amplifier moved
       towards the previous conversion's difference for the 10 ns before
       the clamp opened
     - One process takes the sample and the amplifier's target, so the order
       cannot matter
   * - The model's TEST path gave a VSTEP step the weight of an equal
       column step, four times the channel's, and the sequencer bench's
       ideal codes in TEST followed the model
     - The front end took VSTEP in place of the column without the ratio of
       Ct to Cs
     - The front end and the bench both scale VSTEP by Ct over Cs, 0.25.
       The bench's two test steps are now 100 and 164 mV, mid-code 12 and
       20

The 0.6 mV kicks of the phase pulses also reach the held node in every
conversion, since the phases run on through the SAR cycles. They alternate
in sign, and every conversion starts on PH1, so each decision sees the same
kick in every conversion. The model leaves them out.

30. Sequencer flow constraints
==============================

The first timing of the routed sequencer met every path at the falling
edge with room to spare, since a later ``set_output_delay -min`` line
without ``-add_delay`` had replaced the falling-edge ``-max`` budget of the
same outputs. Every output budget after the first now carries
``-add_delay``, and the timing script stops when any port or endpoint is
left untimed. With the budgets in force the flow bench reads a setup slack
of 0.746 ns at slow, on the LATCH output with its 2 ns budget, and a hold
slack of 0.131 ns at fast.

31. Ramp steps and the simulator's tolerance
============================================

Section 27 left the ramp_steps row at 15.8% at typical and 10.2% at slow
with the cause not shown. Section 28 then showed that the convert deck's
column steps move by up to 0.06 mV between reltol 1e-3 and 1e-4, the size
of the 5% that the row allows on a 1 mV step. The ramp deck of the CI run of
commit 88306df was run again at reltol 1e-4 on scratch copies, one run each.
The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - reltol 1e-3 (CI)
     - reltol 1e-4
     - CPU at 1e-4
   * - typical
     - 15.8%
     - 3.23%
     - 1754 s
   * - slow
     - 10.2%
     - 4.25%
     - 1815 s

Every code stayed the same at typical. At slow four conversions read one
code lower at 1e-4, with column steps that moved by up to 0.1 mV, since
their steps lie within 0.2 mV below a transition. The short and long step
pairs of section 27 were the column node's numerical error at reltol 1e-3,
with no part of the extracted core behind them. The ramp deck now sets
reltol 1e-4 for itself. In the clean-clone CI run of commit cb2f4b8 it read
3.23%, 4.25% and 1.56% at typical, slow and fast, with no missing code and
no reversal. The ramp and the agreement bench, which runs the same deck,
each take about twice as long (1586 s and 1636 s at typical), and that CI
run took 52.5 minutes.

32. Ramp steps and the bench photodiode
=======================================

Section 31 paid for the ramp's column steps with reltol 1e-4. Runs of the
bench pixel alone showed that the tolerance was not the cause. Each run below
drives the bench pixel and the bias with a 0.3 pF load on the column, at
typical, with the ramp's 37 hits from the hit table, and reads the column at
19.5 and 89.5 ns into each conversion as the ramp deck does. The scratch deck
was generated in a scratch folder and is not part of the project. The hit
window sat at 35 ns before the conversion start, as in the channel decks, or
at 95 ns after it, just after HOLD.

.. list-table::
   :header-rows: 1

   * - Photodiode MIM
     - Hit window
     - Options
     - Column steps (mV)
     - Spread
   * - 6 fF
     - -35 ns
     - reltol 1e-3
     - 0.991 to 1.008
     - 0.86%
   * - 6 fF
     - -35 ns
     - reltol 1e-4
     - 0.689 to 1.349
     - 34.9%
   * - 6 fF
     - -35 ns
     - reltol 1e-5
     - 0.936 to 1.073
     - 7.3%
   * - 6 fF
     - +95 ns
     - reltol 1e-3
     - 1.008 to 1.020
     - 2.0%
   * - 6 fF
     - +95 ns
     - reltol 1e-5
     - 0.978 to 1.092
     - 9.2%
   * - 6 fF
     - -35 ns
     - reltol 1e-3, chgtol 1e-16
     - 0.970 to 1.045
     - 4.5%
   * - 6 fF
     - -35 ns
     - reltol 1e-4, chgtol 1e-18
     - 0.997 to 1.023
     - 2.3%
   * - 60 fF
     - -35 ns
     - reltol 1e-3, 0.2 or 0.05 ns step, reltol 1e-4
     - 0.969 to 1.025, equal within 1 uV in all three
     - 3.1%

With 6 fF the photodiode's reset level after each PIXRST pulse moved by up
to 0.9 mV from one conversion to the next at reltol 1e-4, while the hit's
own drop rose smoothly. The photodiode floats from the end of one reset to
the next. Its charge is held by 6 fF of MIM beside comparable charges of the
follower's gate, the reset device's drain and the junction, so the charge
error of every step stays on the node, and its sum depends on the step
sequence at any tolerance. Moving the hit to just after HOLD did not help,
since the node floats for the same 160 ns. A tighter charge tolerance
helped only at reltol 1e-4 and cost 2.4 to 3 times the CPU of the convert
deck (385 and 490 s against 161 s).

With 60 fF of MIM on the photodiode the steps no longer depend on the step
sequence, and their remaining tilt came from the hit table, which had been
fitted to the 6 fF pixel. ``benches/calibrate_hits.py`` now sweeps hits of
0.1 to 3.6 uA and was run again. The same pixel-alone runs at reltol 1e-3
then read spreads of 0.66%, 1.16% and 0.27% at typical, slow and fast.

The column still moves at both sample instants, by 60 to 250 uV in the
10 ns after the signal sample and 55 to 120 uV after the reset sample. That
tail is the same in every conversion for a given step and scales with it,
so it shifts all steps alike and does not spread them. The hit window
therefore stays 35 ns before the conversion start.

``signoff sim`` of the ramp deck on the channel with the extracted core at
typical and reltol 1e-3, before the option change of section 33, read a
spread of 3.26% with every code from 8 to 23 present and no reversal, in
981 s of CPU.

33. Truncation tolerance with the XSPICE elements
=================================================

ngspice holds the truncation tolerance (trtol) of the whole circuit at 1,
against the usual 7, whenever a deck holds XSPICE elements, and the channel
decks hold the co-simulated sequencer and its bridges. ``set xtrtol=7``
restores the usual value. Section 28 had compared the option on the convert
deck and rejected it, because the column steps moved by up to 0.22 mV and a
code changed. Those moves were the photodiode's step-sequence error of
section 32. The runs below are scratch copies of the convert deck of
``signoff sim signoff/torcol.toml convert --corner typical`` on the
extracted core with the 60 fF photodiode, run side by side with other
simulations, so their CPU times carry some of that load.

.. list-table::
   :header-rows: 1

   * - Options
     - CPU
     - Column steps (mV)
     - code_error
   * - trtol 1, 0.2 ns (as before)
     - 161 s
     - 12.033, 24.859, 38.721, 52.662, 69.730
     - 0
   * - xtrtol 7, 0.2 ns
     - 99 s
     - 12.029, 24.860, 38.710, 52.645, 69.742
     - 0
   * - xtrtol 7, 0.3 ns
     - 84 s
     - 12.023, 24.857, 38.713, 52.641, 69.740
     - 0
   * - xtrtol 7, 0.5 ns
     - 84 s
     - 12.018, 24.858, 38.743, 52.681, 69.783
     - 1
   * - xtrtol 7, 1 ns
     - 75 s
     - 12.011, 24.863, 38.705, 52.617, 69.714
     - 0
   * - xtrtol 7, 0.2 ns, reltol 1e-4
     - 191 s
     - 12.034, 24.862, 38.714, 52.662, 69.754
     - 0

Every setting keeps the column steps within 0.05 mV of the reltol 1e-4 run.
The code error at 0.5 ns is the fourth input, 52.68 mV, read as 27. The
channel reads about 0.66 LSB high there (section 35), so that input lies
close to the 27 transition in every run, and the small move decides it. The
channel decks with XSPICE elements (convert, injection, ramp, tester and
wake) now set ``xtrtol=7`` in their control section and take a 0.3 ns
maximum step. The d_cosim output delay rose from 0.3 to 0.4 ns to stay
above that step (section 15).

The benches compared before and after the change at typical, each with the
same stimulus, gave the figures below. CPU times are from run folder time
stamps on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (trtol 1, 0.2 ns)
     - After (xtrtol 7, 0.3 ns)
   * - convert
     - codes 6, 12, 19, 26, 31, code_error 0
     - codes 6, 12, 19, 26, 31, code_error 0, steps within 0.03 mV
   * - tester
     - codes 4, 12, 20, 28, step_error 0, 377 s
     - codes 4, 12, 20, 28, step_error 0, 229 s
   * - injection
     - residual 0.0616 LSB, node gain 2.2714 per volt, 147 s
     - residual 0.0615 LSB, node gain 2.2707 per volt, 84 s
   * - ramp
     - spread 3.26%, no missing code, no reversal, 981 s
     - spread 4.60%, no missing code, no reversal, code_diff 0, 646 s
   * - wake
     - inputs 3.37 to 3.71 mV, wake_ns 250, 860 s
     - inputs within 0.015 mV of the run before, wake_ns 900, 544 s

The ramp's inputs moved by at most 0.037 mV and typically by 0.01 mV, and
its spread rose because single steps scatter by about that much. The wake
deck still used the hit charge factor of the 6 fF photodiode, so its inputs
of 3.4 to 3.7 mV lay near the channel's code 2 transition, and the first
conversion of three wakes read 2 instead of 1 with inputs of 3.66 mV. Its
figure is compared again with mid-code inputs in section 36.

34. Model against the transistors at slow
=========================================

On the ramp with the 6 fF bench photodiode, 15 of the 32 codes at slow read
one lower on the transistors than on the model, while typical and fast
agreed. With the 60 fF photodiode and xtrtol 7, ``signoff sim
signoff/torcol.toml ramp`` read code_diff 0 at slow (574 s of CPU) and at
typical (631 s). The ramp's column steps now lie 0.04 to 0.1 mV above even
values or 1 mV from a transition, so its codes no longer show the term.

The term was sought on scratch copies of the slow ramp deck with 7 to 12
conversions, 150 to 200 s of CPU each, that save the column, the OTA
outputs, the comparator nodes, the phases and the comparator's inner nodes.
Each compares the comparator node 9.5 ns after HOLD opens with the model's
held node from the measured column step, and each decision with the node
just before its LATCH edge. Some copies replace the bench pixel by a 50 Ohm
column source with the same steps, and one runs a copy of the sequencer
without CMFB phase pulses in the SAR cycles. The table below gives the
largest difference of the model's held node from the transistors' in these
runs, before and after the fixes below.

.. list-table::
   :header-rows: 1

   * - Runs
     - Model as built
     - Phases as the sequencer
     - Phases and memory
   * - Slow, bench pixel, steps of 8 to 56 mV
     - +0.75 to +1.44 mV
     - 0.00 to +0.38 mV
     - within 0.06 mV
   * - Slow, stiff column, 8.5 to 56.5 mV in mixed order
     - up to 1.64 mV
     - up to 0.70 mV
     - within 0.25 mV
   * - Typical, bench pixel and stiff column, 16 to 56.5 mV
     - -0.03 to -0.88 mV
     - within 0.13 mV
     - within 0.12 mV
   * - Fast, stiff column, 8.5 to 56.5 mV in mixed order
     - -0.42 to -1.44 mV
     - not run
     - within 0.14 mV

The held node falls by about 2.26 mV per mV of column step, so 1.44 mV is
0.64 mV at the input, 0.32 LSB. The failures and fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model's held node read 0.75 to 1.44 mV above the transistors'
       at slow and up to 0.88 mV below at typical.
     - The block run's CMFB phases ran 10 ns later than the sequencer's,
       with a 2 ns PH2 pulse at 70 ns, so the OTA output at HOLD stood at
       another point of its recovery from a phase kick than in the
       channel. Its first conversion's column also fell back 5 ns after
       HOLD and 4.5 ns before the node was read, and a channel run with
       such a column moved a 56 mV held node by 0.45 mV in that time.
       The gain read 3.878 at slow and 3.838 at typical, against 3.864 and
       3.865 with the sequencer's phases.
     - ``model/torcol_blocks.sp`` drives the phases as the sequencer does,
       PH1 from the start of each conversion and no pulse in the cycle
       before HOLD, and holds each column step until the next hit window.
   * - At slow the held node after a 56.5 mV conversion read 0.53 mV lower
       than after an 8.5 mV conversion, at 8.5 and at 56.5 mV alike. At
       typical the difference was 0.014 mV.
     - The OTA output at HOLD falls short by 0.35% of the previous
       conversion's output at slow. The output had returned to its rest
       level before the next AZ in these runs, so the memory lies in the
       amplifier and not in its sampled state. Its mechanism is not shown.
     - The model takes MEMORY from a third block-run conversion that
       repeats the second's 56 mV step (0.0035 at slow, 0.0001 at typical
       and below 0.00001 at fast), and each held swing loses MEMORY times
       the one before it.
   * - The block run's bias wake read 180, 250 and 210 ns at typical, slow
       and fast.
     - Its CMFB phases toggled from power-on, while the sequencer holds
       both closed in power-down and through the first wake cycles, and
       every phase edge kicks VBN.
     - Both phases stay closed until 110 ns. The wake then reads 160, 160
       and 100 ns.

The model with the fixes follows the bench pixel runs within 0.06 mV and
the stiff column runs within 0.25 mV, so the column at its sample is not a
term of this size.

The decisions show a second term that the model lacks at every corner. The
table below gives the decisions that went against the sign of the node
before the LATCH edge, all on a stiff column held until 155 ns, so that the
OTA output stood at about four times the step during bits 4 to 2.

.. list-table::
   :header-rows: 1

   * - Run
     - Bit, phase edge at LATCH
     - OTA output
     - Node before LATCH, decision 0
     - Lowest node with decision 1
   * - Slow, sequencer as built
     - 2, PH1 falling
     - 211 mV
     - +0.137 mV
     - none near
   * - Slow, no phase pulses in the SAR cycles
     - 2, none
     - 212 mV
     - +0.014, +0.168, +0.316 mV
     - +0.620 mV
   * - Typical, sequencer as built
     - 2, PH1 falling
     - 210 mV
     - +0.328 mV
     - none near
   * - Typical, sequencer as built
     - 3, PH2 falling
     - 173 mV
     - +0.084, +0.471 mV
     - none near

A bench pixel run at slow gave one more, +0.76 mV against a 0 at bit 2
with 214 mV at the OTA output. Two effects add. When LATCH rises, the tail
lifts both comparator nodes by about 11 mV, and their difference falls by
up to 0.85 mV within 0.4 ns, before the pair has decided. At slow the mean
shift over the first 1.5 ns, less 0.09 of the node before the edge, went
from +0.36 mV with 18.7 mV held to -0.35 mV with 127 mV held, and the runs
do not separate the held level from the DAC code that balances it. The CMFB
phase pulses of the SAR cycles also left the node 0.47 mV lower before the
bit 2 edge at slow with 211 mV at the OTA output, and the PH1 pulse ends at
that edge. The comparator's threshold thus lies about 0.3 to 0.8 mV above
zero near full scale, 0.1 to 0.2 LSB, at slow and at typical, and the
channel reads low there. The comparator, the DAC and Cc are being resized
for the gain error of review finding R24, so the model does not take this
term yet. A sequencer with no phase edge at a LATCH edge would remove the
second effect, and it changes the CMFB refresh of every conversion.

The table below gives the ramp bench before and after the fixes, one
``signoff sim`` run each. The codes at slow and typical did not change.

.. list-table::
   :header-rows: 1

   * - Corner
     - code_diff before, after
     - Codes that differ before, after
     - missing_codes, reversals
     - step_spread_pct
     - CPU before, after
   * - Typical
     - 0, 0
     - none, none
     - 0, 0
     - 4.60%
     - 631 s, 585 s
   * - Slow
     - 0, 0
     - none, none
     - 0, 0
     - 3.79%
     - 574 s, 584 s
   * - Fast
     - 1, 1
     - 2, 4
     - 0, 0
     - 2.65%
     - 510 s, 530 s

At fast the transistors read 18 at 34.95 mV where the model reads 17, in
both runs. The model as built also read 20 at 40.89 mV against 21, and
after the fixes it reads one high at 42.85, 44.85 and 46.82 mV. There the
model's residue at the deciding bit is +0.35 to +0.59 mV, and the
transistors' held node lies within 0.14 mV of the model's, so these are the
comparator's threshold near full scale above. The model as built held
its node 0.4 to 1.4 mV low at fast, which hid that threshold at the top of
the ramp, so model_agreement still holds at its limit of 1 at fast, until
the model takes the threshold.

The model bench read dnl_lsb 0.125 at typical, slow and fast, and
gain_error_lsb 0.906, 0.423 and 1.086 against 0.707, 0.642 and 0.787 as
built, since the gain it takes moved by +0.7%, -0.3% and +0.9%. With the
DAC fault of ``tests/faults`` applied to a copy, dnl_lsb read 1 at typical.
The block run simulates 1.22 us against 1.02 us, and the model bench takes
33 to 41 s of CPU against 27 to 28 s.

35. Channel gain over the corners
=================================

The comparator node's step for one input LSB read 2.4% above the DAC unit at
typical, and the gain error moved with the passive corner. The model bench
was added to ``crossings/torcol_crossings.toml`` and run with ``signoff sim``
at the three sign-off corners and the three crossings, with VREF at 90 mV
(model parameters from the extracted core with the schematic bias, DAC and
comparator). The table below gives its figures. The last line is the gain
error that the parameters give directly, (GAIN x DIVISION x 2 mV / STEP0 - 1)
x 32. The ramp's figures carry its 0.25 mV input step, 1/8 LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - ff, 1.08 V, 85 C, bcs
     - ss, 1.08 V, -20 C, bcs
     - ff, 1.32 V, 85 C, wcs
   * - GAIN
     - 3.838
     - 3.878
     - 3.814
     - 3.661
     - 3.876
     - 3.809
   * - DIVISION
     - 0.5805
     - 0.5841
     - 0.5745
     - 0.5779
     - 0.5784
     - 0.5819
   * - STEP0 (mV)
     - 4.353
     - 4.433
     - 4.264
     - 4.259
     - 4.265
     - 4.432
   * - STEP4 (mV)
     - 69.65
     - 70.92
     - 68.18
     - 68.12
     - 68.24
     - 70.88
   * - offset_error_lsb
     - -0.092
     - 0.052
     - -0.166
     - -0.009
     - -0.014
     - -0.165
   * - gain_error_lsb
     - 0.707
     - 0.642
     - 0.787
     - -0.286
     - 1.622
     - -0.121
   * - inl_lsb
     - 0.061
     - 0.065
     - 0.061
     - 0.062
     - 0.060
     - 0.063
   * - Gain error from the parameters (LSB)
     - 0.758
     - 0.700
     - 0.886
     - -0.207
     - 1.642
     - 0.002
   * - CPU (s)
     - 39
     - 36
     - 33
     - 34
     - 34
     - 36

The gain error is the product of two parts. DIVISION over STEP0 depends on
the capacitors alone. It reads 1.2 to 1.6% below typical with wcs passives
and 1.0 to 1.7% above with bcs passives. GAIN, the CDS
stage's own gain, depends on the devices, supply and temperature and hardly
on the passives (3.878 and 3.876 at ss with wcs and bcs). At the three
sign-off corners the two parts lean against each other, since the slow
corner pairs ss with wcs and the fast corner ff with bcs. At the crossings
they add up. The ff and 1.08 V crossing sits 4% below the fast corner in
GAIN on supply alone, and the ss crossing with bcs passives combines the
high GAIN of ss with the high capacitor ratio of bcs. The 5% low reading of
section 20 at ff with wcs passives came from convert runs on the schematic
before the core was drawn. The model bench on the extracted core reads no
gain error there.

35.1 Non-MIM capacitance on the comparator and held nodes
---------------------------------------------------------

After HOLD opens, Cc's lower node (held_p, held_n) floats with its own
parasitic Ch, so a DAC step sees the DAC, the comparator node's other
capacitance and Cc in series with Ch, while the signal reached the node
through Cc against the DAC and the same capacitance with Ch driven. With S
the capacitance of the comparator node without Cc and D = S + Cc Ch /
(Cc + Ch) the total that a DAC step sees, the node's step for one LSB over
the DAC unit is proportional to Cc D / ((Cc + S) Cu). Only with Ch much
larger than Cc would it become the MIM ratio Cc / Cu.

Scratch ngspice runs of the model bench's netlist at typical, with the core
held in its state after HOLD and a small-signal current driven into each
node pair, gave D = 261.0 fF (against 261 fF from STEP0), Cc + Ch = 350.0 fF
(Cc 319.9 fF, so Ch = 30.1 fF) and a division of 0.578 with held driven.
Removing each group of elements from the netlist gave its capacitance. The
MIM capacitors alone give D = 202.2 fF and Cc + Ch = 319.9 fF. A run with
the MOS models at typical and the capacitors at bcs and then wcs gives the
sensitivity of the ratio to the MIM corner, -0.127 (ln of the ratio over ln
of the MIM scale), so -1.27% of gain, or -0.41 LSB at full scale, for 10%
more MIM. The table below splits it by the linearised share of each group,
whose sum is -0.1265.

.. list-table::
   :header-rows: 1

   * - Group
     - Node
     - Capacitance (fF)
     - Share of the sensitivity
     - LSB at full scale for 10% more MIM
   * - HOLD switches, main and dummy junctions and overlaps
     - held
     - 10.3
     - -0.034
     - -0.11
   * - Wire to VSS (drops and Cc's lower plate)
     - held
     - 8.2
     - -0.027
     - -0.09
   * - Coupling to the OTA outputs
     - held
     - 5.5
     - -0.018
     - -0.06
   * - Other wire couplings
     - held
     - 3.5
     - -0.011
     - -0.04
   * - Comparator input pair
     - CMPP, CMPN
     - 13.0
     - -0.027
     - -0.09
   * - Wire to VSS
     - CMPP, CMPN
     - 9.1
     - -0.019
     - -0.06
   * - Wire couplings to other nets
     - CMPP, CMPN
     - 5.8
     - -0.012
     - -0.04
   * - Clamp switches
     - CMPP, CMPN
     - 1.5
     - -0.003
     - -0.01
   * - Wire from the comparator node to held, beside Cc
     - both
     - 2.6
     - -0.004
     - -0.01
   * - Edge capacitance of the MIM (DAC array, unit and Cc)
     - both
     - 10.2, 0.32, 2.3
     - +0.027
     - +0.09

A fF on the held node costs 0.0033 of sensitivity and a fF on the comparator
node 0.0020, so the held node's 27.6 fF carry 60% of it. The DAC's 4 fF
wire load is a cparasitic and follows the capacitor corner as the MIM does.
The edge term of the unit is the only one of positive sign.

35.2 Attempts
-------------

The table below gives the gain error from the model bench at the six
corners for each attempt, after choosing VREF for the centre of the sign-off
corners. The first attempt ran under ``signoff sim``. The second and third
edited the OTA's cascodes into the extracted netlists of the first, in
scratch runs of the same bench. None stays within 0.5 LSB everywhere.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Typical
     - Slow
     - Fast
     - ff, 1.08 V, bcs
     - ss, bcs
     - ff, wcs
   * - 1. DAC unit of 2 by 4 um (twice the area), switches twice as wide,
       wire loads doubled, VREF 59.3 mV
     - 0.29
     - 0.44
     - 0.19
     - -0.95
     - 0.94
     - -0.40
   * - 2. As 1, with the OTA cascodes at the bias replicas' current density
       (NMOS W/L 2, PMOS W/L 6)
     - -0.28
     - -0.16
     - -0.30
     - -0.97
     - 0.34
     - -1.08
   * - 3. As 2, with both cascode lengths doubled
     - 0.00
     - 0.12
     - -0.13
     - -0.83
     - 0.57
     - -0.93

The first attempt halves the passive share (small-signal runs give -0.061
for a square unit of the same area), and the difference between the ss
corners with wcs and bcs passives falls from 0.98 to 0.50 LSB. It does not
narrow the spread over the six corners (1.89 against 1.91 LSB), because the
larger DAC lowers DIVISION from 0.58 to 0.42 and loads the OTA through Cc.
The amplify time constant rises from 7.90 to 8.79 ns at typical and GAIN
falls from 3.838 to 3.818. The comparator's noise referred to the input
grows by the same 1.36, and the noise bench at slow reads 431.2 uV against
377.8 uV, above the 400 uV stretch row. The convert bench at typical still
read code_error 0, the stability bench 72.1 deg and the injection bench
0.047 LSB. The DAC was therefore left at its 2 um unit.

The spread that remains is the CDS gain's. In the block run at ff, 1.08 V
and 85 C the full-scale output leaves the PMOS cascodes' sources at 0.727 V
against 0.659 V at their drains, and the NMOS cascodes' sources at 0.406 V
against 0.455 V, since the OTA's cascodes run at a fifth and an eighth of
the current density of the bias replicas. At the replicas' density both
keep 0.14 to 0.16 V, and in scratch block runs with the 2 um DAC the
settled GAIN at ff and 1.08 V rises from 3.69 to 3.79, still 1.8% below
typical with the same cascodes. The summing nodes there still differ by
1.3 mV for 206 mV at the output when HOLD opens, an OTA gain of about 44 dB
in operation.
At every corner the output also moves on by 1 to 1.5% between 89.5 ns,
when HOLD opens, and 100 ns, as it recovers from the CMFB phase edge before
the pause. Both call for a change of the OTA, which none of the attempts
made, so the gain error row is not added.

35.3 Reference
--------------

VREF is now 92 mV, which takes the gain error at the sign-off corners to
within 0.2 LSB. The table below gives the model bench's figures under
``signoff sim``, with the last line from the parameters as above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - ff, 1.08 V, bcs
     - ss, bcs
     - ff, wcs
   * - offset_error_lsb
     - -0.125
     - 0.000
     - -0.125
     - -0.014
     - -0.011
     - -0.154
   * - gain_error_lsb
     - 0.000
     - 0.000
     - 0.000
     - -0.973
     - 0.892
     - -0.855
   * - inl_lsb
     - 0.000
     - 0.000
     - 0.000
     - 0.049
     - 0.060
     - 0.063
   * - dnl_lsb
     - 0.000
     - 0.000
     - 0.000
     - 0.125
     - 0.125
     - 0.125
   * - Gain error from the parameters (LSB)
     - 0.046
     - -0.011
     - 0.173
     - -0.897
     - 0.911
     - -0.692
   * - CPU (s)
     - 32
     - 34
     - 36
     - 31
     - 41
     - 38

At the sign-off corners every transition of the 256-step ramp now falls in
the same place within its 1/8 LSB step, so the ramp reads zero gain error,
INL and DNL there. At 92 mV the convert bench at typical read code_error 0
(105 s of CPU), the injection bench 0.062 LSB (80 s), the stability bench
73.1, 91.6, 74.7 and 81.7 deg (22 s) and the noise bench at slow 377.8 uV
(25 s). The offset bench's figure is given in section 35.4.

35.4 Offset at the new reference
--------------------------------

The offset bench's 30 samples at typical with VREF at 92 mV read a sigma of
1.084 mV, a mean of 0.11 mV and offsets from -2.04 to 2.00 mV, on a grid of
at most 0.164 mV at the input (1900 s of CPU). Its searches' span and
centre shift are unchanged, since the trip shift per millivolt of input
does not depend on VREF.

36. Bench inputs at every corner
================================

The convert deck's intended steps were set by hand for each supply, and on
the channel's column they landed 0.4 to 1.7 mV from the targets. The first
input measured 12.10, 11.79 and 12.06 mV at typical, slow and fast, within
0.05 LSB of the transition between codes 5 and 6 at typical and fast, and at
ff with 1.08 V the supply alone chose the table, so two inputs landed on
transitions (12.02 and 38.02 mV). The wake, power and injection decks scaled
one charge per volt for each supply, which was about five times too small
once the bench photodiode grew to 60 fF. The table below gives their inputs
at typical from ``signoff sim`` runs of commit 10cafe0 on the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Intended inputs (mV)
     - Measured inputs (mV)
     - Figures
   * - wake
     - 20.9
     - 3.35 to 3.69
     - wake_ns 900, steady code 1, 432 s
   * - power
     - 33
     - 6.04, 6.04
     - 274.5 uW, code_error 0, 765 s
   * - injection
     - 0, 0, 25, 39.5
     - -0.28, 4.16, 7.02
     - residual_lsb 0.061

The wake read 900 ns because its first conversions read code 2 for 3.66 mV
where the steady conversions read 1 for 3.38 mV. The power inputs lay 0.02 LSB
from the 6 mV transition.

``benches/calibrate_hits.py`` now calibrates the six corners of the sign-off
and of ``crossings/torcol_crossings.toml``. A deck recognises its corner from
the model libraries' own parameters (``sg13g2_lv_nmos_ctl``, ``vdd`` and
``cap_cpara``). The bench pixel alone, loaded by 0.3 pF, gives the hit
current as a cubic of its column step, as before, and the three sign-off
corners reproduce the earlier table exactly, so the ramp's hits are
unchanged. The channel's own column steps differ from the pixel's because
the channel loads the column with its switch and Cs. The table below gives
the difference at typical from a scratch copy of the convert deck with
twelve conversions at the pixel's own steps.

.. list-table::
   :header-rows: 1

   * - Pixel step (mV)
     - 11
     - 18
     - 25
     - 32
     - 39
     - 46
     - 53
     - 60
   * - Channel column step (mV)
     - 10.96, 11.03
     - 17.73
     - 24.40, 24.50
     - 31.45
     - 38.28, 38.27
     - 45.19
     - 52.08, 52.13
     - 59.18

The generator therefore also reads the convert bench's run logs, one or
more a corner, in which the deck prints its kit parameters and the pixel step
of each conversion beside the measured input, and fits the pixel step as a
quadratic of the channel's column step. The decks ask for a column step
through ``pixel_step`` and ``hit_current``. The committed table comes from one
convert run at each corner with the pixel's own steps (worst fit error 0.08
mV), and one more run at each corner checks it. The convert bench now prints
each input's distance from the nearest transition and their smallest as
``input_margin_lsb``, held to 0.4 LSB by the project row convert_inputs. The
table below gives the checking runs, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Inputs (mV)
     - Codes
     - input_margin_lsb
     - code_error
     - CPU
   * - typical
     - 11.03, 24.93, 39.07, 52.98, 70.58
     - 5, 12, 19, 27, 31
     - 0.464
     - 1
     - 84 s
   * - slow
     - 11.01, 24.98, 39.03, 53.00, 71.67
     - 5, 12, 19, 26, 31
     - 0.487
     - 0
     - 80 s
   * - fast
     - 11.02, 24.95, 39.06, 52.97, 69.98
     - 5, 12, 19, 27, 31
     - 0.472
     - 1
     - 89 s
   * - ff, 1.08 V, 85 C, bcs
     - 11.02, 24.96, 39.05, 52.97, 69.93
     - 5, 12, 19, 26, 31
     - 0.474
     - 0
     - 78 s
   * - ss, 1.08 V, -20 C, bcs
     - 11.00, 25.02, 39.00, 53.01, 72.14
     - 5, 13, 20, 27, 31
     - 0.492
     - 1
     - 93 s
   * - ff, 1.32 V, 85 C, wcs
     - 11.02, 24.94, 39.08, 52.95, 69.93
     - 5, 12, 19, 26, 31
     - 0.458
     - 0
     - 95 s

At typical the same deck read 12.02, 24.86, 38.72, 52.64 and 69.75 mV before
the change, with codes 6, 12, 19, 26 and 31 and code_error 0.

The wake, power and injection decks now take their hits from the same table,
aimed at 25 mV (code 12), 33 mV (code 16) and 25 and 39.5 mV, and the wake
and power benches print each conversion's distance from the nearest
transition. The table below gives the runs after the change.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - First conversions after PWR_ON (mV)
     - Later conversions (mV)
     - Figures
     - CPU
   * - wake, typical
     - 25.14 to 25.39
     - 24.95 to 25.14
     - wake_ns 900, input_margin_lsb 0.307
     - 399 s
   * - wake, slow
     - 25.08 to 25.27
     - 24.98 to 25.26
     - wake_ns 250, input_margin_lsb 0.364
     - 396 s
   * - wake, fast
     - 25.12 to 25.38
     - 24.95 to 25.05
     - wake_ns 900, input_margin_lsb 0.310
     - 387 s
   * - wake, ff, 1.08 V, 85 C, bcs
     - 25.08 to 25.41
     - 24.95 to 25.14
     - wake_ns 250, input_margin_lsb 0.294
     - 360 s
   * - wake, ss, 1.08 V, -20 C, bcs
     - 25.02 to 25.21
     - 24.94 to 25.20
     - wake_ns 800, input_margin_lsb 0.393
     - 434 s
   * - wake, ff, 1.32 V, 85 C, wcs
     - 25.09 to 25.35
     - 24.95 to 25.13
     - wake_ns 250, input_margin_lsb 0.325
     - 423 s
   * - power, typical
     - 33.58, 33.58
     -
     - 275.5 uW, code_error 1, input_margin_lsb 0.209
     - 739 s
   * - power, fast
     -
     -
     - stopped at 571.7 ns, no figures
     - 272 s
   * - power, ff, 1.08 V, 85 C, bcs
     - 33.56, 33.57
     -
     - 244.9 uW, 0.423 uA, code_error 0, input_margin_lsb 0.217
     - 680 s
   * - power, ff, 1.32 V, 85 C, wcs
     - 33.51, 33.30
     -
     - 346.0 uW, 0.507 uA, code_error 0, input_margin_lsb 0.247
     - 721 s
   * - injection, typical
     -
     - -0.28, 25.13, 39.90
     - residual_lsb 0.100, node gain 2.233 per volt
     - 74 s

The injection residual rose from 0.061 to 0.100 LSB because its upper
conversions now sit where the HOLD switches are far apart (hold steps of
0.13 and 0.35 mV against 0.18 and 0.14 mV before). The power-down figures at
typical moved by less than 0.3%. The first conversion after PWR_ON rises
reads a column step 0.15 to 0.4 mV larger than the later ones in the wake
bench, and both conversions of the power bench, each the first after PWR_ON,
read 0.3 to 0.6 mV above their aim. The convert bench's first conversion,
250 ns after PWR_ON with a 1 ns edge, shows no such excess. The cause is not
shown, and the hits keep one aim for every conversion.

The table below lists the failures that the centred inputs show.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - conversion_typical reads code_error 1 at typical (52.98 mV reads
       27), and the conversion row reads 1 at fast and at ss with bcs
       passives (25.02, 39.00 and 53.01 mV read 13, 20 and 27).
     - The channel reads high, by 2.5% at typical, since the comparator
       nodes' gain exceeds the DAC unit. The old inputs landed 0.4 to 0.9 mV
       low and hid it.
     - Not fixed in the benches. The inputs stay at the code centres.
   * - wake_ns of 900 ns at typical and fast.
     - The first conversions after a late clock, at 25.34 to 25.39 mV, read
       13, and the steady ones at 24.95 to 25.05 mV read 12, so the
       channel's transition from 12 to 13 lies near 25.2 mV on the column.
     - Not fixed in the benches. With the transition at 26 mV these inputs
       keep 0.3 LSB.
   * - wake_ns of 800 ns at ss with bcs passives.
     - The channel's transition from 12 to 13 lies at about 24.95 mV there,
       so inputs of 24.94 to 25.21 mV read 12 or 13.
     - Not fixed in the benches, as above.
   * - The power bench stops at fast with ``timestep too small`` at
       571.7 ns, in the second decision of the first conversion, naming the
       bench photodiode's junction diode. It ran to its end at fast before
       the change, with about a fifth of the hit charge.
     - Not shown. The photodiode sits 4.3 mV above VDD after the reset
       feedthrough and the column moves by 2 mV at the decision. Scratch
       copies of the deck at fast stopped at the same instant with
       ``itl4=50``, at 1.652 us with ``rshunt=1e12`` and at 551.8 ns with
       ``gmin=1e-11``. A 0.15 ns step limit ran to the end at fast (343.7 uW,
       0.490 uA, code_error 1, inputs 33.53 mV, 915 s) and at typical
       (276.5 uW against 275.5 uW at 0.2 ns, the same codes, inputs 33.50
       against 33.58 mV, 992 s), but then stopped at ff with wcs passives at
       571.8 ns, which had run to its end at 0.2 ns.
     - None yet. The deck keeps its 0.2 ns limit, and the power bench at
       fast, with the powerdown_current row, stays open.


37. CDS gain at slow transistors and 85 C
=========================================

At ss, 1.08 V and 85 C with wcs passives, inside the supply and
temperature ranges but at none of the sign-off corners, the channel read
upper-scale inputs two to three codes low and the tester's 228 mV step
two codes low. The project rows tester_steps_hot and conversion_hot now run
the tester and convert benches at the slow corner with the temperature
raised to 85 C. The convert deck's inputs there come from the slow corner's
hit table, which is calibrated at -20 C, so they do not sit on code
centres. The table below gives the first runs, ``signoff sim`` at commit
f7b4037 on the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Inputs
     - Codes
     - Ideal codes
     - Figure
   * - tester
     - 0, 36, 132 and 228 mV on VSTEP
     - 4, 11, 19, 26
     - 4, 12, 20, 28
     - step_error 2
   * - convert
     - 15.37, 32.02, 47.36, 61.89, 80.64 mV
     - 7, 15, 21, 27, 31
     - 7, 16, 23, 30, 31
     - code_error 3

The model bench at the same condition fitted GAIN 3.589 against 3.865 at
typical, a gain error of -2.53 LSB at full scale, and scratch copies of the
convert deck that read the OTA's differential output at HOLD opening gave
0.905 of four times the column step for 15.4 mV and 0.849 for 82.4 mV. The
loss grows with the signal, so the amplifier ran out of output range.

37.1 Cause
----------

Operating points of the core with the schematic bias (a copy of the
stability bench's deck with the loops closed at DC and a differential
offset set on the outputs) placed the OTA's current sources far from the
rails. The triode devices that set the cascode gates, XMPCT of 4 um and
XMNCT of 5 um, dropped 0.26 to 0.27 V at 85 C. The PMOS sources therefore
sat at 0.35 V Vsd and the NMOS sinks at 0.43 V Vds, against saturation
voltages of 0.23 and 0.22 V. VCM, a quarter of VDD plus 0.3 V from an
injected current, held the output common mode at 0.605 V at 1.08 V. The
PMOS cascode had 0.13 V Vsd at rest, below its 0.145 V saturation voltage,
and a full-scale output of 128 mV on each side pushed the upper output
into the PMOS cascode and the lower output into the NMOS cascode. The table
below gives the loop gain Tv of the amplify phase at DC, at rest and with
256 mV across the outputs, before and after the fix. These are scratch
ngspice runs on the schematic core with the estimated wire loads of the
stability bench.

.. list-table::
   :header-rows: 1

   * - Condition
     - Before, rest (dB)
     - Before, 256 mV (dB)
     - After, rest (dB)
     - After, 256 mV (dB)
   * - Typical
     - 45.9
     - 44.1
     - 47.3
     - 47.3
   * - Slow
     - 43.9
     - 37.7
     - 45.9
     - 45.7
   * - Fast
     - 47.4
     - 40.1
     - 48.5
     - 43.0
   * - ss, 1.08 V, 85 C, wcs
     - 33.6
     - 24.6
     - 43.3
     - 46.3
   * - tt, 1.08 V, 85 C
     - 36.9
     - 25.2
     - 44.5
     - 46.7
   * - ss, 1.32 V, 85 C, wcs
     - 46.4
     - 47.3
     - 47.4
     - 51.9
   * - ff, 1.08 V, 85 C, bcs
     - 39.4
     - 23.6
     - 45.4
     - 44.4
   * - ss, 1.08 V, -20 C, bcs
     - 45.2
     - 43.9
     - 45.9
     - 45.7
   * - ff, 1.32 V, 85 C, wcs
     - 46.1
     - 34.5
     - 48.3
     - 44.1

Every condition at 1.08 V and 85 C lost about 20 dB at full scale, and the
ff crossing at 1.08 V was the worst. The sign-off corners, at -20 C or at
1.32 V, kept 37 dB or more.

37.2 Fix
--------

The triode devices are shorter, XMPCT 1.5 um and XMNCT 2 um, so the PMOS
sources now sit at 0.20 to 0.27 V and the NMOS sinks at 0.24 to 0.32 V over
the ten conditions, 10 to 90 mV above their saturation voltages. VCM is
half of VDD from the divider alone, and the injection source and its
cascode are gone. VCM reads 0.536 to 0.544 V at 1.08 V, 0.602 V at 1.2 V
and 0.664 to 0.671 V at 1.32 V, and VCMC, a quarter of VDD, 0.27, 0.30 and
0.33 V. At typical both are where they were. At ss, 1.08 V and 85 C the
output common mode is 0.543 V, the PMOS sources have 0.244 V against a
saturation voltage of 0.238 V and the sinks 0.308 V against 0.231 V.

Three other fixes were run and not kept. Replicas at the OTA cascodes'
current density (XMNCD and XMPCD as wide as the OTA cascodes) with the same
triode devices raised the loop gain to 48 dB, but the bias block's own
reference cascodes, at the unit density, then lost their headroom. VBN
rose by 50 mV at slow and the output common mode fell 125 mV below VCM.
Shorter triode devices with the old VCM reached 40.6 dB at full scale at
ss, 1.08 V and 85 C, since the output range at 0.605 V common mode does
not fit the two PMOS saturation voltages above 0.733 V. A smaller injected
current (XMREFS 1.2 um) gave the same loop gain as the half-VDD divider,
with VCM still following the resistor corner, 0.50 to 0.62 V at 1.08 V.

37.3 Results
------------

The table below gives the model bench's figures before (commit f7b4037)
and after the fix (commit 2c5f540), from ``signoff sim`` runs on the
extracted core with the schematic bias, DAC and comparator.

.. list-table::
   :header-rows: 1

   * - Condition
     - GAIN before
     - GAIN after
     - TAU after (ns)
     - Gain error before (LSB)
     - Gain error after (LSB)
   * - Typical
     - 3.865
     - 3.876
     - 7.98
     - 0.20
     - 0.27
   * - Slow
     - 3.866
     - 3.885
     - 7.86
     - -0.29
     - -0.23
   * - Fast
     - 3.850
     - 3.861
     - 8.61
     - 0.39
     - 0.44
   * - ss, 1.08 V, 85 C, wcs
     - 3.589
     - 3.827
     - 9.66
     - -2.53
     - -0.63
   * - tt, 1.08 V, 85 C
     - 3.642
     - 3.835
     - 9.16
     - -1.67
     - -0.07
   * - ss, 1.32 V, 85 C, wcs
     - 3.837
     - 3.851
     - 9.27
     - -0.56
     - -0.44
   * - ff, 1.08 V, 85 C, bcs
     - 3.684
     - 3.841
     - 8.73
     - -0.81
     - 0.39
   * - ss, 1.08 V, -20 C, bcs
     - 3.865
     - 3.872
     - 7.29
     - 0.69
     - 0.73
   * - ff, 1.32 V, 85 C, wcs
     - 3.850
     - 3.870
     - 9.24
     - -0.54
     - -0.40

Before the fix the model at tt, 1.08 V and 85 C also read dnl_lsb 0.625.
After it every condition reads 0.125. At ss, 1.08 V and 85 C the tester
reads 4, 12, 19 and 27 (step_error 1), and the scratch copy of the convert
deck on the extracted core reads 0.932 of four times the column step for 15.4 mV and 0.918 for
82.1 mV, against 0.959 and 0.954 at typical. The loss no longer grows with
the signal. What remains is settling. The input pair runs in weak
inversion at a fixed current, so its gm and the amplify phase's bandwidth
fall with temperature, and TAU is 9.7 ns against 8.0 ns at typical.

The column sink's cascode shares VBPC, so the channel's column steps
moved against the bench pixel's, and the hit table was calibrated again
(section 36), first without channel logs and then from one convert run at
each of the six corners. The checking runs read every input within 0.05
LSB of its code centre (input_margin_lsb 0.450 to 0.492). The convert
bench reads code_error 0 at the three sign-off corners and at ff with
1.08 V, and 1 at ss with bcs passives (53.01 mV reads 27) and at ff with
wcs passives (52.95 mV reads 25). At ss, 1.08 V and 85 C it reads 15.44,
32.14, 47.46, 61.88 and 80.40 mV as 7, 15, 23, 29 and 31, code_error 1, the
two misses lying 0.07 and 0.06 LSB from their transitions.

37.4 Other rows after the fix
-----------------------------

The table below gives the other benches that the bias reaches, from
``signoff sim`` runs at commit 2c5f540 on the extracted core, with the
switches and stability benches on their schematics.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Typical
     - Slow
     - Fast
   * - startup
     - settle_ns
     - 465
     - 425
     - 475
   * - stability
     - pm_deg
     - 72.5
     - 67.4
     - 74.7
   * - switches
     - ron_kohm, stress_v
     - 1.368, 1.426
     - 7.396, 1.369
     - 0.657, 1.469
   * - injection
     - residual_lsb
     - 0.093
     - 0.158
     - 0.053
   * - tester
     - step_error
     -
     -
     - 0
   * - wake
     - wake_ns
     - 250
     -
     - 250
   * - ramp
     - step_spread_pct, code_diff
     - 2.95, 1
     -
     -

The noise bench at slow and 85 C reads 362.0 uV against 377.8 uV before.
The startup bench at fast settles the core preset low 40 ns later than
before (475 against 435 ns), since the output common mode it settles to
is 16 mV higher with VCM at half of 1.32 V. The startup bench at slow and
85 C reads 465 ns, so the core starts there as well.

The power bench at fast then stopped with ``timestep too small`` at
551.9 ns, while the comparator's output latch flipped in the first
conversion. Scratch copies of the deck stopped at the same instant with
0.15 and 0.25 ns step limits, with maxord=2, with abstol=1e-11, with
vntol=1e-5, and with a 1 TOhm leak on the photodiode (then naming node
vref), and at 300 ns with chgtol=1e-13. They ran past it with reltol=1e-4
(19.9 minutes to 700 ns), chgtol=1e-16 (19.7 minutes to 600 ns) and
reltol=3e-4 (14.4 minutes to 700 ns, against 8.8 minutes to the stop at
1e-3). The power deck now sets reltol=3e-4. With it the power bench reads at typical
283.0 uW, 0.076 uA and code_error 0, and at fast 352.3 uW, 0.490 uA and
code_error 0. These two ``signoff sim`` runs took about 27 minutes each,
beside three other runs.
Active power at typical was 275.5 uW before the fix at 1e-3.
