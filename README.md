# ductreadout

ductreadout is a contact-imaging pixel column and readout channel in IHP SG13G2 for a
chemiluminescence analyzer. Ten 3T pixels and a shielded reference pixel are read by delta-reset
sampling through a pseudo-differential capacitive amplifier with a gain of 1 or 10. Level shifters
raise the 1.2 V controls of a SystemVerilog sequencer to the 3.0 to 3.6 V analog supply. VDDA and
VDDD may come up in either order, and VDDD may fall alone: once VDDA is up, one supply detector
holds every shifter's output low while VDDD is off. While VDDA itself is still ramping, the
detector can't yet hold the lines and they can follow VDDA, so the resets and selects can be
weakly on for part of the ramp. The reads after start-up are not affected.

The pixel's NMOS reset sits with its gate at VSS whenever the pixel integrates, and the pixel node
never falls below 1.2 V. The off reset transistor therefore sees a gate-source voltage of -1.2 V or
less, and its channel leakage is far below a femtoampere. Every reset sits in a pocket of its own
in one isolated p-well (nBuLay under an NWell ring, with NWell strips between the pockets), and the
well, the strips and the ring are all tied to VPW at the pixel floor, so the reset's pix junction
sees at most 0.38 V of reverse bias and leaks about 0.8 fA at 85 C at the top of VRST's range.

```
 pd0..pd9 (bench photodiodes)           pdref (shielded)
   |                                        |
 +-v-------------------+   +----------------v-+
 | pixel x10           |   | pixel (reference)|      core (drawn)
 | reset NMOS to VRST, |   | same cell        |
 | body on VPW         |   |                  |
 | PMOS follower       |   |                  |
 | select NMOS to VSS  |   |                  |
 +--------+------------+   +--------+---------+
          | colsig                  | colref
 +--------+-------------------------+---------+
 | column_bias: cascoded PMOS mirror, 2 x 10 uA |<-- ibias
 +--------+-------------------------+---------+
          | Cin = 10 Cu             | Cin' = 10 Cu
          v                         v
 +------------------------------------------------+
 | feedback network around a two-stage Miller OTA |--> out (5 pF)
 | Cf = 1 Cu (10x) or 10 Cu (1x), Cu = 200 fF     |
 +------------------------------------------------+
          ^ sel, rst, selref, rstref, az, gain
 +-----------------+     +--------------------------+
 | level_shifter   |<----| sequencer (VDDD, RTL)    |<-- clk, rst_n, enable, gain10
 | x24             |     |                          |<-- frame_cycles
 +-----------------+     +--------------------------+--> sample, pixel[3:0], valid
```

## Results

