# ductreadout

ductreadout is a contact-imaging pixel column and readout channel in IHP SG13G2 for a
chemiluminescence analyzer. Ten 3T pixels and a shielded reference pixel are read by delta-reset
sampling through a pseudo-differential capacitive amplifier with a gain of 1 or 10. Level shifters
raise the 1.2 V controls of a SystemVerilog sequencer to the 3.0 to 3.6 V analog supply.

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

Every figure below is from one CI run of ``.ci/run`` in a clean clone of commit ab0b704
(`signoff run signoff/ductreadout.toml` and `signoff run signoff/core.toml`, reports in
build/signoff/ductreadout/report.json and build/signoff/core/report.json). In the channel's
configuration the core (pixels, reference pixel, dummies and column_bias) is simulated as
extracted from its layout, and the amplifier and the level shifters are schematics with estimated
wire loads and plate parasitics. That is the source "extracted core" below. signoff labels such
rows "met on the schematic" because its configuration is of kind models. The row model holds the
model against those transistors. Limits are the specification's. The corners are typical (tt, 3.3 V,
27 C), slow (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 85 C), and the dark rows run at 85 C.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| rejection (ripple.rejection_db) | at least 34 dB | 55.74 dB | 56.24 dB | 54.98 dB | extracted core | met |
| gain_10x (gain.gain_10x) | 9.7 to 10.3 | 9.933 | 9.942 | 9.923 | extracted core | met |
| read_noise (noise.read_noise_uv) | at most 300 uV | 154.8 uV | 137.2 uV | 171.7 uV | extracted core, estimate from .noise, VRST noise at its limit included | met |
| dark_drift (dark.drift_mv_s) | at most 2 mV/s at 85 C | 1.849 | 1.886 | 1.832 | extracted core, in both configurations | met |
| settling (settle.settle_ns) | at most 2000 ns | 1498 ns | 1456 ns | 1506 ns | extracted core | met |
| offset_p0 to offset_p9 (offset.offset_pK_mv) | sigma at most 4 mV | worst 0.261 mV (pixel 9), 30 samples | | | extracted core | met |
| power (power.power_mw) | at most 0.9 mW | 0.693 mW | | | extracted core | met |
| function_typical (readout.pixels_ok) | at least 20 | 20 | | | extracted core with the sequencer | met |
| function (readout.pixels_ok) | at least 20 | 20 | 20 | 20 | extracted core with the sequencer | met |
| stability (stability.phase_margin_deg) | at least 60 deg | 78.85 deg | 81.31 deg | 76.22 deg | extracted core | met |
| startup (startup.startup_us) | at most 10 us | 0.21 us | 0.405 us | 0.21 us | extracted core | met |
| model (model.error_fs_pct) | at most 2% | 0.370% | 0.290% | 0.447% | model against the extracted core | met |
| logic_bench (logic.bench_failures) | 0 | 0 | | | RTL in Icarus, one run | met |
| logic_reset (logic.unknown_outputs) | 0 | 0 | | | RTL in Icarus, one run | met |
| flow_violations (flow.violations) | 0 | 0 | | | OpenROAD flow of the sequencer, one run | met |
| flow_setup_slow, flow_setup_fast (flow.setup_slack_slow_ns, flow.setup_slack_fast_ns) | at least 0 ns | 77.04 ns (slow), 78.54 ns (fast) | | | OpenROAD flow, 5% derate | met |
| flow_hold_slow, flow_hold_fast (flow.hold_slack_slow_ns, flow.hold_slack_fast_ns) | at least 0 ns | 0.277 ns (slow), 0.116 ns (fast) | | | OpenROAD flow, 5% derate | met |
| rejection_stretch (stretch) | at least 46 dB | 55.74 dB | 56.24 dB | 54.98 dB | extracted core | met |
| dark_drift_stretch (stretch) | at most 0.5 mV/s | 1.849 | 1.886 | 1.832 | extracted core | unmet |
| follower_gain (reported) | none | 0.9918 | 0.9920 | 0.9916 | extracted core | reported |
| reset_ktc (reported) | none | 100.3 uV | 88.4 uV | 109.5 uV | extracted core | reported |
| core_area (core.area_um2) | none | 6364.5 um2 | | | drawn core | reported |

