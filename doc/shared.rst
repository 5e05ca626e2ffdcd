Shared column
=============

The shared column puts four photodiodes, two by two, on one reset, one follower and one select, so a
column of ten shared pixels covers a 2 by 20 array of photodiodes with the readout of the 3T column.
It is read photodiode by photodiode (full mode, 40 reads a frame) or binned (10 reads a frame, each
from the four photodiodes of one pixel together). It reuses column_bias, the amplifier and the level
shifter of the 3T channel, which stays as it is. The shared pixel and its column are schematics with
wire-load estimates; the amplifier, the level shifters and their detectors are simulated as
extracted from their layouts. Two shared pixels are drawn as a test cell (layout notes, section
Shared pixel pair).

Shared pixel
------------

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Bulk
     - Reason
   * - xtransfera to xtransferd (sg13_hv_nmos)
     - 0.3 / 0.45
     - vpw, a pocket each
     - the smallest photodiode diffusion that holds a contact, as the 3T reset, so an off switch
       holds VGS of -1.2 V or less from the photodiode and the photodiode's junction sees almost
       no bias
   * - xreset (sg13_hv_nmos)
     - 0.3 / 0.45
     - vpw, a pocket
     - holds sn at VRST whenever its pixel is not read, and resets a photodiode through its open
       transfer switch
   * - xfollower (sg13_hv_pmos)
     - 8 / 0.4, 2 fingers
     - its source
     - as the 3T follower, gm/ID 10 at 10 uA
   * - xselect (sg13_hv_nmos)
     - 1 / 0.45
     - substrate
     - its source at VSS would forward bias a pocket at VPW by 1.2 V

Each photodiode integrates with its transfer switch off, gate at VSS, so its dark drift is close to
that of the 3T pixel node (1.98 mV/s at worst against 1.86). sn is held at VRST by its reset except
in the first four cycles of its own reads. The share gain of one photodiode came out at 0.993 (sn of
3.0 fF), not the 0.972 that a node of 12 fF would give, because the selected follower's source
follows its gate and hides most of its gate capacitance.

Column and channel
------------------

core_shared holds the ten shared pixels, the reference shared pixel with four shielded
photodiodes, a dummy pixel at each end and one between pixel 9 and the reference, and
column_bias. Each dummy holds its nodes at VRST through its reset and open transfer switches and
is never selected. ductreadout_shared adds the amplifier and 68 level shifters (40 transfer lines,
four reference transfer lines, ten resets, ten selects, the reference's reset and select, az and
gain), in three banks of at most 24, each held at out low and outb high by a supply detector of
its own while VDDD is off, as the 3T channel's bank of 24 is. scripts/netlists.py types out
spice/core_shared.sp, spice/ductreadout_shared.sp and the benches' short column.

Read sequence
-------------

A read keeps the 3T slot of 25 cycles.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Event
   * - 0
     - sel[k] rises and rst[k] falls, so sn floats at VRST
   * - 1
     - tx of the photodiode read (full mode) or of all four (binned) rises, and the same lines of
       tx_ref
   * - 3
     - az falls (clamp)
   * - 4
     - rst[k] and rst_ref rise, resetting sn and the open photodiodes
   * - 20
     - sample
   * - 21
     - tx and tx_ref fall, which starts each photodiode's next integration
   * - 22
     - az rises

A full-mode frame is at least 1000 cycles and a binned frame at least 250. The mode input bin is
taken at a frame start, and the first frame after a change of mode runs with VALID low, because
the photodiodes' windows differ between the modes. Through the idle the reference's reset and its
four transfer switches are high, and each reference photodiode is released a fixed time before
each of its transfers, 80 cycles in full mode and 5 in binned mode, so the reference integrates
the same dark charge before every read. The sequencer's timing, its lead-in of 100 cycles and the
lengthening of full-mode idles of 1 to 75 cycles are in the sequencer notes, section Shared column
sequencer.

Figures
-------

