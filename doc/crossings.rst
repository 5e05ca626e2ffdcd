Crossings of the ranges
=======================

The channel's CI corners move process, supply and temperature together. The slow corner is ss at
3.0 V and -40 C with wcs passives, and the fast corner is ff at 3.6 V and 85 C with bcs passives.
The specification's
ranges also allow the crossings of these, where a block can lose headroom or speed that no CI
corner shows. ``make crossings`` runs each block's shortest bench once at four crossings, outside
CI. Every analog block is simulated as extracted from its layout, as in the channel's CI
configuration: the core (pixels, reference pixel, dummies and column bias), the amplifier and the
level shifters. The channel's top-level wiring keeps its estimated loads. The figures below come
from one run of ``make crossings`` on commit fb6a594 with the time-outs of review/crossings.toml
raised (design failures, section Crossings' gain bench past its time-out with the drawn
amplifier).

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
crossing, one simulation at a time, and keeps the printed output and each run's CPU and wall time in
build/crossings/. The whole target took 907.5 s of CPU time and 899 s of wall time, of which the
gain bench took 718 s.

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

The architecture asks for no static current in the level shifter. The rows hold it to 100 nA a shifter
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

Amplifier
~~~~~~~~~

Extracted amplifier on the extracted core, ``signoff sim review/crossings.toml stability --corner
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
     - 81.42
     - 98.28
     - 94.97
     - 81.42
     - met
   * - fast_hot_low
     - 74.42
     - 93.30
     - 93.16
     - 74.42
     - met
   * - slow_mos_fast_passives
     - 75.68
     - 93.76
     - 94.00
     - 75.68
     - met
   * - fast_mos_slow_passives
     - 78.88
     - 96.82
     - 94.04
     - 78.88
     - met

The autozero loop is the worst of the three everywhere, as at the CI corners. The lowest margin
is at fast_hot_low, 74.42 deg, 1.3 deg below the schematic amplifier's 75.71 deg there, so the
drawn amplifier's parasitics cost little against the 60 deg row.

Level shifter
~~~~~~~~~~~~~

Extracted level shifter, ``signoff sim review/crossings.toml level_shifter --corner CROSSING``.
Delays in ns, currents in nA.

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
     - 0.964
     - 3.986
     - 2.915
     - 1.904
     - 3.986
     - 3.8e-5
     - 2.2e-6
     - met
   * - fast_hot_low
     - 0.701
     - 4.020
     - 3.546
     - 0.948
     - 4.020
     - 0.261
     - 0.052
     - met
   * - slow_mos_fast_passives
     - 1.004
     - 4.439
     - 3.349
     - 1.918
     - 4.439
     - 2.9e-5
     - 2.2e-6
     - met
   * - fast_mos_slow_passives
     - 0.626
     - 3.396
     - 2.992
     - 0.879
     - 3.396
     - 0.335
     - 0.052
     - met

The shifter flips at VDDD 1.08 V with VDDA 3.6 V at -40 C (slow_cold_high) in 3.99 ns, so the
latch's pull-downs win against the pull-ups there. The slowest edge at every crossing is out
falling, 4.44 ns at worst against 20 ns. Note that the cold currents lie far below the simulator's
default current tolerance of 1 pA, so they show only that no current flows.

Core (dark drift)
~~~~~~~~~~~~~~~~~

Extracted core with every reset NMOS in a pocket of the isolated well on vpw, ``signoff sim
review/crossings.toml dark --corner CROSSING``. The row holds the bench at 85 C at every crossing,
so the two cold crossings run hot here. VRST and the held node sit at 1.56 V, the top of VRST's
range.

.. list-table::
   :header-rows: 1

   * - Crossing
     - drift_mv_s
     - drift_raw_mv_s
     - Worst pixel level
     - Worst VPW
     - dark_drift (at most 2 mV/s)
   * - slow_cold_high
     - 1.861
     - 1.848
     - 1.56 V
     - 1.18 V
     - met
   * - fast_hot_low
     - 1.810
     - 1.780
     - 1.56 V
     - 1.18 V
     - met
   * - slow_mos_fast_passives
     - 1.861
     - 1.848
     - 1.56 V
     - 1.18 V
     - met
   * - fast_mos_slow_passives
     - 1.810
     - 1.780
     - 1.56 V
     - 1.18 V
     - met

The figure follows the MOS corner alone and does not move with VDDA or the passives. It is set by
the reset's pix junction at the top of VRST's range with VPW at the low end of its tolerance. The
margin is 0.139 mV/s, 7%.

Column (gain)
~~~~~~~~~~~~~

Extracted core, amplifier and level shifters, ``signoff sim review/crossings.toml gain --corner
CROSSING``. follower_gain and column_source_vds_v are reported and have no limit. signoff prints
these rows as "met on the schematic" because the configuration is of kind models; the netlist it
simulates holds the extracted cells.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_10x
     - gain_1x
     - follower_gain
     - column_source_vds_v
     - gain_10x (9.7 to 10.3)
   * - slow_cold_high
     - 10.025
     - 0.9968
     - 0.9910
     - 1.192 V
     - met
   * - fast_hot_low
     - 10.006
     - 0.9981
     - 0.9910
     - 0.836 V
     - met
   * - slow_mos_fast_passives
     - 10.011
     - 0.9987
     - 0.9913
     - 0.592 V
     - met
   * - fast_mos_slow_passives
     - 10.016
     - 0.9960
     - 0.9909
     - 1.436 V
     - met

The least voltage across the signal column source is at slow_mos_fast_passives, 0.592 V, well
above the 0.35 V that the column source needs. The gain at 10x lies within 0.2% of 10 at every
crossing, since both Cf units are drawn 5 fF small for their extracted wiring.

Summary
-------

No block stopped working and no row was missed at any crossing. The only slim margin is the dark
drift, 1.861 mV/s against 2 mV/s. It follows the MOS corner alone, so the crossings add no case
beyond the CI corners.

What was not run
----------------

- The readout, ripple, noise, settle, offset, power and start-up benches were not run at the
  crossings.
- Each bench ran once with the fixed seed and no mismatch samples.
- The dark row was not run at -40 C, because it is defined at 85 C.
- The sequencer was not simulated. The level shifter's input came from a stdcell buffer at VDDD.
- The first run of this target stopped the gain bench at slow_cold_high and
  slow_mos_fast_passives after its 3 minutes; only the second run, with the time-outs raised, is
  recorded here.