The project's own rows in signoff/ductreadout.toml, from the same run:

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| offset_reference_dark (offset_reference_dark.offset_p0_less_rest_mv) | within 0.5 mV of zero | -0.046 mV (tt), -0.041 mV (slow), -0.049 mV (fast) | extracted core | met |
| rejection_mismatch (ripple.rejection_db, 10 mismatch samples at tt) | at least 34 dB in every sample | 55.13 to 56.62 dB | extracted core | met |

signoff/core.toml passes DRC with no error and matches in LVS, and its last line is SIGNOFF PASS.
Its planted faults are both caught in that run: fault_circuit (every reset's bulk on vss) fails
dark_drift with 6.45 to 7.98 mV/s, and fault_layout (the middle substrate taps left out) makes
the layout rule script report LU.b. The worst read of the readout bench is 1.28% of full scale from
its nominal value (fast corner), against the 10% that pixels_ok allows. The dark figure is the
physical leakage into the pixel node from the model's junction, gate and channel currents, with the
raw node current (drift_raw_mv_s) printed beside it. The kit's hv NMOS models no GIDL. The
crossings of the ranges are recorded in doc/crossings.rst.

In the channel's configuration the planted faults are caught in the same run: fault_logic (the
reference released at cycle 21 of every slot) fails logic_bench, and fault_circuit_model (a 10x
feedback capacitor of two units) fails gain_10x, which moves the model's parameter gain_10x from
9.93 to about 4.98. The sequencer synthesises to 866 cells of sg13g2_stdcell (doc/flow.rst).

Every part is built. `signoff/pending`, which CI prints, holds one row of the project's own: the
stretch row dark_drift_stretch (0.5 mV/s), missed at 1.832 to 1.886 mV/s on the extracted core,
with its reason. A stretch row gates nothing, so it stands under a key that signoff does not judge.

## Release

`signoff run --release` was run once on each configuration, in the clean clone of commit ab0b704
after its CI run. The commits since then change documents and the benches' time-outs only; the CI
run of a clean clone of 8f5b83e also ended with SIGNOFF PASS on both configurations, and the
characteristics table typed out from its values equals the one from ab0b704. Both release runs end
with SIGNOFF PASS, and no row keeps either from passing:

| Configuration | Verdict | Checks |
|---|---|---|
| signoff/ductreadout.toml | SIGNOFF PASS | lock, spec (30 of 30 rows) and faults (2 of 2) passed, the Liberty checks are not applicable |
| signoff/core.toml | SIGNOFF PASS | lock, pex, lvs, drc, spec (2 of 2) and faults (2 of 2) passed |

The stretch row dark_drift_stretch stays missed (1.832 to 1.886 mV/s against 0.5 mV/s) and is
printed as a note, since a stretch row gates nothing. Its row in signoff/pending was added after
these runs. signoff does not judge a row under the project's own key, and a run of
signoff/core.toml with and without --release gave SIGNOFF PASS with that row in place.

## Blocks

| Block | File | Ports |
|---|---|---|
| pixel | spice/pixel.sp | pix rst sel col vrst vpw vss |
| column_bias | spice/column_bias.sp | ibias colsig colref vbp vbpc vdda vss |
| amplifier | spice/amplifier.sp | colsig colref out vcm az azb gain gainb vbp vbpc vdda vss |
| level_shifter | spice/level_shifter.sp | in out outb vddd vdda vss |
| core | spice/core.sp | pd0..pd9 pdref rst0..rst9 sel0..sel9 rstref selref colsig colref vrst vpw ibias vbp vbpc vdda vss |
| ductreadout | spice/ductreadout.sp | pd0..pd9 pdref rst0..rst9 sel0..sel9 rstref selref az gain vrst vpw vcm ibias out vdda vddd vss |
| sequencer | rtl/sequencer.sv | clk rst_n enable gain10 frame_cycles[31:0], sel[9:0] rst_pix[9:0] sel_ref rst_ref az gain sample pixel[3:0] valid |