The figures below are from the clean-clone CI run of cdafd4a (``signoff run
signoff/ductreadout_shared.toml``, report in build/signoff/ductreadout_shared/), whose benches solve
with KLU in place of Sparse 1.3 (design failures, section CPU time of the shared column). The shared pixel,
its column and the short column are schematics with wire-load estimates, and the amplifier, the
level shifters and their detectors are extracted. The short column (two shared pixels and the
reference) is driven from line sources with the extracted level shifter's levels, edges and output
resistance. Limits are the specification's where a row of the 3T channel applies, and the project's
own for function, binned accuracy, crosstalk and the model. The corners are the channel's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Run
   * - function_binned_typical, function_binned_1x_typical
     - 10 of 10 reads within 10% of full scale
     - 10 at 10x, 10 at 1x
     -
     -
     - whole channel with its sequencer, binned, a flush frame then a 10x or a 1x frame
   * - power
     - at most 0.9 mW
     - 0.706 mW
     -
     -
     - whole channel, over the binned 10x frame
   * - function_short
     - 6 of 6 reads within 10% of full scale
     - 6
     - 6
     - 6
     - short column, four full-mode reads and two binned
   * - crosstalk
     - at most 0.1% of full scale
     - 0.0022%
     - 0.0024%
     - 0.0018%
     - short column, full mode
   * - binned_accuracy
     - at most 1% of full scale
     - 0.0061%
     - 0.0095%
     - 0.0135%
     - short column, both modes
   * - dark_drift at 85 C
     - at most 2 mV/s
     - 1.938
     - 1.976
     - 1.920
     - one shared pixel, photodiode held at 1.22 and 1.56 V
   * - rejection_full
     - at least 34 dB
     - 64.50 dB
     - 67.28 dB
     - 62.67 dB
     - short column, slot 0, three ripple phases
   * - rejection_binned
     - at least 34 dB
     - 51.75 dB
     - 52.14 dB
     - 51.29 dB
     - short column, slot 0, three ripple phases
   * - settling
     - at most 2000 ns
     - 1584 ns
     - 1529 ns
     - 1603 ns
     - short column, full-scale step into 5 pF
   * - offset_p0a to offset_p1d
     - sigma at most 4 mV
     - 0.240 to 0.276 mV
     -
     -
     - short column, 30 mismatch samples, full mode
   * - model
     - at most 2% of full scale
     - 0.0096%
     - 0.0089%
     - 0.0118%
     - model against the short column at 10x
   * - logic_bench, logic_reset
     - 0
     - 0, 0
     -
     -
     - shared sequencer testbench in Icarus
   * - flow_violations, setup and hold slack
     - 0 violations, slack at least 0 ns
     - 0; setup 76.32 ns (slow), 78.27 ns (fast); hold 0.287 ns (slow), 0.121 ns (fast)
     -
     -
     - OpenROAD flow of the shared sequencer, 5% derate

The planted fault fault_shared_logic (the reference's transfer switches released at the start of
the idle) fails logic_bench in the same run.

The block runs of the short-column bench give share gains of 0.9928 for one photodiode and 0.9973
for four at tt (0.9926 and 0.9969 at fast), a photodiode capacitance of 410.3 fF and an effective
sn of 2.97 fF. The binned-accuracy ratio 4 (Cpd + Csn) / (4 Cpd + Csn) is therefore 1.0045.

Full mode on the whole column
-----------------------------

``make shared-full`` reads the whole column in full mode with its sequencer, a flush frame and a
10x frame of 1000 cycles, photodiode X of pixel k lit with k times 0.7 to 1.3 of 0.0311 nA, at each
corner, outside CI (``signoff sim review/shared.toml readout_full``). It was run from the working
tree of e9eddba, whose benches, cells and sequencer are those of 6bec11b, three corners side by
side:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reads within 10% of full scale
     - Error range, share of 10x full scale
     - Power over the 10x frame
   * - tt
     - 40 of 40
     - -0.57% to +0.04%
     - 0.703 mW
   * - fast
     - 40 of 40
     - -0.77% to -0.02%
     - 0.769 mW
   * - slow
     - 40 of 40
     - -0.45% to +0.11%
     - 0.637 mW

