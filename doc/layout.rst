Layout
======

Every analog block of the channel is drawn with gdstk, flat in one top cell a block, and written to
build/gds/ by ``make layout``: the core by layout/core.py, the amplifier by layout/amplifier.py
(with its OTA from layout/ota.py), the level shifter by layout/level_shifter.py and the supply
detector by layout/supply_detector.py. Each script also writes the picture beside it. The pixel column is drawn by layout/column.py, which the
two-pixel test cell shares. The channel's top level (the VRST and VCM decoupling, the output load
and the wiring between the blocks) is not drawn, and its netlist keeps estimated wire loads.

Core
----

.. figure:: ../layout/core.png

   Made by layout/core.py (``make layout``).

Floor plan
~~~~~~~~~~

The fourteen pixels sit at a pitch of 5.6 um in one column, drawn from the bottom as listed below.
Every pixel is the same drawing in the same orientation, so the reference follower has the same
neighbours as the signal followers. A dummy pixel stands between pixel 9 and the reference, so
that no line which moves during the reference's 7-cycle integration runs beside pdref. The column bias lies under the column, and the two
decoupling capacitors stand one above the other on its right.

.. list-table::
   :header-rows: 1

   * - Row (top down)
     - Instance
     - rst, sel
     - Follower source and well
   * - 13
     - dummytop
     - vdda, vss
     - vdda
   * - 12 to 3
     - pix0 to pix9
     - rst0 to rst9, sel0 to sel9
     - colsig
   * - 2
     - dummymiddle
     - vdda, vss
     - vdda
   * - 1
     - pixref
     - rstref, selref
     - colref
   * - 0
     - dummybottom
     - vdda, vss
     - vdda

Across a pixel, from left to right:

- the Metal2 ends of pdK, rstK and selK at the left edge of the core
- the isolated p-well with the reset and a p-tap of the well
- a gap of 2.3 um from the nBuLay to the follower's NWell (NBL.d asks for 2.2 um, and the
  KLayout deck does not check it)
- the follower, two 4 um fingers in an NWell of its own, with an n-tap on col under its lower
  source row
- the select on the substrate, with a substrate tap beside its source
- the Metal3 lines vdda, vss, colsig and colref

Metal4 on vss covers the column as a shield. It is tied to the vss line once a pixel.

Isolated p-well
~~~~~~~~~~~~~~~

The fourteen resets sit in one NWell ring, with nBuLay under the hole and under the inner part of
the ring. NWell strips 3.56 um wide cross the hole between pixels, down to the nBuLay, so every
reset has a pocket of its own (2.04 um tall, 2.97 um wide) with its own p-tap. The ring, the
strips and the pockets are all on vpw. An overexposed pixel forward biases its reset's pix
diffusion into its pocket, and that diffusion is then the emitter of a lateral NPN. Its electrons
meet the strips or the nBuLay, both n-type and on vpw, before any other pixel's diffusion. The kit
models no bipolar action, so this guard is drawn, not simulated (see the datasheet). The ring's n-tap runs along the
left leg only, under the vpw line, with a contact every 0.37 um (LU.d). One tie is enough because
the ring is one NWell. The ring is 1.6 um wide because its tie needs 0.62 um of NWell on each side under thick gate oxide
(NW.e1).

.. list-table::
   :header-rows: 1

   * - Shape
     - Width (x)
     - Length (y)
   * - NWell ring, outer edge (isolbox w and l in the benches)
     - 6.17 um
     - 78.04 um
   * - nBuLay
     - 5.37 um
     - 77.24 um
   * - Pocket (one isolated p-well a reset)
     - 2.97 um
     - 2.04 um

Each reset has a p-tap of the well 0.3 um to the left of its vrst diffusion, with its own pSD,
so no p+ touches an n+ of the reset. Magic would join abutting n+ and p+ through the silicide and
put pix on vpw. The taps tie each pocket to the vpw line on the ring's tie, and every N+ in a
pocket lies within 1 um of its tap (LU.b asks for 20 um).