The sizes come from gm/ID tables that `make sizing` sweeps from the kit's hv devices at the three
corners (sizing/gmid.py, written to build/gmid/). `make levels` checks the reset headroom and the
follower and column-source levels against them.

## Layout

Every analog block is drawn by a gdstk script in layout/, which also makes its picture below: the
core (ten pixels, the reference pixel, three dummy pixels and column_bias) by layout/core.py, the
amplifier by layout/amplifier.py with its OTA from layout/ota.py, and the level shifter by
layout/level_shifter.py. `make layout` writes build/gds/. The channel's top level (VRST and VCM
decoupling, output load, wiring between the blocks) is not drawn and keeps estimated wire loads.
doc/layout.rst gives the floor plans, the reset well's pockets and the extracted couplings of the
amplifier.

![core layout, made by layout/core.py](layout/core.png)
![amplifier layout, made by layout/amplifier.py](layout/amplifier.png)
![level shifter layout, made by layout/level_shifter.py](layout/level_shifter.png)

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
| `make test` | unit tests, the pending list, the two-pixel cell, the layout rule script on every drawn block, and `signoff run` on signoff/ductreadout.toml, signoff/core.toml, signoff/amplifier.toml and signoff/level_shifter.toml |
| `make sizing`, `make levels` | gm/ID tables and the level check |
| `make sequencer-check` | the self-checking sequencer testbench in Icarus |
| `make flow` | the sequencer through the kit's OpenROAD flow at the slow and fast corners, outputs in build/flow/ |
| `make layout` | draws the core, the amplifier and the level shifter into build/gds/ and writes their pictures in layout/ |
| `make twopixel` | DRC and LVS of the two-pixel test cell, whose two resets sit in two pockets of one isolated well on vpw |
| `make rules` | layout/rules.py measures LU.b, the wide-metal spacings and NBL.d on every drawn block and fails on any violation |
| `make review` | runs outside CI: readouts with frames of 500 cycles and with a dark pixel beside an overexposed one, the dark bench with VPW open, and the VPW current with VPW up first and VDDA falling first |
| `make crossings` | each block's shortest bench once at the crossings of the ranges, outside CI, printed output in build/crossings/ |
| `make parameters` | the model bench at tt, slow and fast, and its parameter files in model/parameters/ for the long records |
| `make injection` | from the model and the committed parameter file of tt, outside CI: the read of a dark pixel that collects 1e-6 and 1e-4 of an overexposed neighbour's 50 nA clamp current through a 1 s frame at 85 C |
| `make linearity`, `make integration` | long records from the model and the committed parameter file of tt (`RECORD_CORNER=slow` for another corner), outside CI: deviation from a straight line at both gains, and dark and lit reads from 1 ms to 60 s at 27 C and 85 C, with doc/linearity.png and doc/integration.png |
| `make curves` | the datasheet curves in doc/: output against photocurrent at both gains with the model (`make transfer`, needs model/parameters/tt.json), and dark leakage against pixel level at 85 C on the extracted core (`make dark-sweep`) |

In a fresh clone a new user first runs `python3 -m pip install -r requirements.txt` and then
`make readout`, which builds the sequencer and the three layouts that it simulates. In a fresh clone
of fb6a594 it took 1833 s of wall time (31 minutes, one other simulation running beside it) and
read all 20 pixels within 0.62% of full scale.

Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, the
run ends with SIGNOFF OPEN.

## Documents

- doc/design_review.rst: the review cases, their fixes and the runs that cover them
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/crossings.rst: the stability, level-shifter, dark and gain benches at the crossings of the ranges
- doc/layout.rst: floor plan, isolated p-well and checks of the drawn core
- doc/flow.rst: the sequencer's OpenROAD flow, its settings and its figures
- doc/datasheet.rst: the channel's datasheet for a chip integrator
- doc/model.rst: the channel model, its parameters and block runs, and its long records
- doc/curves.rst: the datasheet curves, with the runs that made them
