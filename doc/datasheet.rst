.. ============================================================================
.. datasheet.rst             Torcol column readout channel datasheet
.. ============================================================================

==========================================
Torcol column readout channel, IHP SG13G2
==========================================

1. Description
==============

Torcol reads one column of a monolithic active-pixel sensor. It samples the
pixel's signal level and then its reset level, amplifies their difference by 4
in a switched-capacitor stage that stores the OTA's offset on its output
capacitors, and converts the result to a 5-bit code with a StrongARM
comparator and a binary-weighted cap_cmim DAC. A SAR sequencer runs the
channel from a 50 MHz clock and delivers one code every 200 ns (5 MS/s). The
input LSB is 2 mV and the full scale 64 mV. The channel powers down between
beam trains and gives valid codes again 250 ns after PWR_ON rises (section 8).

Every switch that passes a mid-supply node is a complementary pair whose
NMOS gate is lifted slightly above VDD by a capacitor in its own driver, so
the IP needs no rail above VDD.

2. Block diagram
================

The channel holds five analog blocks and the sequencer, in signal order.

::

   COL ---+--[test swap]-- Cs --+-------+-- HOLD -- Cc --+-- CMPP --+
   VSTEP -+   Ct                |  OTA  |                |          +--[comparator]--+
                           Cf   | CMFB  |-- HOLD -- Cc --+-- CMPN --+                |
                                +-------+           clamps to VCMC   DAC <--+        |
                                                                            |        v
   IBIAS --[bias]-- VBN VBNC VBP VBPC VCM VCMC                     [SAR sequencer]--> CODE[4:0], VALID
   CLK, PWR_ON, TEST ------------------------------------------------------>   (header, isolation)
                                                                            --> PIXRST

The bias distribution takes its current from IBIAS and feeds a folded-cascode
OTA with switched-capacitor common-mode feedback. The CDS stage (Cs of 4 units,
Cf of 1 unit, test capacitor Ct of 1 unit) drives the comparator nodes CMPP
and CMPN through the capacitors Cc. HOLD opens after the amplify phase and
leaves the comparator nodes floating on Cc and the DAC's top plates for the
five SAR cycles.

3. Pins
=======

The table below lists the pins of ``torcol_channel``.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - Ground
   * - IBIAS
     - current in
     - 10 uA bias current from a PMOS source. PWR_ON low opens this input
   * - VREF
     - analog in
     - DAC reference, 92 mV, decoupled on chip by 1.2 pF
   * - COL
     - analog in
     - Pixel column. The channel sinks the column load current
   * - VSTEP
     - analog in
     - Tester step voltage, used while TEST is high
   * - CLK
     - digital in
     - 50 MHz clock. Both edges are used. Stopped in power-down
   * - PWR_ON
     - digital in
     - High to operate, low for power-down. Asynchronous
   * - TEST
     - digital in
     - High selects the tester path at the next conversion boundary
   * - PIXRST
     - digital out
     - Pixel reset pulse, high for 20 ns in every conversion
   * - CODE[4:0]
     - digital out
     - Result of the last conversion, updated every 200 ns
   * - VALID
     - digital out
     - High once the first code of a wake is delivered, low in power-down

4. Operating conditions
=======================

The channel is specified over the conditions in the table below. The sign-off
corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives at
their worst case) and fast (ff, 1.32 V, 85 C, passives at their best case).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - CLK frequency
     -
     - 50 MHz
     -
   * - IBIAS
     -
     - 10 uA
     -
   * - VREF
     -
     - 92 mV
     -
   * - Column load
     -
     - 1 pF
     -
   * - Column step Vrst - Vsig, settled at both samples
     - 0 mV
     -
     - 64 mV

5. Timing
=========

5.1 Conversion
--------------

A conversion lasts ten clock cycles. The sequencer works on both clock edges,
so every phase edge lies on a 10 ns grid. The table below gives the phases
from the conversion start, which is a rising clock edge.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Phase
     - Action
   * - 0 to 20
     - AZ
     - OTA in unity gain, Cs on the column at the signal level
   * - 0 to 30
     - Clamp
     - CMPP and CMPN held at VCMC, so the clamp stores the AZ switch's step
   * - 40 to 60
     - PIXRST
     - Pixel reset. The column rises to the reset level
   * - 20 to 90
     - Amplify
     - Cs moves Cs(Vrst - Vsig) onto Cf
   * - 90
     - HOLD opens
     - CMPP and CMPN freeze. A hit before the next AZ is converted in the
       next conversion, and moves the held nodes of the conversion in
       progress by a fraction of an LSB
   * - 100 to 200
     - SAR
     - DAC bit set on each rising edge from 100 ns, comparator fired in the second half of each cycle, MSB first
   * - 200
     - Result
     - CODE and VALID update as the next conversion starts