The error grows with the photocurrent, as in the 3T channel's readout. The tt and fast runs took
12980 CPU seconds together with a first slow run, which reached the bench's time-out of 120 minutes
of wall time unfinished. With the time-out at 240 minutes, the slow corner was run again alone in a
fresh clone of d1bedd1, whose benches, cells and sequencer are those of 6bec11b (``signoff sim
review/shared.toml readout_full --corner slow``, Sparse 1.3 as in every review run): 8615 CPU
seconds, 2 hours 32 minutes of wall time, with other runs beside it.

Long frame
----------

A reference photodiode that integrated the whole idle would read low after a long frame (design
review, finding V1). ``make shared-long`` (``signoff sim review/shared.toml long_frame --corner
tt,slow,fast --at temp=85``, run at d886ef6, schematic pixels with the extracted amplifier) runs the
short column in full mode at 85 C: a lead-in, a frame, an idle of 100 cycles and the four reads of
pixel 0 in the next frame, once as it is (a frame of 30 us) and once with the idle stretched after
its second cycle to a frame of 1 s. The reference is held through the idle and released 80 cycles
before each transfer, as the sequencer does. Both runs take a longest step of 1 ms and a charge
tolerance of 1e-17 C, and the figures are the differences of the two, at the column, in mV.

.. list-table::
   :header-rows: 1

   * - Corner at 85 C
     - Reference step, worst of four reads
     - Column step, each read
     - Read, referred to the column
   * - tt
     - 0.003
     - 15.98
     - 16.11
   * - slow
     - 0.002
     - 17.75
     - 17.91
   * - fast
     - 0.002
     - 14.69
     - 14.78

The reference side does not move, where a reference photodiode left to integrate the idle would
move it by its own drift over 1 s, about 1.9 mV. The signal reads grow by the dark charge of the
1 s frame. The dark row, taken on the pixel's transistors alone, gives 1.94 mV/s at tt, so about 14
mV of the 16 mV at tt comes from the bench photodiode's clamp junction (about 6 fA on 410 fF),
which the dark row leaves out; the photodiode of the drawn pixel will have a leakage of its own.

Injection
---------

The kit has no model of the electrons that an overexposed photodiode injects once its transfer
diffusion is forward biased into its pocket, so a run outside CI shows what a collected share of
its 20 nA clamp current would do (``make shared-injection``, ``signoff sim review/shared.toml
injection --corner tt``, short column in full mode, schematic pixels with the extracted amplifier).
The current into sn flows from the select to the clamp of pixel 0's first read, 0.3 us while sn
floats. The neighbour's share over a 1 s frame is given as a photocurrent of the same charge over
the bench's 8 us window on photodiode b of pixel 0.

.. list-table::
   :header-rows: 1

   * - Collected share
     - Where
     - Change of the read at 10x
   * - 1% (0.2 nA)
     - sn, while it floats
     - 1.35 mV, 0.135% of full scale
   * - 10% (2 nA)
     - sn, while it floats
     - 13.5 mV, 1.35% of full scale
   * - 1e-6 (20 fA for 1 s)
     - a dark neighbour's photodiode
     - 494 mV, 49% of full scale
   * - 1e-4 (2 pA for 1 s)
     - a dark neighbour's photodiode
     - 1495 mV, beyond full scale

The crosstalk row's 0.1% of full scale is therefore used up by 0.7% of the clamp current reaching
sn during its float, and a dark neighbour over a 1 s frame may collect only about 2e-9 of it to
stay within 0.1% of full scale. Both depend on the pockets and on the drawn column, which the kit
cannot judge, so the datasheet states the crosstalk for photodiodes above VPW only.

What is not modelled
--------------------

- Electrons injected by an overexposed photodiode's transfer diffusion, forward biased into its
  pocket, and collected by sn or by a neighbour. The kit has no model of this lateral bipolar
  action. Each transfer switch has a pocket of its own, and the datasheet states crosstalk only
  for photodiodes above VPW.
- sn's wiring. The schematic carries no estimate on sn, which is inside the shared pixel and has
  no port. The drawn pair extracts 3.6 fF of wiring on each sn.
- The drawn column. Its routes and wells are estimates (10 fF a pixel on the signal column, 20 fF
  on each control line).
