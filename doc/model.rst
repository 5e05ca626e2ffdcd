Channel model
=============

The channel model (model/ductreadout.py) gives the read of a pixel, VCM less OUT at the sample,
from the photocurrent, the integration time and the gain setting. Its parameters come from block
runs of one corner, which the model bench (benches/model.py, the bench ``model`` of the channel's
signoff configuration) simulates with the core, the amplifier and the level shifters extracted
from their layouts. The same bench then reads the ten pixels at 10x through the
transistors and holds the model to them within 2% of full scale, which is the specification's
limit. The model serves the records that are too long for a transistor run.

Equation
--------

A pixel's node falls by a swing dV that takes the charge of the photocurrent and of the dark
leakage over the integration T:

.. math::

   C_0\,\Delta V + \tfrac{1}{2} C_1\,\Delta V^2 = (I_{ph} + D\,C_0)\,T

where D is the dark drift of the node in V/s. The follower passes this swing to the column with
the gain g_f that the gain run measured over a step dV_s, bent by its curvature k, and the
amplifier multiplies the column step and the pixel's column-referred offset V_os by the closed-loop
gain G of the setting:

.. math::

   \mathrm{read} = \min\left(G \left[ g_f \left(1 + k (\Delta V - \Delta V_s)\right) \Delta V
   + V_{os} \right],\ V_{FS}\right)

Full scale V_FS is 1 V at 10x and 0.3 V at 1x. The output noise is
G sqrt(v_read^2 + (g_f v_kTC)^2), with the read noise and one reset's kT/C, because delta-reset
sampling holds the pixel at VRST for the reset level and only the signal level carries the kT/C of
the release before it. The supply error is the 10x ripple gain times the ripple amplitude at either
gain, because the 1x loop has the larger feedback factor and puts less ripple on OUT.

Parameters
----------

A parameter file (model/parameters/CORNER.json) holds one corner. ``make parameters`` writes the
files of tt, slow and fast from the model bench, and the model refuses a file of another corner
and any file with a missing, unknown or non-numeric field.

=========================  ==============================================  ==========================================
Parameter                  Meaning                                         Block run
=========================  ==============================================  ==========================================
gain_10x, gain_1x          OUT over column step                            gain bench, pixel 0 at both gains
follower_gain              column step over pixel step                     gain bench, 10x slot
follower_step_v            pixel step of that measurement                  gain bench, 10x slot
node_cap_f                 charge over node swing at the start of a ramp   gain bench with 16 nA on pixel 0
node_cap_slope_f_v         change of node capacitance with swing           gain bench with 16 nA on pixel 0
follower_curvature         relative change of follower gain with swing     gain bench with 16 nA on pixel 0
offset_column_mv           zero-light read of each pixel over gain_10x     offset deck with shifters, lead-in
read_noise_uv              column-referred read noise                      noise bench (estimate from .noise)
reset_ktc_uv               one reset's kT/C at the node                    noise bench
dark_drift_mv_s            worst node drift at the corner's temperature    dark bench at the corner's temperature
dark_drift_85c_mv_s        worst node drift at 85 C                        dark bench at 85 C
ripple_gain_10x            OUT amplitude over VDDA amplitude at 1 MHz      ripple bench, four phases
=========================  ==============================================  ==========================================

The ramp run fits the known charge of 16 nA against the node swing from 1 us after the release
to 0.2 us before the next reset, about 0.3 V. The offset run (benches/offset.sp, the 24 level
shifters in place) starts its read frame from a lead-in of ten 6-cycle slots, so each pixel
integrates over a window of its own. The offsets are stored less the dark drift over each pixel's
window, so that the model does not count that drift twice. The model bench runs its readout
beside its block runs, two single-threaded ngspice runs at a time.

Integration window
------------------

Pixel k integrates from the fall of its reset at cycle RESET_OFF of its slot to the clamp at cycle
CLAMP of its slot in the next frame (ductreadout architecture, section Read sequence). The model
reads CLAMP, RESET_OFF and SLOT_CYCLES from the localparams of the sequencer RTL (rtl/sequencer.sv),
so a change of the slot moves the window with it:

.. math::

   T = (\mathrm{frame\_cycles} - (\mathrm{RESET\_OFF} - \mathrm{CLAMP})) \times 100\ \mathrm{ns}

With CLAMP at 3 and RESET_OFF at 21, a frame of 250 cycles gives 23.2 us. A frame shorter than
ten slots is refused, and so is a sequencer source in which one of the three localparams cannot be
read as a number.

Agreement with the transistors
------------------------------

The model bench reads the ten pixels at 10x through the transistors in a flush frame and one
250-cycle frame, with pixel k lit by 0.17 k nA, and sets the model's read of each beside it. The
worst difference, from ``make parameters`` (the bench model at each corner), is:

======  ==================  ===========  =============  ===========
Corner  error_fs_pct        Worst pixel  gain_10x       node_cap_f
======  ==================  ===========  =============  ===========
tt      0.370               9            9.9327         412.8 fF
slow    0.290               9            9.9422         412.8 fF
fast    0.447               9            9.9228         412.8 fF
======  ==================  ===========  =============  ===========

