.. ============================================================================
.. design_review.rst         Torcol design review findings and coverage
.. ============================================================================

========================
Torcol design review
========================

1. Findings
===========

The plan went through an independent review before design work, which saw only
the requirements and the plan. Each finding below came with a failing case
worked through the plan, and each was fixed in the plan before the first
circuit. The last column names the bench and row of ``signoff/torcol.toml``
that covers it in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Cc tied to the OTA output during the SAR cycles, an MSB step on the
       comparator node splits onto the OTA output and decays with the closed
       loop. About 1.5 LSB remain after 8 ns, so code 16 goes missing.
     - Blocking
     - HOLD switches with dummies open at 90 ns and freeze CMPP and CMPN. The
       DAC then settles on its own node, and VREF is set for the floating Cc.
     - ramp (codes_present, monotonic), convert (conversion), injection
       (charge_injection)
   * - R2
     - Cs stays on the column after the amplify phase, so photocurrent moves
       the comparator input by 3 to 14 mV while bits are decided.
     - Blocking
     - HOLD freezes the comparator input. The bench delivers each hit as a
       pulse between HOLD and the next AZ, which falls in the previous
       conversion's last bit cycles.
     - convert and ramp, where every hit arrives during the SAR cycles of the
       conversion before and that conversion's code is checked
   * - R3
     - With C2 switched once per conversion, an error of 0.45 V on C1 after
       power-down halves once per 200 ns and still reads 110 mV at the first
       judged conversion.
     - Blocking
     - PH1 and PH2 alternate on every clock cycle while the channel runs,
       C2 equals C1, and both are held closed in power-down, in reset and
       through the first three cycles of the ten-cycle wake preamble, so
       VCM and VBN charge C1 directly. The first conversion starts 240 ns
       after the first clock edge.
     - wake (wake), startup (startup)
   * - R4
     - A boosted level of VCM plus VDD reaches 1.92 V at fast against the
       device limit of 1.6 V.
     - Blocking
     - The boosted rail is referenced to VSS and regulated below 1.5 V, and
       mid-supply switches are sized for conduction at slow.
     - switches (switch_conduction at slow, switch_stress at every corner)
   * - R5
     - Tester steps of 0, 64, 128 and 192 mV land on code transitions, and
       the zero step clips at code 0 for any negative offset.
     - Costs yield
     - The reference conversion takes a 36 mV pedestal, and the test steps are
       the pedestal plus 64, 128 and 192 mV.
     - tester (tester_steps)
   * - R6
     - A bootstrapped column switch that stays on in normal mode is never
       refreshed and droops during a long sleep.
     - Blocking on silicon
     - The column switch is a transmission gate with plain drive, so no switch
       gate holds charge that no phase refreshes. The switches bench measures
       its on-resistance over the column range at slow. It measured 22.6 kOhm
       there, so the NMOS half is now driven from VBST by a static level
       shifter, which holds no charge either.
     - switches (switch_conduction over the column range)
   * - R7
     - The co-simulated sequencer draws no supply current, so both power
       figures would understate.
     - Costs margin
     - The power bench runs the sequencer mapped by Yosys onto kit standard
       cells at transistor level.
     - power (active_power, powerdown_current)
   * - R8
     - AZ opening, clamp opening and PIXRST rising on one edge are ordered only
       by driver skew, which loses up to 2 LSB at slow.
     - Costs margin
     - AZ opens at 30 ns, the clamp a driver delay later, and PIXRST runs from
       40 to 60 ns. The column sink carries at least 12 uA. The driver delay
       proved too short for the OTA to settle the AZ step (design notes,
       section 7), so AZ now opens at 20 ns and the clamp at 30 ns.
     - convert and ramp at slow, injection (charge_injection)
   * - R9
     - The OTA noise is sampled twice and the kT/C line was taken at 27 C, so
       the noise budget did not close.
     - Budget only
     - The budget was redrawn at 85 C with the OTA at 300 uV.
     - noise (noise at slow, 85 C)

2. Second review of the plan
============================

Two further cases were found by reading the plan and the specification. Both
held for the plan and are now part of the benches.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Ref
     - Failing case
     - Fix
     - Covered by
   * - S1
     - At zero input both HOLD switches sit at the same level and inject equal
       charge, so the differential residual reads near zero whatever the
       switch size. At full scale the OTA outputs are 256 mV apart and the
       channel charges no longer cancel.
     - The injection bench measures the clamp step and the HOLD step at zero,
       mid-scale (32 mV) and near full scale (60 mV at typical) and reports
       the largest.
     - injection (charge_injection)
   * - S2
     - If the first conversion after every wake is wrong, clock offsets of 0 to
       150 ns still report a wake time of 400 ns, yet a clock restarting
       350 ns after PWR_ON gives a wrong first conversion at 550 ns.
     - The wake bench adds a run whose clock restarts 600 ns after PWR_ON from
       a long power-down. Its first conversion enters the same figure, so a
       wrong one pushes the wake time past 800 ns.
     - wake (wake)