Every figure below is from one CI run of `.ci/run` in a clean clone of commit 6851c11, with an
empty HOME: `signoff run` on signoff/ductreadout.toml, signoff/core.toml, signoff/amplifier.toml,
signoff/level_shifter.toml and signoff/supply_detector.toml, reports in
build/signoff/NAME/report.json. All five ended with SIGNOFF PASS. In the channel's configuration
every analog block is simulated as extracted from its layout: the core (pixels, reference pixel,
dummies and column_bias), the amplifier, the 24 level shifters and the supply detector. The
top-level wiring between the blocks, the VRST and VCM decoupling and the output load keep their
estimates. That is the source "extracted blocks" below. The mismatch samples (offsets and
rejection_mismatch) drive the extracted core and amplifier from line sources with the extracted
shifter's levels, edges and output resistance, and take the autozero pair from one extracted
shifter ("extracted core and amplifier, line sources"). signoff labels the channel's rows "met on
the schematic" because its configuration is of kind models; the netlist that it simulates holds
the extracted cells. Limits are the specification's. The corners are typical (tt, 3.3 V, 27 C),
slow (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 85 C), and the dark rows run at 85 C with the pixel
node and VRST at 1.56 V, the top of VRST's range.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| rejection (ripple.rejection_db) | at least 34 dB | 54.82 dB | 55.89 dB | 54.33 dB | extracted blocks | met |
| gain_10x (gain.gain_10x) | 9.7 to 10.3 | 10.016 | 10.039 | 9.986 | extracted blocks | met |
| read_noise (noise.read_noise_uv) | at most 300 uV | 153.2 uV | 136.1 uV | 169.5 uV | extracted blocks, estimate from .noise, VRST noise at its limit included | met |
| dark_drift (dark.drift_mv_s) | at most 2 mV/s at 85 C | 1.826 | 1.861 | 1.810 | extracted core, in the channel's and the core's configurations | met |
| settling (settle.settle_ns) | at most 2000 ns | 1599 ns | 1543 ns | 1619 ns | extracted blocks | met |
| offset_p0 to offset_p9 (offset.offset_pK_mv) | sigma at most 4 mV | worst 0.220 mV (pixel 9), 30 samples | | | extracted core and amplifier, line sources | met |
| power (power.power_mw) | at most 0.9 mW | 0.691 mW | | | extracted blocks | met |
| function_typical (readout.pixels_ok) | at least 20 | 20 | | | extracted blocks with the sequencer | met |
| function (readout.pixels_ok) | at least 20 | 20 | 20 | 20 | extracted blocks with the sequencer | met |
| stability (stability.phase_margin_deg) | at least 60 deg | 77.80 deg | 80.22 deg | 75.08 deg | extracted core and amplifier | met |
| startup (startup.startup_us) | at most 10 us | 0.215 us | 0.400 us | 0.215 us | extracted blocks | met |
| model (model.error_fs_pct) | at most 2% | 0.555% | 0.482% | 0.653% | model against the extracted blocks | met |
| logic_bench (logic.bench_failures) | 0 | 0 | | | RTL in Icarus, one run | met |
| logic_reset (logic.unknown_outputs) | 0 | 0 | | | RTL in Icarus, one run | met |
| flow_violations (flow.violations) | 0 | 0 | | | OpenROAD flow of the sequencer, one run | met |
| flow_setup_slow, flow_setup_fast (flow.setup_slack_slow_ns, flow.setup_slack_fast_ns) | at least 0 ns | 77.04 ns (slow), 78.54 ns (fast) | | | OpenROAD flow, 5% derate | met |
| flow_hold_slow, flow_hold_fast (flow.hold_slack_slow_ns, flow.hold_slack_fast_ns) | at least 0 ns | 0.277 ns (slow), 0.116 ns (fast) | | | OpenROAD flow, 5% derate | met |
| rejection_stretch (stretch) | at least 46 dB | 54.82 dB | 55.89 dB | 54.33 dB | extracted blocks | met |
| dark_drift_stretch (stretch) | at most 0.5 mV/s | 1.826 | 1.861 | 1.810 | extracted core | unmet |
| follower_gain (reported) | none | 0.9910 | 0.9912 | 0.9908 | extracted blocks | reported |
| reset_ktc (reported) | none | 100.3 uV | 88.4 uV | 109.5 uV | extracted blocks | reported |
| core_area (core.area_um2) | none | 6483.6 um2 | | | drawn core | reported |

The project's own rows in signoff/ductreadout.toml, from the same run:

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| offset_reference_dark (offset_reference_dark.offset_p0_less_rest_mv) | within 0.5 mV of zero | -0.010 mV (tt), -0.008 mV (slow), -0.009 mV (fast) | extracted blocks | met |
| rejection_mismatch (ripple_mismatch.rejection_db, 10 mismatch samples at tt) | at least 34 dB in every sample | 54.49 to 55.35 dB | extracted core and amplifier, line sources | met |
| offset_systematic (model.offset_column_spread_mv) | at most 0.05 mV | 0.0022 mV (tt), 0.0010 mV (slow), 0.0012 mV (fast) | model's block runs on the extracted blocks | met |

