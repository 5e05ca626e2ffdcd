ductreadout datasheet
=====================

ductreadout is a contact-imaging readout channel in IHP SG13G2 for a chemiluminescence analyzer.
It reads a column of ten 3T pixels against a shielded reference pixel, and amplifies the
difference of their reset steps by 1 or 10 onto one analog output. The photodiodes are not part of
the IP. Each pixel node is reset to VRST and discharged by its photocurrent, and the channel gives
VCM less OUT at the sample pulse as

    read = G x g_f x Iph x (frame_cycles - 18) x 100 ns / Cnode + offset

with G the closed-loop gain (1 or 10), g_f the follower gain (0.99) and Cnode the node capacitance
(about 413 fF with a 410 fF photodiode).

The reset transistor of every pixel is held at a gate-source voltage of -1.2 V or less while the
pixel integrates, and its body sits in an isolated p-well at VPW, close to the lowest pixel level.
The reset's junction therefore sees at most 0.38 V of reverse bias, and the dark drift stays under
2 mV/s at 85 C, so integrations of tens of seconds are usable. Supply ripple and reset feedthrough
reach the signal and the reference column alike and cancel in the pseudo-differential amplifier.

Block diagram
-------------

::

   PD[9:0] (photodiodes)                 PDREF (shielded photodiode)
     |                                     |
   +-v-----------------------+   +---------v-------------+
   | 10 pixels               |   | reference pixel       |   core, drawn
   | reset NMOS in p-well    |   | the same cell         |
   | PMOS follower, select   |   |                       |
   +-----------+-------------+   +---------+-------------+
               | colsig                    | colref
   +-----------+---------------------------+-------------+
   | column bias: cascoded PMOS sources, 2 x 10 uA       |<-- IBIAS
   +-----------+---------------------------+-------------+
               | Cin = 2 pF                | Cin' = 2 pF
   +-----------v---------------------------v-------------+
   | capacitive feedback around a two-stage Miller OTA   |--> OUT
   | Cf = 200 fF (10x) or 2 pF (1x), autozero to VCM     |
   +-----------------------------------------------------+
               ^ rst, sel, rstref, selref, az, gain (VDDA levels)
   +-----------+-------------+     +---------------------+
   | 24 level shifters       |<----| sequencer (VDDD)    |<-- CLK, RST_N, ENABLE, GAIN10,
   | VDDD to VDDA            |     | rtl/sequencer.sv    |    FRAME_CYCLES[31:0]
   +-------------------------+     +---------------------+--> SAMPLE, PIXEL[3:0], VALID

Pins
----

The analog channel is the subcircuit ``ductreadout`` (spice/ductreadout.sp). Its control inputs
are driven by the sequencer's outputs at VDDD levels.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - pd0 to pd9
     - analog
     - pixel nodes, one photodiode cathode each, anode on VSS
   * - pdref
     - analog
     - reference pixel node, for a photodiode shielded from light
   * - rst0 to rst9, rstref
     - input, VDDD
     - reset of each pixel and of the reference, asserted high
   * - sel0 to sel9, selref
     - input, VDDD
     - select of each pixel and of the reference, asserted high
   * - az
     - input, VDDD
     - autozero of the amplifier, asserted high
   * - gain
     - input, VDDD
     - high for 10x, low for 1x
   * - vrst
     - reference
     - pixel reset level
   * - vpw
     - reference
     - isolated p-well of the reset transistors and its NWell ring
   * - vcm
     - reference
     - amplifier common mode and autozero level
   * - ibias
     - bias
     - 10 uA, sunk from this pin by the chip's bias generator
   * - out
     - analog output
     - amplifier output, for a load of up to 5 pF
   * - vdda
     - supply
     - analog supply
   * - vddd
     - supply
     - level-shifter input supply, the sequencer's supply
   * - vss
     - ground
     - ground and substrate

The sequencer (rtl/sequencer.sv, module ``sequencer``) is synthesised on sg13g2_stdcell.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - asynchronous reset, asserted low, released through a two-stage synchroniser
   * - enable
     - input
     - starts the frames, and stops them at the end of a frame or at once in the idle
   * - gain10
     - input
     - gain of the next frame, taken at its start
   * - frame_cycles[31:0]
     - input
     - frame length in clock cycles, at least 250
   * - sel[9:0], rst_pix[9:0], sel_ref, rst_ref, az, gain
     - output
     - the channel's controls, each from a flip-flop
   * - sample
     - output
     - high for one cycle when OUT holds the read of the pixel on pixel[3:0]
   * - pixel[3:0]
     - output
     - the pixel of the current slot
   * - valid
     - output
     - high from the second frame on, because the first frame reads pixels from unknown levels