3. Review after the first cut
=============================

The first transistor-level cut converted at all three corners on the
schematic but missed four rows and took 61 minutes of CI. Findings R10 to R12
come from reading its netlists, benches and figures, and R13 to R17 from a
second reading of the changed plan by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The regulated pump rail sagged to 1.36 V at slow and -20 C, where the
       HOLD switch read 252 kOhm and a CMFB switch 572 kOhm. It overshot to
       1.57 V at start-up, its shifters stepped 1.94 V across a pair, and the
       pump drew 59 uA, leaving active power at 302 uW.
     - Blocking
     - Pump and rail removed. Every mid-supply switch is complementary, with
       its NMOS gate at VDD lifted by at most 0.07 of VDD through a 16 fF
       capacitor in its own driver, re-armed at every opening and held at VDD
       by a keeper.
     - switches (switch_conduction, switch_stress), injection
       (charge_injection), power (active_power)
   * - R11
     - The mapped sequencer's kit cells leak 1.47 uA of the 2.08 uA at fast
       and 85 C.
     - Blocking
     - A PMOS header that PWR_ON controls cuts the logic supply in power-down.
     - power (powerdown_current)
   * - R12
     - While the logic supply is down or rising its outputs float and its
       reset cannot act, which the co-simulated RTL does not show.
     - Blocking on silicon
     - Always-on cells hold every output at its power-down state until the
       logic supply is up, and the reset is held until then.
     - power (power_conversion, powerdown_current)
   * - R13
     - A lifted gate floats and follows its node. At fast, AZ closing on an
       output near 0.1 V and pulling it to 0.6 V would raise the gate to
       about 1.67 V.
     - Blocking
     - A 174 fF capacitor from each lifted gate to VSS bounds the coupling to
       about 0.06 of the node's swing. The switches bench closes each switch
       at one end of its range and slews the node to the other.
     - switches (switch_stress at every corner)
   * - R14
     - The AZ switch's resistance with Cf across it adds a lag doublet in the
       AZ loop, so a switch sized for 10 kOhm alone leaves about 43 degrees.
     - Blocking
     - The stability bench runs the real AZ switch and driver, and the AZ
       switch was sized from it at slow (W/L 14 and 28).
     - stability (stability at every corner)
   * - R15
     - The power-down budget dropped measured branches outside the sequencer
       and had no line for the always-on cells.
     - Costs margin
     - Budget lines for the header, the always-on cells, the analog blocks
       and the IBIAS pin, each printed by the power bench at fast.
     - power (powerdown_current and its branch figures)
   * - R16
     - At 20 s of CPU a conversion the built specification does not fit
       30 minutes of CI on 8 cores.
     - Costs the CI aim
     - The pump is gone, the decks run at reltol 1e-3 with a 0.2 ns maximum
       step (compared at typical in the design notes), the ramp runs exactly
       32 conversions and the offset bench takes its trips from two
       interleaved binary searches in place of ramps.
     - The clean-clone CI wall time and the run-time table in the README.
       Open: with the model, agreement, logic and flow benches the CI run
       of commit 88306df took 35.7 minutes, and with the ramp deck at
       reltol 1e-4 (design notes, section 31) the CI run of commit cb2f4b8
       took 52.5 minutes. A conversion takes about 20 s of CPU at typical
       at reltol 1e-3
   * - R17
     - The drawn core had no locked configuration, and the schematic
       stability bench would lose the core's wire loads once drawn.
     - Blocking judging the drawn core
     - ``signoff/cds.toml`` of kind analog includes the locked
       ``signoff/cds.limits.toml``. The stability bench adds the core's
       extracted wire loads as cparasitic.
     - signoff run on signoff/cds.toml (core_startup, DRC, LVS), stability

4. Review at 1.08 V and 85 C
============================

The row below covers slow transistors at the low supply and the hot end of
the temperature range, which none of the sign-off corners held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - At ss, 1.08 V and 85 C the OTA's cascodes left saturation and upper
       codes read two to three low.
     - Blocking
     - Shorter cascode-gate triode devices, VCM at half of VDD.
     - tester_steps_hot, conversion_hot

5. Review of the datasheet's conversion timing
==============================================

The row below covers two statements of the datasheet's conversion timing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - Section 5.1 claimed the transfer for any column and a column ignored
       after HOLD. A column moving while sampled reads low, and a later hit
       moves the held nodes.
     - Minor
     - Section 5.1 names both limits.
     - No bench

6. Review of the datasheet's linearity table
============================================

The row below covers the gain-error figures of datasheet section 7.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - Section 7 gave the model's full-scale gain error as the channel's.
       With the bench pixel at ss, 1.08 V and 85 C the channel reads lower.
     - Minor
     - Section 7 names the model and the convert bench's reading.
     - No bench
