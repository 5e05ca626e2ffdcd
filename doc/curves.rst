Datasheet curves
================

The channel integrates each pixel's photocurrent on its 410 fF photodiode and reads the drop of
the node through the source follower and the capacitive-feedback amplifier at 10x or 1x. The
curves below are drawn from runs of this project at the typical corner. ``make curves`` makes both
pictures, one simulation at a time, and each script prints the run folder that it read.

.. list-table::
   :header-rows: 1

   * - Picture
     - Make target
     - Command run
     - Corner
     - Source
   * - doc/transfer.png
     - ``make transfer``
     - ``signoff sim signoff/ductreadout.toml readout --corner tt``
     - tt, 3.3 V, 27 C
     - extracted core, amplifier and level shifters, and the model
   * - doc/dark_sweep.png
     - ``make dark-sweep``
     - ``signoff sim review/extracted.toml dark_sweep --corner tt --at temp=85``
     - tt, 3.3 V, 85 C
     - extracted core

Output against photocurrent
---------------------------

The readout bench runs the whole channel with its sequencer in d_cosim: a flush frame, a 10x frame
and a 1x frame of 250 cycles, with pixel k lit by 0.17 k nA. The integration window is 23.2 us.
scripts/plot_transfer.py takes VCM less OUT at each sample from the run and sets the model's read
of the same pixel, current and window beside it. The markers are the transistor reads and the
lines are the model.

The model's parameters come from the model bench at tt (``signoff sim signoff/ductreadout.toml
model --corner tt``), which simulates the blocks on the extracted core, amplifier and level
shifters. ``make transfer`` reads
them from model/parameters/tt.json, which ``make parameters`` writes, and stops before the readout
when that file is missing.

The difference is the model's read less the transistors', in percent of full scale (1 V at 10x,
0.3 V at 1x).

.. list-table::
   :header-rows: 1

   * - Pixel
     - Iph (nA)
     - 10x transistors (mV)
     - 10x model (mV)
     - 10x difference (% FS)
     - 1x transistors (mV)
     - 1x model (mV)
     - 1x difference (% FS)
   * - 0
     - 0
     - 0.873
     - 0.822
     - -0.005
     - 0.064
     - 0.082
     - 0.006
   * - 1
     - 0.17
     - 96.289
     - 95.656
     - -0.063
     - 9.552
     - 9.527
     - -0.008
   * - 2
     - 0.34
     - 191.716
     - 190.487
     - -0.123
     - 19.041
     - 18.971
     - -0.023
   * - 3
     - 0.51
     - 287.143
     - 285.319
     - -0.182
     - 28.530
     - 28.416
     - -0.038
   * - 4
     - 0.68
     - 382.567
     - 380.150
     - -0.242
     - 38.020
     - 37.861
     - -0.053
   * - 5
     - 0.85
     - 477.987
     - 474.981
     - -0.301
     - 47.508
     - 47.305
     - -0.068
   * - 6
     - 1.02
     - 573.403
     - 569.811
     - -0.359
     - 56.998
     - 56.750
     - -0.083
   * - 7
     - 1.19
     - 668.819
     - 664.642
     - -0.418
     - 66.487
     - 66.194
     - -0.098
   * - 8
     - 1.36
     - 764.247
     - 759.470
     - -0.478
     - 75.976
     - 75.638
     - -0.113
   * - 9
     - 1.53
     - 859.610
     - 854.297
     - -0.531
     - 85.464
     - 85.083
     - -0.127

The output is linear in photocurrent at both gains. The model reads low by a share that grows with
the signal, to 0.53% of full scale at 10x and 0.13% at 1x for pixel 9. The specification asks for
2% at 10x. The transistor reads of this table and of doc/transfer.png come from ``make readout`` in
a fresh clone of fb6a594 (the command of the table above), and the model from
model/parameters/tt.json of the same commit.

Dark leakage against pixel level
--------------------------------