Interface levels
----------------

.. list-table::
   :header-rows: 1

   * - Signal
     - Level
   * - VDDA
     - 3.0 to 3.6 V
   * - VDDD
     - 1.08 to 1.32 V
   * - VRST
     - 1.55 V within 10 mV, source impedance at most 1 kohm, noise at most 50 uVrms from 1 kHz to 8 MHz, drift at
       most 0.1 mV over one frame. It needs 20 pF of decoupling to VSS at the channel.
   * - VPW
     - 1.2 V within 20 mV, source impedance at most 10 kohm. It must never rise above the lowest
       pixel level (1.22 V). It carries only junction currents, nA at most and up to the photocurrent
       of an overexposed pixel.
   * - VCM
     - 1.5 V, source impedance at most 1 kohm
   * - IBIAS
     - 10 uA
   * - Pixel node
     - VRST after reset, 1.244 V at 1x full scale, never below 1.22 V in range
   * - OUT
     - 1.5 V after autozero, falls with light. Full scale is 1.0 V at 10x and 0.3 V at 1x.

VDDA and VDDD may come up in either order, and VDDD may fall alone. Once VDDA is up, one supply
detector on VDDA holds every level shifter at out low and outb high while VDDD is below 0.55 to
0.75 V, so no select, reset or amplifier switch is on and no output stage conducts. While VDDA
itself is still ramping, the detector can't yet hold the lines and they can follow VDDA, so the
resets and selects can be weakly on for part of the ramp. The reads after start-up are not
affected. In the held state the detector and the 24 shifters draw under 0.01 uA from VDDA. In
operation the detector's ratioed sense stage adds 0.52 to 0.72 uA at the corners, and 1.14 uA at
-40 C, VDDA 3.6 V and VDDD 1.08 V with slow transistors; typical and fast transistors draw more
there (extracted level shifter and detector, ``signoff run signoff/level_shifter.toml`` and
``signoff run signoff/supply_detector.toml``).

VPW may come up before or after VDDA. With VPW up first, the pixel junctions of the unpowered
pixels draw a peak of 32 uA from VPW for about 0.3 us (schematic, design review run startup_vpw).
With VPW left open the well floats towards VSS and the dark drift rises to 7.06 mV/s at 85 C
(schematic, design review run dark_vpw_open).

Read sequence
-------------

A frame reads the ten pixels in slots of 25 cycles and then idles until frame_cycles have passed.
Each read is a delta-reset read. The amplifier is clamped while the pixel shows its signal level,
then the pixel and the reference are reset together and the output is sampled while both are held
at VRST.

.. list-table::
   :header-rows: 1

   * - Cycle of slot k
     - Event
   * - 0
     - sel[k] rises, the previous pixel stays selected for one more cycle
   * - 1
     - sel[k-1] falls
   * - 3
     - az falls, the input capacitors hold the signal levels of pixel k and of the reference
   * - 4
     - rst_pix[k] and rst_ref rise, OUT steps by the gain times the difference of the reset steps
   * - 20
     - sample is high for one cycle, 2.0 us after select
   * - 21
     - rst_pix[k] and rst_ref fall, pixel k starts its next integration
   * - 22
     - az rises

Pixel k integrates from cycle 21 of its slot to cycle 3 of the same slot in the next frame, so the
integration window is (frame_cycles - 18) x 100 ns, 23.2 us for the shortest frame of 250 cycles.
In the idle, pixel 0 stays selected and the reference stays reset until 7 cycles before the clamp
of slot 0, so the reference integrates exactly 7 cycles before every clamp. A converter samples OUT
on the rising edge of SAMPLE and takes PIXEL[3:0] and VALID with it.

Overexposed pixels
------------------