The reset's pix side is the smallest contacted diffusion, 0.3 um wide and 0.34 um long, with its
two far corners cut 0.04 um at 45 degrees (the contact keeps its 0.07 um enclosure). Magic
extracts it as 0.1004 um2 and 1.23 um, against the kit default of 0.102 um2 and 1.28 um that the
schematic uses. Most of the junction's leakage goes with its perimeter, so the cut lowers the dark
drift by about 3% (design failures, section Dark drift at the top of VRST's range). Nothing else is drawn on pix but the follower's gate and the wire between them.

That wire is a short Metal2 run from the reset's source to the follower's gate strap, with a vss
Metal2 shield between it and the sel line below. rst and sel swing a full VDDA at every edge, and
the pixel floats when they switch, so their coupling onto pix carries VDDA ripple into the read.
The first drawing ran pix on Metal2 from the left edge beside both lines (0.67 fF to sel and
0.59 fF to rst in the extraction), which cut the rejection at typical from 55.9 dB on the schematic
to 43.2 dB on the extracted core. With the short run and the shield both couplings are under
0.05 fF.

Column bias
~~~~~~~~~~~

The six 20 um PMOS are drawn as stacked units, each a mirror finger, a cascode finger, a shared
drain, a cascode finger and a mirror finger, all 5 um wide, so a device is two units. The units
stand in one row as C A B B A C, with a dummy at each end whose terminals are all on vdda (LVS
drops them as shorted).

- C is the reference branch (xmirror and xcascode, drain on vbp)
- A is the signal column source (xsigmirror and xsigcascode, drain on colsig)
- B is the reference column source (xrefmirror and xrefcascode, drain on colref)

The mirror gates join on a poly bus above the row and the cascode gates on a poly bus below it.
The middle nodes of each device are joined on Metal2 across the row, because netgen matches the
series stack only when every finger shares one middle net. The whole row and the pin switch sit
in one NWell on vdda with an n-tap along the top.

The rppd of 64 um is five segments of 12.8 um joined by Metal1, on the substrate with a tap
strip beside it. Each cap_cmim is 36 x 36 um. Its top plate leaves on TopMetal1 to the right and
steps down to a Metal3 line to vbp or vbpc. Its bottom plate is tied to vdda through Via4 in the
plate's margin and a Metal4 strip.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Ports
     - Label
   * - rst0 to rst9, rstref, sel0 to sel9, selref
     - Metal2 at the left edge of each pixel
   * - pd0 to pd9, pdref
     - Metal2 on the pix run of each pixel, between the reset and the follower
   * - vdda, vss, colsig, colref
     - Metal3 lines below the column
   * - vrst, vpw
     - Metal1 lines below the column
   * - vbp, vbpc
     - Metal2 lines under the bias row, left end
   * - ibias
     - Metal1 on the pin switch's drain

Checks
~~~~~~

The two-pixel cell (layout/twopixel.py, spice/twopixel.sp, review/twopixel.toml) holds two signal
pixels in two pockets of one isolated well, drawn by the same code as the core. ``make twopixel``
runs the kit's DRC and LVS on it, and LVS holds the bulk of both resets to vpw. It was run with
the pockets before the core was redrawn with them. The extracted netlist (build/extracted/twopixel.spice) was read as
well. It gave:

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Reset bulks in the extracted netlist
     - Area
   * - twopixel
     - 0 errors
     - match
     - X4 pd0 rst0 vrst vpw, X5 pd1 rst1 vrst vpw
     - 262.7 um2
   * - core
     - 0 errors
     - match
     - all fourteen on vpw
     - 6483.6 um2

In the extracted core the followers are all w = 4 um, l = 0.4 um fingers with the same source
and drain areas, the signal and the reference alike. The dark bench finds the reset of pixel 3 in
the extracted netlist by its nets, so signoff/core.toml judges dark_drift on the drawn core.
``make rules`` measures LU.b, the wide-metal spacings and NBL.d on the drawn core with the
project's own script (layout/rules.py), and finds no violation.

Shared pixel pair
-----------------

.. figure:: ../layout/shared_pair.png

   Made by layout/shared_pair.py (``make sharedpair``).

The shared pair (layout/shared_pair.py, spice/shared_pair.sp, review/shared_pair.toml) is the
test cell of the shared column: two shared_pixel instances on one col, vrst, vpw and vss. It is
drawn with the helpers of layout/column.py.

Each shared pixel takes five pockets of the isolated well, from the bottom the transfer switches of
photodiodes a and b, the reset, and those of c and d. The ten pockets sit at a pitch of 3.0 um
inside one NWell ring over nBuLay, both on vpw, and are parted by NWell strips 0.96 um wide, so
every transfer switch has a pocket of its own. Every pocket holds the 3T reset's drawing with its
own p-tap 0.3 um beside the left diffusion. The left diffusion is on sn in all five pockets, and the
right one is the smallest contacted diffusion: pdX in a transfer pocket and vrst in the reset's.
Every pdX therefore has the junction of the 3T pixel's pix (0.1004 um2, 1.23 um), and every sn
diffusion is 0.102 um2 with 1.28 um of perimeter.

sn runs on Metal1 over the left contacts of its five pockets, steps up to Metal2 in the NWell above
the reset and crosses to the follower's gate strap. The follower and select are drawn as in the 3T
pixel, 2.3 um from the nBuLay, with the select's substrate tap beside it. Metal4 on vss covers the
pockets, the follower and the select.

.. list-table::
   :header-rows: 1

   * - Ports
     - Label
   * - txa0 to txd1, rst0, rst1
     - Metal2 at the left edge of each pocket
   * - pda0 to pdd1
     - Metal2 on the right diffusion of each transfer switch
   * - sel0, sel1
     - Metal2 right of each select
   * - col, vss, vrst
     - Metal3 lines below the cell
   * - vpw
     - Metal1 on the ring's tie, below the cell

``make sharedpair`` draws the cell, runs the kit's DRC and LVS and the extraction, runs
layout/rules.py, and checks with scripts/pocket_bulks.py that every transfer and reset in the
extracted netlist has its bulk on vpw and every select on vss. It gave:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - 0 errors
   * - LVS
     - match, 14 devices and 24 ports
   * - layout/rules.py
     - no violation
   * - Switch bulks
     - 12 switches checked, 0 faults
   * - Area
     - 700.9 um2
   * - Wiring capacitance of sn
     - 3.62 fF (xpix0_sn), 3.61 fF (xpix1_sn)

The wiring capacitance is the sum of the extracted couplings of each sn, of which vpw takes
1.14 fF, col 0.78 fF and vss 0.64 fF. The junctions and the follower's gate come on top of it from
the device models.

Amplifier
---------

.. figure:: ../layout/amplifier.png

   Made by layout/amplifier.py (``make layout``).

The amplifier (spice/amplifier.sp) is one cell of 143.1 by 179.0 um. The capacitor array sits on
top, the switches of both sides below it, mirrored about a channel that carries inn and inp
down, and the OTA at the bottom.

- The array holds 8 by 5 units of 11.5 um inside a ring of 30 dummy units whose plates are both on
  vss. The columns alternate by side (reference, signal, reference, signal, signal, reference,
  signal, reference), and both sides use the same pattern in their own four columns, so the
  centroids of Cin and Cin' coincide. Each Cf has Cin above, below and beside it and the other
  side's Cf on its other side, never an extra unit, because at 10x the extra plates sit on inn
  and any coupling from out to them adds to Cf.
- Both Cf units are drawn 11.35 um square, 5 fF under a unit, to make up for about 6 fF of wiring
  beside them (design failures, section Gain at 10x low on the extracted amplifier).
- Bottom plates (Metal5) are on the driven nodes and go down to Metal3 lines under each column
  and to Metal2 buses under the array, every bus between vss lines. Top plates (TopMetal1) are
  joined down each column. inn is gathered on a TopMetal1 bus and inp on a TopMetal2 bus, and both
  come down the middle channel between vss lines, over a Metal4 vss plane, with no vdda or out
  line beside or under them.
- The input pair is two rows of twelve 5 um fingers in one NWell on the tail, drains ABBAAB over
  BAABBA, with a dummy at each row end. The NMOS mirror is interdigitated (MOOM) with dummies.
  The tail and the load share one PMOS active, and the Miller capacitor stands over the output
  stage with its bottom plate on out and the rppd beside the driver.
- Metal4 on vss covers the cell, cut into bands with 1 um slits (Slt.c.M4).

The extracted netlist (build/extracted/amplifier.spice from ``signoff extract
signoff/amplifier.toml amplifier``) was read pair by pair, by summing its wiring capacitors
between each two nets. Both sides' capacitors extract exactly as drawn: ten Cin units, one Cf of
11.35 um and nine extra units on each side, and the 30 dummies with both plates on vss. The input
pair extracts as twelve 5 um fingers a side, each finger on the tail, and the mirror as four 4 um
fingers.

.. list-table:: Couplings into the amplifier's inputs, extracted (fF)
   :header-rows: 1

   * - From
     - To inn
     - To inp
   * - vdda
     - 0.86
     - 0.84
   * - out
     - 3.12
     - 0.31
   * - vcm
     - 0.13
     - 2.97
   * - tail (inside the input pair)
     - 12.08
     - 10.63
   * - vss (shields and the Metal4 plane)
     - 53.75
     - 53.46
   * - the other input
     - 24.16
     - 24.16

VDDA reaches inn and inp alike, within 0.02 fF, so its ripple lands as a common mode that the
pair rejects. Even alone, 0.86 fF puts 20 mV x 0.86 fF / 2.2 pF, about 8 uV, at the input. out
couples to inn as vcm couples to inp, beside each side's own Cf, and both are part of the gain.

.. list-table:: Plate parasitics of the column inputs, extracted (fF)
   :header-rows: 1

   * - To
     - colsig
     - colref
   * - vss (bottom plates to the substrate and the shields)
     - 209.25
     - 216.06
   * - own side's extra plates
     - 11.76
     - 11.90
   * - other side's extra plates
     - 3.46
     - 4.39
   * - the other column
     - 8.18
     - 8.18
   * - out or vcm
     - 3.42 (out), 1.19 (vcm)
     - 0.57 (out), 1.64 (vcm)
   * - all but its own top plate
     - 238.1
     - 243.6

The two columns carry 238.1 and 243.6 fF of plate parasitics, which match within 2.3%. They load
the followers and do not enter the gain. With the wiring of each side added to its units at 10x
(the units at the kit's 1.5 fF/um2 and 40 aF/um, the extra plates on inn or inp), Cin/Cf is
2026.9 / 201.3 = 10.07 on the signal side and 2026.8 / 200.4 = 10.11 on the reference side.

Level shifter
-------------

.. figure:: ../layout/level_shifter.png

   Made by layout/level_shifter.py (``make layout``).

The level shifter is one cell of 16.88 by 12.74 um (215.05 um2), which the channel holds 24 times.
Every device is a single finger, so the extracted cell has exactly the 11 devices of its schematic.
The input inverter sits in its own NWell on vddd at the left, 1.8 um from the latch's NWell on
vdda (NW.b1). The 6 um set and reset NMOS stand upright beside the hold NMOS, whose gate is the
port vddd_off, and the output inverters sit at the right. A PMOS shorter than the tallest in its
well has its source strip run up to the well tie. One substrate tie runs along the whole bottom.

.. figure:: ../layout/supply_detector.png

   Made by layout/supply_detector.py (``make layout``).

The supply detector is one cell of 22.46 by 6.39 um (143.52 um2) beside the bank. It holds the
sense NMOS on vddd, its 16 um long PMOS pull-up and the two inverters that drive vddd_off, drawn
with the shifter's row drawer. Port tracks run to the cell's left edge, so that none is a Metal2
island under the minimum area (M2.d).

Checks of the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block has a configuration of kind analog of its own, in which signoff runs the kit's DRC and
LVS and simulates the extracted netlist. ``make rules`` measures LU.b, the wide-metal spacings and
NBL.d on each drawn block with layout/rules.py. The table below comes from the clean-clone CI
run of commit ed57640: ``signoff run`` of signoff/core.toml, signoff/amplifier.toml,
signoff/level_shifter.toml and signoff/supply_detector.toml, and ``make rules``. All four
configurations ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Block
     - DRC
     - LVS
     - Own rules
     - Area
     - Row on the block alone
   * - core (signoff/core.toml)
     - 0 errors
     - match
     - 0 violations
     - 6483.6 um2
     - dark_drift
   * - amplifier (signoff/amplifier.toml)
     - 0 errors
     - match
     - 0 violations
     - 25615 um2
     - gain_10x, its inputs driven through 10 kohm
   * - level_shifter (signoff/level_shifter.toml)
     - 0 errors
     - match
     - 0 violations
     - 215.05 um2
     - startup, input low and high, both supply orders, and the project's rows of the known state
   * - supply_detector (signoff/supply_detector.toml)
     - 0 errors
     - match
     - 0 violations
     - 143.52 um2
     - the project's rows of its line with VDDD at 0 and at 1.08 V and of its VDDA current