The drawn blocks' own configurations, from the same run, each with DRC at zero errors, an LVS
match and its rows simulated on the extracted netlist:

| Configuration | Row | Limit | tt | slow | fast | Verdict |
|---|---|---|---|---|---|---|
| signoff/core.toml | dark_drift (dark.drift_mv_s), 85 C | at most 2 mV/s | 1.826 | 1.861 | 1.810 | SIGNOFF PASS, faults 2 of 2 caught |
| signoff/amplifier.toml | gain_10x, inputs driven through 10 kohm, az and gain from the redrawn level shifter | 9.7 to 10.3 | 10.085 | 10.099 | 10.064 | SIGNOFF PASS |
| signoff/level_shifter.toml | startup, input low and high, both supply orders | at most 10 us | 0.005 us | 0.005 us | 0.005 us | SIGNOFF PASS, fault 1 of 1 caught |
| signoff/level_shifter.toml | project rows: out and outb with VDDD held at 0 (VDDA 3.0 and 3.6 V) and after VDDD falls alone, input high and low, also at -40 C and 3.6 V | within 0.1 V of the rail | at most 1.7e-7 V from the rail | | | met |
| signoff/level_shifter.toml | project rows: VDDA current of the 24 shifters and the detector, held and in operation, also at -40 C and 3.6 V | at most 5 uA | 0.005 uA held, 0.52 to 1.14 uA in operation | | | met |
| signoff/supply_detector.toml | project rows: vddd_off with VDDD at 0 and at 1.08 V, VDDA current in operation | within 0.1 V of the rail, at most 3 uA | line within 1.6e-7 V of the rail, 0.52 to 1.14 uA | | | SIGNOFF PASS |

In the core's configuration the planted faults are caught: fault_circuit (every reset's bulk on
vss) fails dark_drift, and fault_layout (the middle substrate taps left out) makes the layout rule
script report LU.b. In the channel's configuration fault_logic (the reference released at cycle 21
of every slot) fails logic_bench, and fault_circuit_model (a 10x feedback capacitor of two units
in the drawn amplifier) fails gain_10x. In the level shifter's configuration fault_weak_hold (the
hold NMOS drawn 8 um long) fails the falling-VDDD row. The sequencer synthesises to 866 cells of
sg13g2_stdcell (doc/flow.rst).

The level shifter was redrawn with a known state without VDDD (see Interface levels), and a
reference run of the channel's configuration with it and the earlier benches
(`signoff run signoff/ductreadout.toml` at 4e37f5f, SIGNOFF PASS) holds every figure that the
cheaper benches are compared with. Against it the CI run of 6851c11 moves rejection by at most
0.14 dB, gain by 0.003%, power by 0.013%, settling by 1 ns, each of the 60 reads of the three
readouts by at most 0.019% of full scale and the model's error by 0.022% of full scale, and leaves
noise, stability, start-up and dark drift unchanged. Each of the ten rejection samples moves by at
most 0.24 dB (tolerance 0.3 dB). Of the 30 offset samples, 25 agree within the 0.01 mV tolerance at
every pixel and five differ by 0.0109 to 0.0151 mV at their worst pixel, every sigma within 0.27%.
The ten systematic offsets agree within 0.01 mV at tt and slow, and within 0.0109 mV at fast. The
same offset deck with only the order of its sources changed moves an offset by 0.007 mV, so the
misses are at the simulator's own resolution (design failures, section Run times of the cheaper
benches). They stand in signoff/pending as bench_tolerance. The offset samples of 6851c11 are
those of ed57640 to the last printed digit, since their deck did not change.

The clean-clone CI runs of 6bec11b, which adds the shared column, and of cdafd4a gave every figure
of these five configurations again to the printed digit.

### Shared column