The code is floor((Vrst - Vsig) / 2 mV), clipped to 0 and 31. This holds for
a column that has settled at both samples, as with hits. A column that still
moves while it is sampled, as under steady light, reads low. A pixel hit
that arrives between the end of PIXRST and HOLD opening disturbs the
conversion in progress, so 30 ns in each 200 ns are dead time for hits. One
between AZ opening and PIXRST is cleared by the pixel reset.

5.2 Wake
--------

While PWR_ON is low the bias is off, the sequencer's supply is cut by a
header, and always-on cells hold every switch in its AZ state. When PWR_ON
rises, the sequencer leaves reset through a two-stage synchroniser and runs a
wake preamble of ten cycles with AZ held and the CMFB refreshed on every
cycle. PIXRST falls 140 ns before the first conversion, so that the first
conversion reads a full pixel integration. Conversions then follow back to
back. VALID stays low until the first code is delivered.

6. Electrical characteristics
=============================

The table below gives the figures of the sign-off run in the clean-clone CI
run of commit 25779bf, with ``../shared`` beside it and VREF at 92 mV. Each
line names its bench and the netlist it ran: M for the real-number model with
parameters from block runs on the extracted core, S for schematics, E for the
channel with the drawn core extracted (capacitance only) and the other blocks
on their schematics. The lines at 85 C in the slow column run the slow
corner with the temperature raised to 85 C.

.. list-table::
   :header-rows: 1
   :widths: 30 16 10 10 10 10 8

   * - Parameter
     - Bench
     - Limit
     - Typical
     - Slow
     - Fast
     - View
   * - Code error, mid-code inputs
     - convert
     - 0 LSB at typical, 1 LSB
     - 0
     - 0
     - 0
     - E
   * - Code error at 85 C (project row)
     - convert
     - 1 LSB
     -
     - 1
     -
     - E
   * - Missing codes, 32 conversions over codes 8 to 23
     - ramp
     - 0
     - 0
     - 0
     - 0
     - E
   * - Code reversals on the same ramp
     - ramp
     - 0
     - 0
     - 0
     - 0
     - E
   * - Column step spread on the same ramp (project row)
     - ramp
     - 5%
     - 2.53%
     - 2.25%
     - 3.88%
     - E
   * - Full-scale DNL, 256-step ramp
     - model
     - 0.5 LSB
     - 0.125
     - 0.125
     - 0.125
     - M
   * - Model codes against transistor codes, 32-conversion ramp
     - ramp
     - 1 code
     - 1
     - 1
     - 1
     - M, E
   * - Tester steps against their ideal codes
     - tester
     - 1 LSB
     - 0
     - 0
     - 0
     - E
   * - Tester steps at 85 C (project row)
     - tester
     - 1 LSB
     -
     - 1
     -
     - E
   * - Residual charge injection, input-referred
     - injection
     - 0.25 LSB
     - 0.093
     - 0.159
     - 0.053
     - E
   * - Switch on-resistance at 1.08 V and -20 C
     - switches
     - 10 kOhm
     -
     - 7.40
     -
     - S
   * - Worst terminal-pair voltage of the switches (project row)
     - switches
     - 1.5 V
     - 1.426
     - 1.369
     - 1.469
     - S
   * - Input-referred offset, sigma of 30 fixed-seed samples
     - offset
     - 2 mV
     - 1.107
     -
     -
     - E
   * - Input-referred noise at 85 C, .noise estimate
     - noise
     - 600 uV
     -
     - 362.0
     -
     - E
   * - Active power at 5 MS/s
     - power
     - 300 uW
     - 283.0
     -
     -
     - E
   * - Power-down current, clock stopped, 1.32 V and 85 C
     - power
     - 1 uA
     -
     -
     - 0.490
     - E
   * - Code error of the first conversions after a wake, logic as kit cells (project row)
     - power
     - 1 LSB
     - 0
     -
     - 0
     - E
   * - Wake, first conversion start after PWR_ON from which every code is steady
     - wake
     - 500 ns
     - 250
     - 250
     - 250
     - E
   * - OTA phase margin in every switch phase
     - stability
     - 60 deg min
     - 72.5
     - 67.4
     - 74.7
     - S
   * - CMFB phase margin
     - stability
     - 45 deg min
     - 88.5
     - 95.1
     - 88.4
     - S
   * - VCM and VCMC buffer phase margins (project rows)
     - stability
     - 60 deg min
     - 84.0, 86.5
     - 83.8, 86.7
     - 84.4, 86.3
     - S
   * - Output common mode settled after power-up from either rail
     - startup
     - 500 ns
     - 465
     - 425
     - 475
     - E
   * - Sequencer bench failures and unknown outputs after reset
     - logic
     - 0
     - 0 and 0
     -
     -
     - RTL
   * - Sequencer setup and hold slack, slow and fast Liberty, 5% derate
     - flow
     - 0 ns min
     - 0.746 and 0.131
     -
     -
     - routed
   * - Sequencer routing violations
     - flow
     - 0
     - 0
     -
     -
     - routed