The model reads low by a share that grows with the signal. The readout deck of the model bench at
tt was run once more outside CI, with pd1, pd8 and both columns saved as well. Between pixels 1
and 8 of the 10x frame, OUT moved 9.874
times the node swing, while the gain run gives 9.851 (gain_10x times follower_gain), and the node
swing per charge gives 412.0 fF, while the ramp run gives 412.8 fF. The two differences of about
0.2% each are the ones the block runs of a single pixel do not see, and together they account for
the difference at pixel 9.

What the model leaves out
-------------------------

- The reads carry no noise. The noise is given as an rms figure beside them.
- The model bench runs without mismatch, so the offsets are the systematic ones of the extracted
  core (the end pixels differ from the rest) and hold none of the random spread of the offset row.
- Dark drift is known only at the corner's temperature and at 85 C, and it is taken as the worst
  case of the dark bench at every node level, although junction leakage changes with the reverse
  bias of the node.
- The reference pixel is taken to cancel exactly. Its drift over the 7 cycles before each clamp is
  not counted.
- The amplifier is linear up to full scale, where the read is clipped. Its settling, its slewing
  and the node's floor at 1.2 V do not appear.
- The 1x ripple is the 10x figure, as above.

Long records
------------

Both records use the committed parameter file of a corner (tt unless ``RECORD_CORNER`` is set),
run in seconds and fail when that file is missing. The results below were made with
model/parameters/tt.json, which ``make parameters`` wrote from the model bench at tt on the
extracted core, amplifier and level shifters. They and the figures are refreshed by running the
two commands again after ``make parameters``.

Linearity
~~~~~~~~~

``make linearity`` sweeps the photocurrent of pixel 4 in 101 steps from zero to the current at
which the read reaches full scale, at both gains with a 250-cycle frame. It fits one least-squares
line through all the points at each gain and prints the largest distance of a read from that line,
as a share of full scale:

====  ==================  ===============  ===========
Gain  Full-scale current  Worst deviation  At
====  ==================  ===============  ===========
10x   1.791 nA            -0.0003 % FS     0 nA
1x    5.399 nA            -0.0010 % FS     0 nA
====  ==================  ===============  ===========

The bow comes from the follower's curvature and the slope of the node capacitance that the ramp
run measures, and it is three times larger at 1x because the node swings three times as far. Both
are small, so the model is straight to within 0.001% of full scale (0.0010% at 1x). The record holds only the bends
that the model has parameters for. The amplifier's own nonlinearity up to full scale is not in it.

.. figure:: linearity.png

   Deviation from the best-fit line at both gains, from the model with the parameter file of the
   tt model run, made by ``make linearity``.

Long integration
~~~~~~~~~~~~~~~~

``make integration`` reads pixel 4 at 10x, dark and under 1.3 fA, over integrations from 1 ms to
60 s at the corner's temperature (27 C at tt) and at 85 C, with the model's dark drift and the clip
at full scale. The photocurrent is chosen to take the read close to full scale at 30 s at 27 C. It
prints the reads in mV and the integration at which each read reaches full scale:

===========  =========  ========  =========  ========
Integration  Dark 27 C  Lit 27 C  Dark 85 C  Lit 85 C
===========  =========  ========  =========  ========
1 ms         0.82       0.86      0.84       0.87
10 ms        0.84       1.15      1.00       1.32
100 ms       0.98       4.11      2.64       5.76
1 s          2.41       33.67     18.95      50.21
10 s         16.73      329.30    182.08     494.66
30 s         48.53      986.26    544.60     1000.00
60 s         96.24      1000.00   1000.00    1000.00
Full scale   > 60 s     30.42 s   55.13 s    20.23 s
===========  =========  ========  =========  ========

At 27 C the dark drift takes 10% of the 10x range in 60 s. At 85 C it alone fills the range in
about 55 s, and it brings the lit pixel to full scale at 20.2 s instead of 30.4 s. At 85 C the
longest useful 10x integration is therefore set by the dark drift, not by the light.

.. figure:: integration.png

   Dark and lit reads at 10x over the integration time at 27 C and 85 C, from the model with the
   parameter file of the tt model run, made by ``make integration``.

Shared column
-------------

model/ductreadout.py holds the shared column as SharedColumn. A photodiode's own drop is its
charge over its capacitance, and sn takes a share of it: one share gain for a full-mode read and
another for a binned read of four photodiodes, whose drops are averaged. The read is the chain
gain from sn to OUT times sn's drop. The short-column bench (benches/shared.py) takes the two share
gains and the photodiode's capacitance from a block run of one shared pixel with a known charge of
20 fC on one photodiode and on four, and the chain gain from a read of slot 0 with half of full
scale on photodiode a of pixel 0. The model is then held to the short column's other full-mode
reads and both binned reads at 10x by the shared configuration's row model (at most 2% of full
scale, the project's own limit). The ratio of the two share gains is the 4 (Cpd + Csn) / (4 Cpd +
Csn) of the binned-accuracy row.
