Crossings of the ranges
=======================

The channel's CI corners move process, supply and temperature together. The slow corner is ss at
3.0 V and -40 C with wcs passives, and the fast corner is ff at 3.6 V and 85 C with bcs passives.
The specification's
ranges also allow the crossings of these, where a block can lose headroom or speed that no CI
corner shows. We ran each block's shortest bench once at four crossings, outside CI. The core
(pixels, reference pixel and column bias) is simulated as extracted from its layout, as in the
channel's CI configuration. The amplifier and the level shifters are schematics with estimated
wire loads and plate parasitics.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDDA
     - VDDD
     - Temperature
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 3.6 V
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 3.0 V
     - 1.32 V
     - 85 C
     - bcs
   * - slow_mos_fast_passives
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - bcs
   * - fast_mos_slow_passives
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - wcs

The two crossings of passives against transistors take the supplies and temperature of the slow
and the fast corner. The kit's HBT setting follows the MOS side, and it has no effect because the
channel contains no HBT.

How the figures were made
-------------------------

The configuration review/crossings.toml has these four crossings as its corners, the same library
and simulator options as the channel's CI configuration, four benches and their rows. ``make
crossings`` runs ``signoff sim review/crossings.toml BENCH --corner CROSSING`` for every bench and
crossing, one simulation at a time, and keeps the printed output in build/crossings/. The whole
target took 234 s of CPU time on the extracted core.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Source of the limit
   * - stability
     - stability.phase_margin_deg
     - at least 60 deg
     - the specification's stability row
   * - gain_10x
     - gain.gain_10x
     - 9.7 to 10.3
     - the specification's binding rows
   * - dark_drift
     - dark.drift_mv_s, at 85 C
     - at most 2 mV/s
     - the specification's binding rows
   * - level_shifter_delay
     - level_shifter.delay_ns
     - at most 20 ns
     - ductreadout architecture, section Blocks
   * - level_shifter_static_vdda, level_shifter_static_vddd
     - level_shifter.static_vdda_na, level_shifter.static_vddd_na
     - at most 100 nA
     - ductreadout architecture, section Blocks (no static current)

The architecture asks for no static current in the level shifter. We hold it to 100 nA a shifter
in either settled state, which passes leakage and fails any contention, because a latch whose
pull-down fights its pull-up draws tens of microamps.

The level-shifter testbench drives in from a kit sg13g2_buf_1 on a supply of its own at VDDD, so
that VDDD carries only the shifter's current, and loads out and outb with 0.3 pF each. The input
rises at 20 ns and falls at 120 ns. Each delay runs from in at VDDD/2 to out or outb at VDDA/2,
and an output that crosses the wrong way first fails the run. The supply currents are averaged
from 95 to 118 ns (input high) and from 195 to 218 ns (input low), and the run fails if any of the
three signals crosses its threshold inside either window. The figure is the larger of the two.

Results
-------

Amplifier (ota and feedback)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Schematic amplifier on the extracted core, ``signoff sim review/crossings.toml stability --corner
CROSSING``. Phase margins in degrees.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Autozero
     - 1x
     - 10x
     - phase_margin_deg
     - stability (at least 60)
   * - slow_cold_high
     - 82.28
     - 100.51
     - 96.84
     - 82.28
     - met
   * - fast_hot_low
     - 75.71
     - 96.01
     - 95.12
     - 75.71
     - met
   * - slow_mos_fast_passives
     - 77.24
     - 96.84
     - 96.16
     - 77.24
     - met
   * - fast_mos_slow_passives
     - 79.67
     - 98.81
     - 95.74
     - 79.67
     - met

The autozero loop is the worst of the three everywhere, as at the CI corners. The lowest margin
is at fast_hot_low, 75.71 deg, so the low supply at the fast process costs little against the
60 deg row.

Level shifter
~~~~~~~~~~~~~

Schematic, ``signoff sim review/crossings.toml level_shifter --corner CROSSING``. Delays in ns,
currents in nA.