The shared column (doc/shared.rst) is a second configuration, signoff/ductreadout_shared.toml, with
limits in signoff/ductreadout_shared.limits.toml: the channel's corners, the specification's limits
wherever a row of the 3T channel applies, and the project's own for function, crosstalk, binned
accuracy and the model. Its shared pixel and column are schematics with wire-load estimates, and the
amplifier, the level shifters and their detectors are extracted. Its benches solve with KLU in place
of Sparse 1.3 (same time points, reads within 0.001 mV). From the clean-clone CI run of cdafd4a,
which ended with SIGNOFF PASS on all six configurations (the run of cb59bfc gave the same figures):

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| function_binned_typical, function_binned_1x_typical (readout.reads_ok, readout_1x.reads_ok) | 10 of 10 reads | 10 at 10x, 10 at 1x | | | whole channel with its sequencer, binned: schematic pixels, extracted amplifier, shifters and detectors | met |
| power (readout.power_mw) | at most 0.9 mW | 0.706 mW | | | whole channel, binned: schematic pixels, extracted amplifier, shifters and detectors | met |
| function_short (short.reads_ok) | 6 of 6 reads | 6 | 6 | 6 | short column, both modes: schematic pixels, extracted amplifier | met |
| crosstalk (short.crosstalk_fs_pct) | at most 0.1% | 0.0022% | 0.0024% | 0.0018% | short column, full mode: schematic pixels, extracted amplifier | met |
| binned_accuracy (short.binned_error_fs_pct) | at most 1% | 0.0061% | 0.0095% | 0.0135% | short column: schematic pixels, extracted amplifier | met |
| dark_drift (dark.drift_mv_s) at 85 C | at most 2 mV/s | 1.938 | 1.976 | 1.920 | shared pixel, schematic | met |
| rejection_full, rejection_binned | at least 34 dB | 64.50, 51.75 dB | 67.28, 52.14 dB | 62.67, 51.29 dB | short column, three ripple phases: schematic pixels, extracted amplifier | met |
| settling (settle.settle_ns) | at most 2000 ns | 1584 ns | 1529 ns | 1603 ns | short column: schematic pixels, extracted amplifier | met |
| offset_p0a to offset_p1d (offset.offset_pKX_mv) | sigma at most 4 mV | worst 0.276 mV (pixel 1, a), 30 samples | | | short column: schematic pixels, extracted amplifier | met |
| model (short.model_error_fs_pct) | at most 2% | 0.0096% | 0.0089% | 0.0118% | model against the short column (schematic pixels, extracted amplifier) | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | shared sequencer in Icarus | met |
| flow_violations, flow setup and hold slack | 0, at least 0 ns | 0; setup 76.32 ns (slow), 78.27 ns (fast); hold 0.287 ns (slow), 0.121 ns (fast) | | | OpenROAD flow of the shared sequencer | met |

The planted fault fault_shared_logic (the reference's transfer switches released at the start of
the idle) fails logic_bench. The two-shared-pixel test cell passes the kit's DRC and LVS with every
transfer and reset bulk on vpw (`make sharedpair`).

## CPU time

The clean-clone CI run of 6851c11 took 10341 s of CPU time (172 CPU minutes, user 10268 s and
system 73 s, as `/usr/bin/time` prints them for the whole `.ci/run`) and 32 minutes of wall time
on 8 cores, within the 3T channel's budget of 180 CPU minutes and 40 minutes. The aim of 150 CPU
minutes is not reached. The run of ed57640 took 260 CPU minutes and that of f18baff 392. The levers
that brought it down, each measured on one bench at one corner first, are in the design failures,
section Run times of the cheaper benches. The largest were the readout decks' clock, time-step
tolerance and longest step (a readout at tt from about 1300 to 515 CPU seconds) and the
reference-dark record ending after its read frame's last slot.

