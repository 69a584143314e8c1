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
clone of commit fbc91fe with `../shared` beside it. That run ended in
SIGNOFF FAIL on the wake row alone, which now stands in `signoff/pending`.
Later commits change only `signoff/pending`, documents and the runner of the
short tests. Every figure is from the schematic, with estimated wire loads. The
channel benches do not run on the extracted core yet (section 2). Rows that
are not met stand in `signoff/pending` with their figures.

| Row | Figure | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| conversion_typical | convert.code_error | 0 LSB | 0 | | | met |
| conversion | convert.code_error | 1 LSB | 0 | 0 | 0 | met |
| codes_present | ramp.missing_codes | 0 | 0 | 0 | 0 | met |
| monotonic | ramp.reversals | 0 | 0 | 0 | 0 | met |
| ramp_steps (project) | ramp.step_spread_pct | 5% | 3.9 | 2.1 | 5.3 | pending |
| tester_steps | tester.step_error | 1 LSB | 0 | 0 | 0 | met |
| charge_injection | injection.residual_lsb | 0.25 LSB | 0.254 | 0.264 | 0.167 | pending |
| switch_conduction | switches.ron_kohm | 10 kOhm | | 7.44 | | met |
| switch_stress (project) | switches.stress_v | 1.5 V | 1.425 | 1.366 | 1.469 | met |
| offset_sigma | offset.offset_mv, sigma of 30 | 2 mV | 0.81 | | | met |
| noise | noise.noise_uv, 85 C, .noise estimate | 600 uV | | 391.5 | | met |
| active_power | power.active_uw | 300 uW | 259.9 | | | met |
| powerdown_current | power.powerdown_ua | 1 uA | | | 0.561 | met |
| power_conversion (project) | power.code_error | 1 LSB | 1 | | 1 | met |
| wake | wake.wake_ns | 500 ns | 860 | 410 | 860 | pending |
| stability | stability.pm_deg | 60 deg min | 74.8 | 69.7 | 76.3 | met |
| cm_stability | stability.pm_cm_deg | 45 deg min | 90.3 | 93.1 | 89.0 | met |
| vcm_stability (project) | stability.pm_vcm_deg | 60 deg min | 74.2 | 73.4 | 76.4 | met |
| vcmc_stability (project) | stability.pm_vcmc_deg | 60 deg min | 81.7 | 80.6 | 82.6 | met |
| startup | startup.settle_ns | 500 ns | 355 | 425 | 395 | met |
| dnl, model_agreement, logic and flow rows | | | | | | not built, pending |

Besides those rows, the power bench splits the power-down current at fast into
the logic behind its header (39.9 nA), the always-on isolation cells
(56.5 nA), the analog blocks with the clock buffer (421.8 nA) and the IBIAS
pin (42.7 nA). The analog branch is over its 300 nA budget line and the
total is within the limit. The offset samples fall on a grid of 0.21 mV at
the input. The stretch row noise_stretch (400 uV) is met at 391.5 uV and
wake_stretch (200 ns) is not. The first conversion after a wake with a late
clock reads one code low (design notes, section 21).

## 2. Drawn core

`layout/torcol_cds.py` draws `torcol_cds` (OTA, CMFB, switches, drivers and
capacitor arrays) from kit PCells. The table below gives the results of the
`signoff run` of `signoff/cds.toml` in the same clean-clone CI run, on the
extracted core.

| Item | Result |
|---|---|
| DRC (KLayout deck) | 0 errors |
| LVS (netgen) | match, against the core's cells without their estimated wire loads |
| Area | 37,711 um2 (116.6 by 322.3 um) |
| core_startup | 745, 505 and 505 ns at typical, slow and fast, limit 500 ns, pending |
| Planted fault `layout_gate_via_mirror` | caught by LVS |

![Drawn CDS core](doc/torcol_cds_layout.png)

On the extracted core a scratch `signoff sim` of the convert bench at typical
read codes 2, 12, 24 against 3, 12, 23, from a gain 8% high (the floating
Cc's parasitics, VREF not trimmed for them) and an offset near -0.8 LSB (layout
asymmetry). The channel benches therefore still run the schematic, and this
stands in `signoff/pending`.

## 3. Run time

The clean-clone CI run took 1908 s (31.8 minutes) on eight cores, just over
the 30-minute aim. The three wake runs started about ten minutes in and ran
alone at the end, so they set the wall time. Each ngspice run uses one
thread. The table below gives the CPU seconds of single `signoff sim` runs made
while the design was closed, some of them with other runs sharing the
machine. Cells left empty were not measured on their own.

| Bench | Simulated time | Typical | Slow | Fast |
|---|---|---|---|---|
| convert | 1.61 us | 110 s | 125 s | |
| ramp (32 conversions and the settling conversions) | 7.82 us | 598 s | | |
| tester | 2.29 us | | 192 s | |
| injection | 1.0 us | 79 s | 88 s | |
| offset, per sample | 1.52 us of the core | 67 s | | |
| switches | 0.48 us | 36 s | 36 s | 36 s |
| startup | 0.8 us | 41 s | 41 s | |
| stability | AC | 13 s | 13 s | |
| noise | .noise | | 14 s | |

The convert bench takes about 14 s of CPU per 200 ns conversion at typical on
the schematic (110 s for eight conversion periods), against the aim of 10 s.
The wake deck runs at reltol 1e-4 (design notes, section 15), so it is the
longest run. Earlier single runs of the power and wake benches at reltol
1e-4, before the common options were changed, took 1261 s (power, typical),
1345 s (power, fast) and 2458 s (wake, typical).

## 4. Commands

The commands below are run from the project root.

| Command          | Action |
|------------------|--------|
| `make channel`   | Builds the sequencer, runs the convert bench at typical and prints the input, the code and the expected code of each conversion |
| `make layout`    | Builds `build/gds/torcol_cds.gds` from the layout script |
| `make check`     | Runs the short tests of the project's measurement scripts |
| `make crossings` | Runs the startup, stability, switches and convert benches at the crossings of `crossings/torcol_crossings.toml` (outside CI) |
| `make test`      | Builds the sequencer, its kit-cell netlist and the layout, runs `make check`, then `signoff run` on every configuration in `signoff/` |

`bash .ci/run` installs what it needs, prints `signoff/pending` and calls
`make test`. `benches/calibrate_hits.py` regenerates the ramp's hit table
`benches/parts/torcol_hits.spice` after a change to the bench pixel or bias.

## 5. Tools

The project needs the tools below. `signoff` is the project's sign-off. Its
last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

| Tool | Use |
|---|---|
| signoff | Sign-off of `signoff/torcol.toml` and `signoff/cds.toml` |
| ngspice 45 with the d_cosim Icarus plug-in | Benches |
| Icarus Verilog | Sequencer RTL in the benches |
| Yosys | Sequencer mapped to sg13g2 standard cells for the power bench |
| KLayout Python module | Core layout script and its picture |
| Magic and netgen, through signoff | Extraction and LVS of the drawn core |
| IHP SG13G2 kit under `$PDK_ROOT` | Devices, PCells, standard cells and their netlists |