An overexposed pixel falls until its reset's pix diffusion is forward biased into its pocket of
the reset well, and VPW then carries its photocurrent. That diffusion is the emitter of a lateral
NPN, and the kit models no bipolar action, so no simulation shows what its neighbours collect.
Every reset sits in a pocket of its own, separated from the next by NWell on VPW over the common
nBuLay, so that injected electrons meet n-type silicon on VPW before another pixel's diffusion.
Reads of a neighbour of an overexposed pixel are specified only with this guard, and the injection
itself is not modelled. The channel is sensitive to it. In the
model at tt and 85 C (``make injection``, with the parameters that the model bench gave at tt on the
extracted core, amplifier and level shifters), a dark neighbour read at 10x that collects 1e-6 of a
50 nA clamp current, 50 fA, reaches full scale after 819 ms of a 1 s frame, and one that collects
1e-4 of it, 5 pA, after 8.3 ms. Its dark read without injection is 18.95 mV. The share that the
pockets leave is not known, because no simulation here models the injection.

Electrical characteristics
--------------------------

The corners are tt (typical process, 3.3 V, 27 C, VDDD 1.2 V), slow (ss, 3.0 V, -40 C, VDDD
1.08 V, worst-case passives) and fast (ff, 3.6 V, 85 C, VDDD 1.32 V, best-case passives). The dark
drift is taken at 85 C at every corner, with the pixel node and VRST at the top of VRST's range
(1.56 V). Every limit is the specification's. The source says what was simulated: the core, the
amplifier, the level shifters and the supply detector extracted from their layouts, with the
top-level wiring and decoupling as estimates, or the model against those transistors, or the
sequencer's RTL and flow. The mismatch samples drive the extracted core and amplifier from
sources with the extracted shifter's levels, edges and output resistance, and take the autozero
pair from one extracted shifter. Their first two samples agree with the whole channel within
0.0073 mV of offset and 0.10 dB of rejection.

.. characteristics begin
.. Typed out by scripts/characteristics.py from the values of the CI run of commit 6851c11 (.ci/run in a clean clone).

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - tt
     - slow
     - fast
     - Unit
     - Source
   * - Rejection of 20 mV at 1 MHz on VDDA, 10x
     - at least 34 dB
     - 54.82
     - 55.89
     - 54.33
     - dB
     - extracted core, amplifier, level shifters and supply detector
   * - Rejection, 10 mismatch samples at tt, least
     - at least 34 dB
     - 54.49 (of 10)
     - 
     - 
     - dB
     - extracted core and amplifier, lines from sources and the autozero pair from an extracted level shifter
   * - Gain, column line to OUT, 10x
     - 9.7 to 10.3 V/V
     - 10.0162
     - 10.0393
     - 9.9861
     - V/V
     - extracted core, amplifier, level shifters and supply detector
   * - Follower gain (reported)
     - reported
     - 0.9910
     - 0.9912
     - 0.9908
     - V/V
     - extracted core, amplifier, level shifters and supply detector
   * - Read noise at the column line, .noise estimate
     - at most 300 uV
     - 153.2
     - 136.1
     - 169.5
     - uV
     - extracted core, amplifier, level shifters and supply detector
   * - Reset kT/C of one pixel (reported)
     - reported
     - 100.3
     - 88.4
     - 109.5
     - uV
     - extracted core, amplifier, level shifters and supply detector
   * - Dark drift at 85 C
     - at most 2 mV/s
     - 1.826
     - 1.861
     - 1.810
     - mV/s
     - extracted core
   * - Dark drift at 85 C, stretch row
     - at most 0.5 mV/s
     - 1.826
     - 1.861
     - 1.810
     - mV/s
     - extracted core
   * - Settling to 1 mV after select, 5 pF
     - at most 2000 ns
     - 1599
     - 1543
     - 1619
     - ns
     - extracted core, amplifier, level shifters and supply detector
   * - Zero-light offset sigma, untrimmed, worst pixel (30 samples)
     - sigma at most 4 mV
     - 0.220 (pixel 9)
     - 
     - 
     - mV
     - extracted core and amplifier, lines from sources and the autozero pair from an extracted level shifter
   * - Pixel 0 less pixels 1 to 9, 1 nA on the reference
     - -0.5 to 0.5 mV
     - -0.010
     - -0.007
     - -0.009
     - mV
     - extracted core, amplifier, level shifters and supply detector
   * - Spread of the ten systematic offsets at the column line
     - at most 0.05 mV
     - 0.0022
     - 0.0010
     - 0.0012
     - mV
     - model's block runs on the extracted core, amplifier, level shifters and supply detector
   * - Power, both supplies
     - at most 0.9 mW
     - 0.691
     - 
     - 
     - mW
     - extracted core, amplifier, level shifters and supply detector
   * - Reads within 10% of full scale (of 20)
     - at least 20
     - 20
     - 20
     - 20
     - 
     - extracted core, amplifier, level shifters and supply detector, sequencer in Icarus
   * - Phase margin, worst loop
     - at least 60 deg
     - 77.8
     - 80.2
     - 75.1
     - deg
     - extracted core, amplifier, level shifters and supply detector
   * - Start-up after the supplies
     - at most 10 us
     - 0.215
     - 0.400
     - 0.215
     - us
     - extracted core, amplifier, level shifters and supply detector
   * - Model against transistors, worst of ten 10x reads
     - at most 2 %
     - 0.555
     - 0.482
     - 0.653
     - %
     - model and extracted core, amplifier, level shifters and supply detector
   * - Sequencer testbench failures
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL in Icarus
   * - Unknown outputs after reset
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL in Icarus
   * - Routing and design-rule violations
     - at most 0
     - 0
     - 
     - 
     - 
     - OpenROAD flow
   * - Setup slack, slow, 5% derate
     - at least 0 ns
     - 77.04
     - 
     - 
     - ns
     - OpenROAD flow
   * - Setup slack, fast, 5% derate
     - at least 0 ns
     - 78.54
     - 
     - 
     - ns
     - OpenROAD flow
   * - Hold slack, slow, 5% derate
     - at least 0 ns
     - 0.277
     - 
     - 
     - ns
     - OpenROAD flow
   * - Hold slack, fast, 5% derate
     - at least 0 ns
     - 0.116
     - 
     - 
     - ns
     - OpenROAD flow
   * - Core area (reported)
     - reported
     - 6483.6
     - 
     - 
     - um2
     - drawn core