The clean-clone CI run of cb59bfc (`.ci/run` in a fresh clone with an empty HOME, ../shared beside
it, nothing else running) ended with SIGNOFF PASS on all six configurations and took 12494 s of CPU
time (208 CPU minutes, user 12399 s and system 95 s) and 35 minutes of wall time, within the
combined budget of 240 CPU minutes, and gave every figure of the run of cdafd4a again (211 CPU
minutes, 38 minutes, with the slow corner of `make shared-full` beside it for its first 30
minutes). A run of signoff/ductreadout_shared.toml alone in a fresh clone of 7c5dc92, whose benches
are those of both, took 3081 s (51 CPU minutes) with one other run beside it, within the shared
column's 60, and the runs of the shared configuration in the CI run of cb59bfc sum to 2949 s of
wall time. That leaves about 157 CPU minutes of the 208 for the 3T part and the rest of `make test`,
within its 180. The shared column's earlier runs took
about 69 CPU minutes (6bec11b). Its levers, each tried on one bench at one corner first and
recorded with the ones not kept, are in the design failures, section CPU time of the shared column:
the ripple runs fit three phases in place of four, and the shared benches solve with KLU, a time
point of the whole channel about a fifth cheaper.

## Release

`signoff run --release` was run on each configuration after the clean-clone CI run of ed57640, in
that clone. signoff/ductreadout.toml ended with SIGNOFF PASS (spec 31 of 31, faults 2 of 2), and
signoff/core.toml, signoff/amplifier.toml, signoff/level_shifter.toml and
signoff/supply_detector.toml each ended with SIGNOFF PASS. It was not run again on 6851c11, whose
benches are cheaper but whose cells are those of ed57640. signoff/pending holds rows that signoff
does not judge: the missed stretch row dark_drift_stretch with its best figure, bench_tolerance
(five offset samples just past 0.01 mV against the reference run), and the shared column's open
items: its controls as a second module rather than a parameter of the sequencer, and the drawn
shared column. signoff run
--release was not run on signoff/ductreadout_shared.toml. No release of the IP is cut while these
stand.

## Blocks

| Block | File | Ports |
|---|---|---|
| pixel | spice/pixel.sp | pix rst sel col vrst vpw vss |
| column_bias | spice/column_bias.sp | ibias colsig colref vbp vbpc vdda vss |
| amplifier | spice/amplifier.sp | colsig colref out vcm az azb gain gainb vbp vbpc vdda vss |
| level_shifter | spice/level_shifter.sp | in out outb vddd_off vddd vdda vss |
| supply_detector | spice/supply_detector.sp | vddd vddd_off vdda vss |
| core | spice/core.sp | pd0..pd9 pdref rst0..rst9 sel0..sel9 rstref selref colsig colref vrst vpw ibias vbp vbpc vdda vss |
| ductreadout | spice/ductreadout.sp | pd0..pd9 pdref rst0..rst9 sel0..sel9 rstref selref az gain vrst vpw vcm ibias out vdda vddd vss |
| sequencer | rtl/sequencer.sv | clk rst_n enable gain10 frame_cycles[31:0], sel[9:0] rst_pix[9:0] sel_ref rst_ref az gain sample pixel[3:0] valid |
| shared_pixel | spice/shared_pixel.sp | pda pdb pdc pdd txa txb txc txd rst sel col vrst vpw vss |
| core_shared | spice/core_shared.sp | pd0..pd39 pdref0..pdref3 tx0..tx39 txref0..txref3 rst0..rst9 sel0..sel9 rstref selref colsig colref vrst vpw ibias vbp vbpc vdda vss |
| ductreadout_shared | spice/ductreadout_shared.sp | pd0..pd39 pdref0..pdref3 tx0..tx39 txref0..txref3 rst0..rst9 sel0..sel9 rstref selref az gain vrst vpw vcm ibias out vdda vddd vss |
| sequencer_shared | rtl/sequencer.sv | the sequencer's ports, bin, tx[39:0] tx_ref[3:0] photodiode[1:0] |

The sizes come from gm/ID tables that `make sizing` sweeps from the kit's hv devices at the three
corners (sizing/gmid.py, written to build/gmid/). `make levels` checks the reset headroom and the
follower and column-source levels against them.

