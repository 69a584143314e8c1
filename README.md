# Torcol column readout channel

Torcol is a column readout channel for a monolithic active-pixel sensor on IHP
SG13G2. It double-samples one pixel column, amplifies the difference by 4 in a
switched-capacitor stage with output offset storage, and converts it to a 5-bit
code at 5 MS/s from a 50 MHz clock with a StrongARM comparator and a
binary-weighted cap_cmim DAC run by a SAR sequencer. Every mid-supply switch is
a complementary pair whose NMOS gate is lifted slightly above VDD by a
capacitor in its own driver, so no rail above VDD is needed.

```
 COL --+--[test swap]--Cs--+-----+--HOLD--Cc--+-- CMPP --+--[comparator]--+--[SAR sequencer]--> CODE[4:0], VALID
 VSTEP-+   Ct              | OTA |            |          |                |   (header, isolation)
                       Cf  |CMFB |--HOLD--Cc--+-- CMPN --+       DAC <----+
                           +-----+         clamps
```

## 1. Results

The table below gives the figures of the sign-off rows. Each comes from the
`signoff run` of `signoff/torcol.toml` that `bash .ci/run` started in a clean
clone of commit 25779bf with `../shared` beside it. That run ended in SIGNOFF
PASS. The convert, ramp, tester, injection, offset, noise, power, wake and
startup benches run on the extracted core (E). The switches bench runs the
switches and drivers from their schematics (S), and the stability bench opens
the loop inside the core's schematic and adds the core's wire loads from the
extraction as cparasitic (S). The model rows come from the real-number model
(M) with parameters from block runs on the extracted core, and the ramp's
code_diff compares the transistor ramp with the model (M, E). The logic rows
come from the RTL in Icarus and the flow rows from the routed sequencer. The
two hot rows run the slow corner with the temperature raised to 85 C.

| Row | Figure | Limit | Typical | Slow | Fast | View | Status |
|---|---|---|---|---|---|---|---|
| conversion_typical | convert.code_error | 0 LSB | 0 | | | E | met |
| conversion | convert.code_error | 1 LSB | 0 | 0 | 0 | E | met |
| convert_inputs (project) | convert.input_margin_lsb | 0.4 LSB min | 0.448 | 0.474 | 0.458 | E | met |
| conversion_hot (project) | convert.code_error, 85 C | 1 LSB | | 1 | | E | met |
| codes_present | ramp.missing_codes | 0 | 0 | 0 | 0 | E | met |
| monotonic | ramp.reversals | 0 | 0 | 0 | 0 | E | met |
| ramp_steps (project) | ramp.step_spread_pct | 5% | 2.53 | 2.25 | 3.88 | E | met |
| dnl | model.dnl_lsb | 0.5 LSB | 0.125 | 0.125 | 0.125 | M | met |
| model_agreement | ramp.code_diff | 1 code | 1 | 1 | 1 | M, E | met |
| tester_steps | tester.step_error | 1 LSB | 0 | 0 | 0 | E | met |
| tester_steps_hot (project) | tester.step_error, 85 C | 1 LSB | | 1 | | E | met |
| charge_injection | injection.residual_lsb | 0.25 LSB | 0.093 | 0.159 | 0.053 | E | met |
| switch_conduction | switches.ron_kohm | 10 kOhm | | 7.40 | | S | met |
| switch_stress (project) | switches.stress_v | 1.5 V | 1.426 | 1.369 | 1.469 | S | met |
| offset_sigma | offset.offset_mv, sigma of 30 | 2 mV | 1.11 | | | E | met |
| noise | noise.noise_uv, 85 C | 600 uV | | 362.0 | | E | met |
| active_power | power.active_uw | 300 uW | 283.0 | | | E | met |
| powerdown_current | power.powerdown_ua | 1 uA | | | 0.490 | E | met |
| power_conversion (project) | power.code_error | 1 LSB | 0 | | 0 | E | met |
| wake | wake.wake_ns | 500 ns | 250 | 250 | 250 | E | met |
| stability | stability.pm_deg | 60 deg min | 72.5 | 67.4 | 74.7 | S | met |
| cm_stability | stability.pm_cm_deg | 45 deg min | 88.5 | 95.1 | 88.4 | S | met |
| vcm_stability (project) | stability.pm_vcm_deg | 60 deg min | 84.0 | 83.8 | 84.4 | S | met |
| vcmc_stability (project) | stability.pm_vcmc_deg | 60 deg min | 86.5 | 86.7 | 86.3 | S | met |
| startup | startup.settle_ns | 500 ns | 465 | 425 | 475 | E | met |
| logic_bench | logic.failures | 0 | 0 | | | RTL | met |
| logic_reset | logic.unknown_outputs | 0 | 0 | | | RTL | met |
| flow_setup | flow.setup_slack_ns | 0 ns min | 0.746 | | | routed | met |
| flow_hold | flow.hold_slack_ns | 0 ns min | 0.131 | | | routed | met |
| flow_route | flow.route_violations | 0 | 0 | | | routed | met |