.. characteristics end

Notes on the figures:

- The read noise is an estimate from .noise in the amplify and autozero phases, with the kT/C of
  the autozero switches and the VRST noise at its limit added, because ngspice has no periodic
  noise analysis.
- The kit models no GIDL for its hv NMOS (swgidl = 0), so the dark drift holds no GIDL of the
  reset transistor.
- Offsets are untrimmed.
- The core area is reported only. It is the bounding box of the drawn core.
- The stretch row of 0.5 mV/s for the dark drift is not met. It would need a reverse bias of the
  pix junction under about 60 mV over the whole pixel range.

Shared column
-------------

A second configuration of the IP reads a column of ten shared pixels, four photodiodes each, one
photodiode at a time or binned (the shared column's notes give its sequence and figures). Its
crosstalk figure holds for photodiodes above VPW only. An overexposed photodiode falls until its
transfer diffusion is forward biased into its pocket, and the electrons that it then injects into
sn or a neighbour are not modelled by the kit. The shared column's notes, section Injection, give
what a collected share of the clamp current would do to the reads.

The reference photodiodes are held at VRST through the idle and released the same time before
each read, so the reference side of a read does not grow with the frame: after a frame of 1 s at
85 C it moved by at most 0.003 mV at every corner against a frame of 30 us (short column,
schematic pixels with the extracted amplifier, ``make shared-long`` at d886ef6; the shared column's
notes, section Long frame). The signal reads carry the frame's dark charge.

Model
-----

The channel model (doc/model.rst) takes its parameters from block runs at each corner and agrees
with the transistors within the row model above. It gives the records that a transistor run cannot
reach.

Curves
------

.. figure:: transfer.png

   Output against photocurrent at 10x and 1x at tt, transistors (extracted core, amplifier and
   level shifters) and model, made by ``make transfer``.

.. figure:: dark_sweep.png

   Dark leakage and drift against the pixel level at 85 C, tt, extracted core, made by
   ``make dark-sweep``.

.. figure:: integration.png

   Dark and lit reads at 10x from 1 ms to 60 s at 27 C and 85 C, from the model at tt, made by
   ``make integration``.

.. figure:: linearity.png

   Deviation from a straight line at both gains, from the model at tt, made by ``make linearity``.

.. figure:: ../layout/core.png

   The drawn core: ten pixels, the reference pixel, a dummy at each end and one between pixel 9
   and the reference in one column, the pockets of the reset well, and the column bias. Made by
   ``make layout``.

.. figure:: ../layout/amplifier.png

   The drawn amplifier: the capacitor array in its ring of dummies, the autozero and gain
   switches of both sides mirrored about the inn and inp channel, and the OTA. Made by
   ``make layout``.

.. figure:: ../layout/level_shifter.png

   The drawn level shifter, of which the channel holds 24. Made by ``make layout``.