## Layout

Every analog block is drawn by a gdstk script in layout/, which also makes its picture below: the
core (ten pixels, the reference pixel, three dummy pixels and column_bias) by layout/core.py, the
amplifier by layout/amplifier.py with its OTA from layout/ota.py, the level shifter by
layout/level_shifter.py and the supply detector that holds the 24 shifters while VDDD is off by
layout/supply_detector.py. `make layout` writes build/gds/. The channel's top level (VRST and VCM
decoupling, output load, wiring between the blocks) is not drawn and keeps estimated wire loads.
doc/layout.rst gives the floor plans, the reset well's pockets and the extracted couplings of the
amplifier.

![core layout, made by layout/core.py](layout/core.png)
![amplifier layout, made by layout/amplifier.py](layout/amplifier.png)
![level shifter layout, made by layout/level_shifter.py](layout/level_shifter.png)
![supply detector layout, made by layout/supply_detector.py](layout/supply_detector.png)

## Interface levels

| Signal | Level |
|---|---|
| VDDA | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| VRST | 1.55 V within 10 mV, source impedance up to 1 kohm, noise at most 50 uVrms from 1 kHz to 8 MHz, drift at most 0.1 mV over one frame |
| VPW | 1.2 V within 20 mV, source impedance up to 10 kohm, never above the lowest pixel level (1.22 V) |
| VCM | 1.5 V, source impedance up to 1 kohm |
| IBIAS | 10 uA sunk by the chip's bias generator |
| OUT | 1.5 V after autozero, falls with light. Full scale 1.0 V at 10x, 0.3 V at 1x |

A read is gain x Iph x (Tframe - 1.8 us) / Cnode, from VCM down. The sequencer runs from a 10 MHz
clock, reads one pixel every 25 cycles and needs frame_cycles of at least 250. valid is low for the
first whole frame after RST_N and after every rise of enable.

## Running it