.. list-table::
   :header-rows: 1

   * - Crossing
     - out rise
     - out fall
     - outb fall
     - outb rise
     - delay_ns
     - VDDA static
     - VDDD static
     - Rows
   * - slow_cold_high
     - 1.079
     - 3.736
     - 2.814
     - 1.863
     - 3.736
     - 2.3e-5
     - 1.1e-6
     - met
   * - fast_hot_low
     - 0.726
     - 3.869
     - 3.398
     - 0.931
     - 3.869
     - 0.216
     - 0.043
     - met
   * - slow_mos_fast_passives
     - 1.107
     - 4.134
     - 3.201
     - 1.863
     - 4.134
     - 1.5e-5
     - 1.1e-6
     - met
   * - fast_mos_slow_passives
     - 0.646
     - 3.263
     - 2.855
     - 0.856
     - 3.263
     - 0.294
     - 0.043
     - met

The shifter flips at VDDD 1.08 V with VDDA 3.6 V at -40 C (slow_cold_high) in 3.74 ns, so the
latch's pull-downs win against the pull-ups there. The slowest edge at every crossing is out
falling. Note that the cold currents lie far below the simulator's default current tolerance of
1 pA, so they show only that no current flows.

Core (dark drift)
~~~~~~~~~~~~~~~~~

Extracted core with every reset NMOS in the isolated well on vpw, ``signoff sim
review/crossings.toml dark --corner CROSSING``. The row holds the bench at 85 C at every crossing, so the two cold crossings run hot
here.

.. list-table::
   :header-rows: 1

   * - Crossing
     - drift_mv_s
     - drift_raw_mv_s
     - Worst pixel level
     - Worst VPW
     - dark_drift (at most 2 mV/s)
   * - slow_cold_high
     - 1.886
     - 1.855
     - 1.55 V
     - 1.18 V
     - met
   * - fast_hot_low
     - 1.832
     - 1.787
     - 1.55 V
     - 1.18 V
     - met
   * - slow_mos_fast_passives
     - 1.886
     - 1.855
     - 1.55 V
     - 1.18 V
     - met
   * - fast_mos_slow_passives
     - 1.832
     - 1.787
     - 1.55 V
     - 1.18 V
     - met

The figure follows the MOS corner alone and does not move with VDDA or the passives. It is set by
the reset's pix junction at VRST with VPW at the low end of its tolerance, as the architecture
predicts (about 1.85 mV/s). The margin is 6%.

Column (gain)
~~~~~~~~~~~~~

Extracted core with the schematic amplifier and level shifters, ``signoff sim
review/crossings.toml gain --corner CROSSING``. follower_gain and column_source_vds_v are reported
and have no limit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_10x
     - gain_1x
     - follower_gain
     - column_source_vds_v
     - gain_10x (9.7 to 10.3)
   * - slow_cold_high
     - 9.926
     - 0.9960
     - 0.9918
     - 1.192 V
     - met
   * - fast_hot_low
     - 9.942
     - 0.9974
     - 0.9918
     - 0.836 V
     - met
   * - slow_mos_fast_passives
     - 9.945
     - 0.9978
     - 0.9922
     - 0.592 V
     - met
   * - fast_mos_slow_passives
     - 9.922
     - 0.9955
     - 0.9914
     - 1.436 V
     - met

The least voltage across the signal column source is at slow_mos_fast_passives. It equals the
0.592 V that the same bench gave at the slow corner of the CI configuration on the schematic
core, so the passives do not move it, and it is well above the 0.35 V that the column source
needs.

Summary
-------

No block stopped working and no row was missed at any crossing. The only slim margin is the dark
drift, 1.886 mV/s against 2 mV/s. It follows the MOS corner alone, so the crossings add no case
beyond the CI corners.

What was not run
----------------

- The readout, ripple, noise, settle, offset, power and start-up benches were not run at the
  crossings.
- The level-shifter figures are from its schematic. An earlier round on the schematic core, before
  the core was drawn, gave the same rows met, within 0.01 mV/s, 0.2 deg and 0.002 of these figures.
- Each bench ran once with the fixed seed and no mismatch samples.
- The dark row was not run at -40 C, because it is defined at 85 C.
- The sequencer was not simulated. The level shifter's input came from a stdcell buffer at VDDD.