Besides those rows, the power bench splits the power-down current at fast into
the logic behind its header (39.9 nA), the always-on isolation cells
(53.8 nA), the analog blocks with the clock buffer (353.9 nA) and the IBIAS
pin (42.7 nA). The analog branch is over its 300 nA budget line and the
total is within the limit. The 30 offset samples have a mean of -0.31 mV and
fall on a grid of at most 0.157 mV at the input. The stretch row
noise_stretch (400 uV) is met at 362.0 uV, and wake_stretch (200 ns) is not,
since the first conversion starts 250 ns after PWR_ON. The flow and logic rows
sit at the typical corner because the flow times its own slow and fast
Liberty corners and logic simulation has no corner.

The four planted faults are caught in the same run. `cmfb_small_refresh`
(C2 a quarter of C1) fails the startup row, `dac_msb_unit_missing` (one unit
out of each MSB array) fails the dnl row, `sar_decision_late` (the SAR writes
its decision one bit late) fails the logic bench, and `layout_gate_via_mirror`
fails LVS of the drawn core. `doc/datasheet.rst` is the channel's datasheet,
with the model's parameters, transfer and DNL, the transistor ramp against
the model, a wake and the production test procedure.

## 2. Drawn core

`layout/torcol_cds.py` draws `torcol_cds` (OTA, CMFB, switches, drivers and
capacitor arrays) from kit PCells. The table below gives the results of the
`signoff run` of `signoff/cds.toml` in the same clean-clone CI run, on the
extracted core. That run ended in SIGNOFF OPEN, with only core_startup open.

| Item | Result |
|---|---|
| DRC (KLayout deck) | 0 errors |
| LVS (netgen) | match |
| Area | 37,095 um2 (127.3 by 291.4 um) |
| core_startup | 465, 425 and 475 ns at typical, slow and fast, limit 500 ns, pending until the bias, DAC and comparator are drawn |
| Planted fault `layout_gate_via_mirror` | caught by LVS |
| Planted fault `layout_topvia2_overhang` | stops the layout script in `make check` |

![Drawn CDS core](doc/torcol_cds_layout.png)

## 3. Run time

The clean-clone CI run of commit 25779bf took 2163 s (36.1 minutes) on eight
cores, against the aim of 30 minutes, which is not met. The whole of
`bash .ci/run` used 11,281 s of user CPU and 68 s of system CPU. Section 1
gives its sign-off figures. Each ngspice run uses one thread. The two
configurations run side by side, so the machine ran more runs than it has
cores for most of the time. The table below gives the seconds of each run
from the time stamps of its run folder. They count time shared with the
other runs, so they are an upper bound on each run's CPU seconds, and they
add up to 10,945 s for the channel and 372 s for the drawn core. The ramp
deck runs at reltol 1e-4 (design notes, section 31) and the power deck at
reltol 3e-4 (section 37.4). The power bench started about 670 s into the
channel's sign-off and ended it at 1979 s.