The project needs `signoff` (the sign-off command installed on the design machine), ngspice with
the XSPICE d_cosim code model and its Icarus interface, Icarus Verilog, Yosys, Magic, Netgen and
KLayout (which signoff runs for DRC, LVS and extraction), OpenROAD with OpenROAD-flow-scripts
under FLOW_HOME (for the sequencer's flow), the IHP SG13G2 kit under PDK_ROOT, and
Python 3 with numpy, matplotlib, pytest, gdstk and klayout. `.ci/run` installs the Python packages
and make and git, and stops if a tool or the kit is missing.

| Command | What it does |
|---|---|
| `make readout` | the whole channel with its sequencer at the typical corner: a flush frame, then ten pixels at 10x and at 1x, each read printed against its nominal value, and build/readout.png |
| `make test` | unit tests, the pending list, the two-pixel cell, the shared pixel pair, the layout rule script on every drawn block, and `signoff run` on signoff/ductreadout.toml, signoff/core.toml, signoff/amplifier.toml, signoff/level_shifter.toml, signoff/supply_detector.toml and signoff/ductreadout_shared.toml |
| `make sizing`, `make levels` | gm/ID tables and the level check |
| `make sequencer-check` | the self-checking sequencer testbench in Icarus |
| `make flow` | the sequencer through the kit's OpenROAD flow at the slow and fast corners, outputs in build/flow/ |
| `make sequencer-shared-check` | the self-checking testbench of the shared column's sequencer in Icarus, both modes and changes of mode, printing its failures and unknown outputs |
| `make flow-shared` | the shared column's sequencer through the same flow, outputs in build/flow_shared/. `python3 benches/flow.py --shared` runs it and prints its figures |
| `make layout` | draws the core, the amplifier, the level shifter and the supply detector into build/gds/ and writes their pictures in layout/ |
| `make twopixel` | DRC and LVS of the two-pixel test cell, whose two resets sit in two pockets of one isolated well on vpw |
| `make sharedpair` | DRC, LVS, extraction and the layout rule script on the test cell of two shared pixels, and the bulks of its transfer, reset and select switches in the extracted netlist |
| `make shared-full`, `make shared-injection`, `make shared-long` | outside CI: the whole shared column in full mode with its sequencer at tt, slow and fast (about an hour of one thread at tt and fast, over two at slow, build/shared_full.txt); the short column with 1% and 10% of a 20 nA clamp current into sn during its float and 1e-6 and 1e-4 of it into a dark neighbour over a 1 s frame (build/shared_injection.txt); and the short column's reads of pixel 0 after a frame of 30 us and of 1 s at 85 C at every corner (about three minutes of one thread a corner, build/shared_long.txt) |
| `make rules` | layout/rules.py measures LU.b, the wide-metal spacings and NBL.d on every drawn block and fails on any violation |
| `make review` | runs outside CI: readouts with frames of 500 cycles and with a dark pixel beside an overexposed one, the dark bench with VPW open, and the VPW current with VPW up first and VDDA falling first |
| `make controls`, `make shifter-output` | the PWL control stimuli and the line sources of the mismatch samples from scripts/sequence.py, and the line sources' levels, edges and resistances measured on the extracted level shifter at tt (benches/shifter_output.inc, to be rerun after every change to the shifter) |
| `make lead-check`, `make both-ways` | outside CI: the offsets of the lead-in against the two-frame run with mismatch off at tt, slow and fast (within 0.01 mV), and two mismatch samples with the 24 shifters and with the line sources (offsets within 0.01 mV, rejection within 0.3 dB, equal draws) |
| `make crossings` | each block's shortest bench once at the crossings of the ranges, outside CI, printed output in build/crossings/ |
| `make parameters` | the model bench at tt, slow and fast, and its parameter files in model/parameters/ for the long records |
| `make injection` | from the model and the committed parameter file of tt, outside CI: the read of a dark pixel that collects 1e-6 and 1e-4 of an overexposed neighbour's 50 nA clamp current through a 1 s frame at 85 C |
| `make linearity`, `make integration` | long records from the model and the committed parameter file of tt (`RECORD_CORNER=slow` for another corner), outside CI: deviation from a straight line at both gains, and dark and lit reads from 1 ms to 60 s at 27 C and 85 C, with doc/linearity.png and doc/integration.png |
| `make curves` | the datasheet curves in doc/: output against photocurrent at both gains with the model (`make transfer`, needs model/parameters/tt.json), and dark leakage against pixel level at 85 C on the extracted core (`make dark-sweep`) |

In a fresh clone a new user first runs `python3 -m pip install -r requirements.txt` and then
`make readout`, which builds the sequencer and the four layouts that it simulates. In a fresh clone
of f52ba70 with an empty HOME, with nothing else running, it took 332 s of wall time (337 s of
CPU) and read all 20 pixels within 0.596% of full scale, within the aim of 12 minutes; a fresh
clone of cdafd4a gave the same reads in 339 s. The fresh
clone of 6851c11 had taken 401 s with one other run beside it, and that of ed57640 1323 s.

Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, the
run ends with SIGNOFF OPEN.

## Documents

- doc/design_review.rst: the review cases, their fixes and the runs that cover them
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/crossings.rst: the stability, level-shifter, dark and gain benches at the crossings of the ranges
- doc/layout.rst: floor plans of the core, the amplifier and the level shifter, the reset well's pockets, the extracted couplings of the amplifier, and the checks of every drawn block
- doc/flow.rst: the sequencer's OpenROAD flow, its settings and its figures
- doc/datasheet.rst: the channel's datasheet for a chip integrator
- doc/shared.rst: the shared column of four-photodiode pixels, its read sequence in both modes, its figures and what is not modelled
- doc/model.rst: the channel model, its parameters and block runs, and its long records
- doc/curves.rst: the datasheet curves, with the runs that made them