The switches and stability benches run the switches, drivers and loop on their
schematics, and the stability bench adds the core's extracted wire loads as
cparasitic. The offset samples have a mean of -0.31 mV and lie on a grid of at
most 0.157 mV at the input. The stretch goals are a noise of 400 uV, met, and
a wake of 200 ns, not met. The column step spread is a project row that
measures the ramp's own column steps, which the ramp deck simulates at reltol
1e-4. The power-down current splits at fast into 39.9 nA for the logic behind
its header, 53.8 nA for the always-on isolation cells, 353.9 nA for the analog
blocks with the clock buffer and 42.7 nA at the IBIAS pin.

7. Transfer and linearity
=========================

The model bench takes the CDS gain, the amplifier's memory of the previous
conversion, the comparator node's division, the offset, the amplify time
constant, each DAC bit's step and the wake time from one run of the
extracted core with the bias, DAC and comparator at each corner. The table
below gives the parameters from the model bench in the CI run of commit
25779bf.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Slow
     - Fast
   * - CDS gain, OTA output over column step
     - 3.876
     - 3.885
     - 3.861
   * - Comparator node over OTA output
     - 0.5797
     - 0.5840
     - 0.5738
   * - Offset at the comparator node
     - -0.44 mV
     - -0.56 mV
     - -0.52 mV
   * - Amplify time constant
     - 7.98 ns
     - 7.86 ns
     - 8.61 ns
   * - DAC steps on the comparator node, bit 4 to bit 0 (mV)
     - 71.19, 35.59, 17.80, 8.898, 4.449
     - 72.49, 36.25, 18.12, 9.063, 4.531
     - 69.70, 34.85, 17.43, 8.716, 4.359
   * - Wake, bias nodes within 1% after PWR_ON
     - 120 ns
     - 160 ns
     - 100 ns

The gain from column to comparator node is 2.247, 2.269 and 2.215, so one LSB
of 2 mV moves the node by 4.49, 4.54 and 4.43 mV against a DAC unit of 4.45,
4.53 and 4.36 mV. In the CI run of commit 25779bf the ramp's transistor and
model codes differed by one in 7 of the 32 conversions at typical and 4 at
fast, the transistor code being the lower, and in 3 at slow, the transistor
code being the higher.

The real-number model then converts a ramp of 256 column steps, 0.25 mV
apart, across the full scale. The figure below, drawn from the CI run of
commit 25779bf at 92 mV, shows its transfer at typical and its DNL at each
corner.

.. image:: torcol_model_transfer.png

The best-fit line through the model ramp's code transitions gives the
offset error, the gain error over the 32 codes of full scale and the INL,
each counted positive where the model reads high. The table below gives the
model's figures, with parameters from a block run whose column is driven
from a 50 Ohm source, at the sign-off corners, at the crossings of process,
supply and passives, and at 85 C with tt at 1.08 V, ss at 1.32 V and ss at
1.08 V. They come from ``signoff sim`` runs of the model bench with VREF at
92 mV, on the extracted core with the schematic bias, DAC and comparator, at
commit 2c5f540. The ramp resolves 1/8 LSB, so the last column gives the gain
error that the parameters give directly. It is no sign-off figure.

.. list-table::
   :header-rows: 1

   * - Condition
     - Offset error (LSB)
     - Gain error at full scale (LSB)
     - INL (LSB)
     - Gain error from the parameters (LSB)
   * - Typical
     - -0.104
     - 0.267
     - 0.063
     - 0.33
   * - Slow
     - -0.112
     - -0.226
     - 0.067
     - 0.05
   * - Fast
     - -0.125
     - 0.442
     - 0.062
     - 0.52
   * - ff, 1.08 V, 85 C, bcs
     - -0.095
     - 0.389
     - 0.061
     - 0.48
   * - ss, 1.08 V, -20 C, bcs
     - -0.128
     - 0.733
     - 0.061
     - 0.87
   * - ff, 1.32 V, 85 C, wcs
     - -0.102
     - -0.397
     - 0.066
     - -0.24
   * - tt, 1.08 V, 85 C
     - -0.103
     - -0.068
     - 0.085
     - 0.04
   * - ss, 1.32 V, 85 C, wcs
     - -0.082
     - -0.444
     - 0.058
     - -0.28
   * - ss, 1.08 V, 85 C, wcs
     - -0.093
     - -0.631
     - 0.060
     - -0.38

