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

Each photodiode integrates with its transfer switch off, gate at VSS, so its dark drift is that of
the 3T pixel node. sn is held at VRST by its reset except in the first four cycles of its own reads.
The follower's gate is bootstrapped by its source while the pixel is selected, so sn shares a
photodiode's charge at a gain of 0.993, not the 0.972 that a node of 12 fF would give.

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

FIGURES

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