The dark bench holds pixel 3's node with a voltage source while its reset gate sits at 0 V and the
pixel is not selected, and reads the node current from operating points at 85 C. The CI bench
holds two levels (1.22 V and 1.56 V, the top of VRST's range). The review bench dark_sweep holds
nine, from 1.20 V to 1.60 V in steps of 50 mV, each with VPW at 1.18 V and 1.22 V.
scripts/plot_dark.py plots the leakage and the drift against the level. The table below and
doc/dark_sweep.png come from ``make dark-sweep`` on commit 9dcb712, on the extracted core with the
pix diffusion's far corners cut.

- Physical leakage is the reset transistor's current at its pix terminal plus the follower's gate
  current, taken from the device model's outputs.
- Raw leakage is the current of the holding source. It also counts the fixed 1e-15 S that the MOS
  model places between drain and source, which is no physical leakage (about -0.35 fA at 1.20 V,
  where the node is 0.35 V below VRST).
- Drift is the physical leakage over the node capacitance from a 1 kHz AC run (about 422 fF).
  Current out of the node counts positive, so a positive drift lowers the node as light does.

.. list-table::
   :header-rows: 1

   * - Level (V)
     - VPW (V)
     - Physical (fA)
     - Raw (fA)
     - Node (fF)
     - Drift (mV/s)
     - Raw drift (mV/s)
   * - 1.20
     - 1.18
     - 0.096
     - -0.262
     - 422.6
     - 0.226
     - -0.621
   * - 1.25
     - 1.18
     - 0.244
     - -0.061
     - 422.5
     - 0.578
     - -0.145
   * - 1.30
     - 1.18
     - 0.347
     - 0.091
     - 422.4
     - 0.821
     - 0.216
   * - 1.35
     - 1.18
     - 0.437
     - 0.223
     - 422.3
     - 1.034
     - 0.529
   * - 1.40
     - 1.18
     - 0.521
     - 0.355
     - 422.2
     - 1.234
     - 0.841
   * - 1.45
     - 1.18
     - 0.601
     - 0.487
     - 422.0
     - 1.424
     - 1.154
   * - 1.50
     - 1.18
     - 0.679
     - 0.612
     - 421.8
     - 1.609
     - 1.451
   * - 1.55
     - 1.18
     - 0.754
     - 0.730
     - 421.5
     - 1.790
     - 1.731
   * - 1.60
     - 1.18
     - 0.829
     - 0.848
     - 421.1
     - 1.969
     - 2.013
   * - 1.20
     - 1.22
     - -0.141
     - -0.491
     - 422.6
     - -0.334
     - -1.163
   * - 1.25
     - 1.22
     - 0.133
     - -0.186
     - 422.5
     - 0.314
     - -0.440
   * - 1.30
     - 1.22
     - 0.267
     - -0.006
     - 422.4
     - 0.631
     - -0.013
   * - 1.35
     - 1.22
     - 0.366
     - 0.147
     - 422.3
     - 0.866
     - 0.348
   * - 1.40
     - 1.22
     - 0.454
     - 0.293
     - 422.2
     - 1.075
     - 0.693
   * - 1.45
     - 1.22
     - 0.537
     - 0.431
     - 422.0
     - 1.273
     - 1.022
   * - 1.50
     - 1.22
     - 0.617
     - 0.563
     - 421.8
     - 1.462
     - 1.335
   * - 1.55
     - 1.22
     - 0.694
     - 0.674
     - 421.5
     - 1.646
     - 1.600
   * - 1.60
     - 1.22
     - 0.769
     - 0.806
     - 421.1
     - 1.827
     - 1.914

The leakage is the reverse current of the reset's pix junction to the isolated well, and it grows
steadily with the level. Over the node's working range, from 1.2 V up to VRST (1.55 V), the
drift at 1.55 V with VPW at 1.18 V is 1.790 mV/s. The CI dark bench holds 1.56 V, the top of
VRST's range, and gives 1.826 mV/s at tt (``signoff run signoff/core.toml``), against the
specification's 2 mV/s. At 1.20 V with VPW at 1.22 V the junction is forward biased by 20 mV
and the current flows into the node.

Note that the 1.60 V points lie above VRST, which the node never reaches in operation. They give
1.969 mV/s with VPW at 1.18 V, so the bench's printed drift_mv_s of the sweep (the worst over all
nine levels) is not the CI row's figure.

The sweep runs in review/extracted.toml, which lists the core with its layout. It is kept out of
review/review.toml because listing the core there would turn the schematic core of the review
readouts into the extracted one.