The model's gain error stays within 0.73 LSB at full scale. With the bench
pixel and its 1 pF column the channel reads lower at 85 C. At ss, 1.08 V and
85 C the convert bench read 61.88 mV as 29. That reading comes from a
``signoff sim`` run of the bench at commit 4f27bad, with the drawn core
extracted and the other blocks on their schematics. The model's gain error
is highest at ss with bcs passives, where the capacitor ratio is high and
the part of the comparator nodes' capacitance that is MOS and wire does not
follow the MIM corner. It is most negative at ss, 1.08 V and 85 C, where the
CDS stage settles with a time constant of 9.7 ns against 8.0 ns at typical,
because the input pair's transconductance falls with temperature at a fixed
current.

The ramp bench converts its 32 inputs on transistors and on the model with
that corner's parameters. The figure below, from the CI run of commit
25779bf, shows both.

.. image:: torcol_agreement.png

8. Power-down and wake
======================

Drive PWR_ON low and stop the clock in its low phase to power down. The
channel then draws 0.490 uA at fast, 1.32 V and 85 C. Raise PWR_ON and restart
the clock to wake. The clock may start late, and the first conversion starts
eleven clock cycles after the synchroniser has passed PWR_ON. Every conversion
starting 500 ns or more after PWR_ON gives the steady code at every corner,
and in the CI run of commit 25779bf every conversion from 250 ns on did. The
figure below shows the codes of the wake bench's five wakes at typical, one
line for each delay of the clock.

.. image:: torcol_wake.png

PWR_ON may fall at any time, a conversion in progress included. The
sequencer resets at once, and the next wake starts cleanly. The logic bench
checks this case in Icarus on the model.

9. Production test
==================

The TEST pin swaps the column for the test capacitor Ct, whose input plate
the tester drives from VSTEP. A step on VSTEP moves the output as a column
step of one quarter of its size, so a 64 mV step is 8 codes. The procedure
below uses a pedestal so that the channel's offset cannot clip the reference
code at zero.

1. Power up and let the channel convert. The sequencer takes TEST at the end
   of a conversion, so raise TEST within the last clock cycle of a
   conversion or earlier, and hold VSTEP at 0 V. For its second to fourth
   steps the tester bench raises it 10 ns before the conversion ends.
2. Two AZ cycles follow, and then the test conversion. Step VSTEP from 0 V to
   36 mV between 40 and 60 ns into the test conversion and hold it until
   HOLD has opened at 90 ns.
3. After the test conversion the sequencer holds CAPTURE. CODE and VALID
   stay constant and no conversion runs until TEST falls. Return VSTEP to
   0 V and read CODE. This is the reference code R.
4. Lower TEST. Two AZ cycles follow and then normal conversions.
5. Repeat steps 1 to 4 with steps of 100, 164 and 228 mV (36 mV plus 64,
   128 and 192 mV). The expected codes are R + 8, R + 16 and R + 24, each
   within 1 LSB.

In the tester bench of the CI run of commit 25779bf the reference code R was
4, and the three steps gave 12, 20 and 28, at typical, slow and fast alike. At
the slow corner with 85 C they gave 12, 20 and 27.

The conversion boundaries follow from PWR_ON. The first conversion starts on
the thirteenth rising clock edge after PWR_ON rises, two for the synchroniser,
one to enter the preamble and ten of preamble. Later conversions start every
ten cycles.

10. Drawn core
==============

The CDS core with its OTA, CMFB, switches, drivers and capacitor arrays is
drawn from kit PCells by ``layout/torcol_cds.py``. It measures 127.3 by 291.4
um (37,095 um2) and passes KLayout DRC and netgen LVS in the CI run of commit
25779bf. The figure below shows it.

.. image:: torcol_cds_layout.png

11. Sequencer
=============

The sequencer is synthesised by Yosys on sg13g2_stdcell and placed and routed
by the kit's stock OpenROAD flow. The table below gives the figures of the
flow bench in the CI run of commit cb2f4b8, timed by OpenSTA at the slow (1.08
V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells after synthesis
     - 199
   * - Design area
     - 3861 um2 at 46% utilisation
   * - Worst setup slack, at slow
     - 0.746 ns
   * - Worst hold slack, at fast
     - 0.131 ns
   * - Routing violations
     - 0

The clock is 20 ns with registers on both edges, so the paths from one edge
to the other are timed as 10 ns paths. COMP arrives at most 7.5 ns after the
falling edge, the switch outputs must settle within 2 ns of their edge, and
CODE and VALID leave 5 ns before the next rising edge.