| Bench | Simulated time | Typical | Slow | Fast |
|---|---|---|---|---|
| convert | 1.61 us | 156 s | 149 s | 182 s |
| convert at 85 C | 1.61 us | | 109 s | |
| ramp (block run, 32 conversions and the model) | 1.02 us and 7.82 us | 758 s | 708 s | 828 s |
| model (block run and the model) | 1.02 us | 44 s | 40 s | 49 s |
| tester | 2.29 us | 214 s | 199 s | 188 s |
| tester at 85 C | 2.29 us | | 184 s | |
| injection | 1.0 us | 75 s | 92 s | 77 s |
| offset, 30 samples | 0.91 us of the core each | 2018 s (67 s a sample) | | |
| noise | .noise at 85 C | | 18 s | |
| power | 1.745 us | 1293 s | | 1299 s |
| wake | 7.81 us | 573 s | 518 s | 589 s |
| switches | 0.48 us | 56 s | 50 s | 59 s |
| startup | 0.8 us | 77 s | 87 s | 83 s |
| stability | AC | 24 s | 22 s | 18 s |
| flow | routed sequencer | 104 s | | |
| logic | Icarus | 4 s | | |
| startup of `signoff/cds.toml` | 0.8 us | 116 s | 126 s | 130 s |

In `signoff sim` runs with fewer runs than cores, the convert bench took
about 100 s at typical, about 12 s per 200 ns conversion period, against the
aim of 10 s. Design notes section 28 records the simulator options compared
for cost.

## 4. Commands

The commands below are run from the project root.

| Command          | Action |
|------------------|--------|
| `make channel`   | Builds the sequencer, runs the convert bench at typical and prints the input, the code and the expected code of each conversion |
| `make layout`    | Builds `build/gds/torcol_cds.gds` from the layout script |
| `make check`     | Runs the short tests of the project's measurement scripts, the benches' sourced control files, the flow's report reader, the model's parameter extraction and the layout's via landing check |
| `make crossings` | Runs the startup, stability, switches, convert and model benches at the crossings of `crossings/torcol_crossings.toml` (outside CI) |
| `make test`      | Builds the sequencer, its kit-cell netlist and the layout, runs `make check`, then `signoff run` on every configuration in `signoff/` |
| `sh rtl/torcol_logic.sh` | Runs the sequencer's self-checking bench and reset test in Icarus, in `build/logic` |
| `sh flow/torcol_sar_flow.sh` | Takes the sequencer through Yosys and the OpenROAD flow and times it at slow and fast, in `build/flow` |
| `python3 doc/torcol_plots.py FOLDER LABEL` | Draws the datasheet's model, agreement and wake curves from a sign-off folder such as `build/signoff/torcol` |

`bash .ci/run` installs what it needs, prints `signoff/pending` and calls
`make test`. `benches/calibrate_hits.py` regenerates the hit table
`benches/parts/torcol_hits.spice` of the convert, ramp, wake, power and
injection benches at the three sign-off corners and the three crossings. It
runs the bench pixel and bias alone, and fits the channel's own column from
the convert bench's run logs, one or more a corner, each given with
`--column`. Without logs the table takes the channel's column step as the
pixel's. Regenerate it after a change to the bench pixel, the bias or the
channel's front end.

## 5. Tools

The project needs the tools below. `signoff` is the project's sign-off. Its
last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

| Tool | Use |
|---|---|
| signoff | Sign-off of `signoff/torcol.toml` and `signoff/cds.toml` |
| ngspice 45 with the d_cosim Icarus plug-in | Benches and the model's block runs |
| Icarus Verilog | Sequencer RTL in the benches, the real-number model, the sequencer's bench and reset test |
| Yosys with read_slang | Sequencer mapped to sg13g2 standard cells for the power bench and for the flow |
| OpenROAD flow scripts under `$FLOW_HOME` | Floorplan, placement, clock tree and routing of the sequencer on sg13g2_stdcell |
| OpenSTA | Timing of the routed sequencer at the slow and fast Liberty corners |
| KLayout Python module | Core layout script and its picture |
| Magic and netgen, through signoff | Extraction and LVS of the drawn core |
| matplotlib | Datasheet curves (outside CI) |
| IHP SG13G2 kit under `$PDK_ROOT` | Devices, PCells, standard cells, Liberty and their netlists |
