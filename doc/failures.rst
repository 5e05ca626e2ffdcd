Design failures
===============

Each entry is a failure met while the channel was built, with its cause and the fix. Figures are
from the schematic at the typical corner unless an entry says otherwise.

Dark drift far above the limit
------------------------------

The dark bench at 85 C gave 2.19 fA out of the pixel node at 1.2 V and 2.99 fA at VRST, so the
drift was 7.03 mV/s against the specification's 2 mV/s. Channel, gate and the follower's gate
currents are all below 0.001 fA. The whole current is the reverse leakage of the reset transistor's
n+ source junction, which the plan had put at 0.1 fA. A split of the kit's junction model at 85 C
and 1.2 V gives about 1.55 fA for each micrometre of STI edge, 1.33 fA/um of gate edge and
2.65 fA/um2 of area, so the perimeter of even the smallest contacted diffusion dominates.

Three layouts of the pix diffusion were tried, each a shape the layout rules allow (contact 0.16 um,
contact enclosure 0.07 um, contact to gate 0.11 um, no bent gate on active):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pix diffusion
     - 1.2 V
     - 1.55 V
     - drift_mv_s
   * - start
     - w = 0.3 um, 0.34 um long (the kit's default area and perimeter)
     - 2.19 fA
     - 2.99 fA
     - 7.03
   * - 1
     - w = 0.15 um channel, contact on a 0.30 x 0.30 um landing
     - 2.31 fA
     - 3.24 fA
     - 7.61
   * - 2
     - two fingers of 0.3 um, pix on the shared middle diffusion (0.30 x 0.38 um)
     - 2.28 fA
     - 3.02 fA
     - 7.09
   * - 3
     - w = 0.3 um landing with its two far corners cut 0.04 um at 45 degrees
     - 2.11 fA
     - 2.88 fA
     - 6.77

Attempt 3 was kept for the first channel. Every attempt still resets the node to within 1 mV of VRST in under 100 ns at the
slow corner (ss, 3.0 V, -40 C). In this model the leakage follows only the drawn n+ area and perimeter,
and a pix diffusion with no STI edge at all, which the rules do not allow, would still give 0.80 fA
at 1.55 V (1.9 mV/s). The row therefore stays unmet with 6.77 mV/s and is listed in
signoff/pending. The figure is from the schematic with the drawn geometry typed in.

The fourth attempt changed the bias, not the shape. Every reset NMOS now sits in one isolated
p-well (nBuLay under an NWell ring), and the well and its ring are both tied to VPW at 1.2 V, so the
pix junction sees at most 0.37 V of reverse bias over the pixel range and VPW's tolerance. The pix
diffusion went back to the kit's default (0.102 um2, 1.28 um), since the cut corners gave little.
The dark bench, run as ``signoff sim signoff/ductreadout.toml dark`` at each corner, now takes
the worst of the pixel at 1.22 V and at VRST and of VPW at 1.18 V and 1.22 V:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reset body
     - Worst case
     - Junction current
     - drift_mv_s (tt, slow, fast)
   * - 4
     - isolated p-well on VPW
     - pixel at VRST, VPW at 1.18 V
     - 0.78 fA
     - 1.839, 1.877, 1.822

The row dark_drift is met on the schematic at every corner, with about 6% of margin. The same
bench with VPW left open (``make review``, tt at 85 C) gives 7.06 mV/s, because the well floats to
within 0.1 mV of VSS and the pixel behaves as with a grounded body.

Operating point of the bias pin
-------------------------------

The first column_bias put the bench's ideal current sink straight onto the node between the mirror
and the poly resistor of the wide-swing cascode bias, and the first operating-point iteration went
singular. A PMOS pass device, always on and about 50 mV at 10 uA, now sits between the ibias pin and
that node.

Bench photodiode leaked 120 pA
------------------------------

The first readout met pixels_ok, but a dark pixel read 68.7 mV at 10x, which put every read about
7% of full scale above its nominal value. The photodiode model's clamp was the kit's dantenna
diode, whose area diode has a soft-breakdown term that ngspice does not scale with area. It passed
123 pA at 1.55 V and 27 C for every size tried, and 453 pA at the fast corner. The clamp is now the
n+/p-substrate junction of a kit hv NMOS with both diffusions on the node and its gate on the
substrate. It leaks 0.5 fA at 1.55 V (5.4 fA at the fast corner) and still holds a node at -0.61 V
for 1 nA. The dark pixel now reads 2.2 mV at 10x.

Channel transients crawled from an unreset pixel
------------------------------------------------

The power bench took over ten minutes for 26 us, against 19 s for the same record once the pixel
nodes started at the reset level. At the operating point every photodiode node floats near 0 V or,
with light, sits on the forward-biased n+/p-substrate diode, and the diode model (a 700 ns transit
time and megohm series resistances) forces tiny steps until the node has been reset. Every channel
bench now starts the photodiode nodes at VRST, as they are after an earlier read. The flush frame of
the readout bench still resets each node from there.

Readout bench operating point
-----------------------------

With the sequencer in its reset state, neither column has a selected follower, and the operating
point of the floating columns did not converge. Dynamic gmin, true gmin and source stepping all
failed, and the transient operating point had not finished after ten minutes. The readout bench now
ramps both supplies up from 0 V in 0.5 us with RST_N low, as the chip powers up, and releases RST_N
at 1 us.

Readout bench time step
-----------------------

The first readout run stopped at 18.5 us with a time step of 1e-20 s on the VDDD branch, at an edge
of the sequencer's outputs. The digital-to-analog bridges had 0.2 ns edges into the standard-cell
buffers. They now have 1 ns edges, and the buffers shape the edges that reach the level shifters.

Noise bench operating point
---------------------------

In the amplify phase inn and inp sit on capacitors only, and the operating point for .noise did not
converge. Both now have 100 Gohm to the levels that autozero leaves (out and VCM), with a pole below
1 Hz and a noise part under 1 uV from 1 kHz, and a nodeset at 1.5 V. The operating point with pixel
0 held in reset still fell back to the slow transient method, so the reset kT/C is now taken as
kT/C of the pixel node capacitance, measured by AC on a probe pixel with its reset off.

Ripple bench lost its quiet value
---------------------------------

The ripple bench kept the quiet run's sampled output as a vector of the first plot, which the later
runs could not see, so every phase failed. The noise bench lost its column gain the same way after
its first .noise run. Both values are now kept as control variables.

Noise operating point from the transient fallback
--------------------------------------------------

Every operating point of the noise bench came from ngspice's transient fallback after gmin and
source stepping had failed, so its levels were never checked. The pixel nodes were held through
1 Tohm and inn and inp through 100 Gohm. The pixel nodes are now held by sources of their own, and
inn and inp by 1 Gohm to OUT and VCM, so both phases converge by dynamic gmin stepping. The bench
prints the levels that it uses (OUT 1.49996 V, inn 1.49991 V, columns 2.18774 V in the amplify
phase). 1 Gohm puts a pole near 70 Hz, below the 1 kHz start, and its own noise, about 10 uV at
the column, stays in the figure. read_noise_uv at typical moved from 183.45 uV with the old holds
to 155.25 uV, both with VRST noise counted. The difference was not traced further, since the old
figure came from an unchecked operating point.

Ripple through the pixel wiring
-------------------------------

The first drawing of the core brought the rejection at typical from 55.85 dB on the schematic
down to 43.2 dB on the extracted core (``signoff sim signoff/ductreadout.toml ripple --corner
tt``). Removing groups of extracted capacitors from a copy of the run's netlist found the cause
in the pixel nodes alone. The pd Metal2 line ran from the left edge to the follower beside the rst
and sel lines, 0.59 fF to rst and 0.67 fF to sel in each pixel. Those lines swing a full VDDA at
every edge while the pixel floats (sel at the select, rst at the release), so each edge leaves a
step on the node that scales with VDDA at that instant. The signal pixel and the reference switch
at different times, so the two steps carry different ripple phases and add instead of cancelling.
The pix wire now runs only from the reset's source to the follower's gate, with the pd label on
it, and a vss Metal2 shield lies between it and the sel line. Both couplings fell below 0.05 fF,
and the rejection at typical is 55.74 dB on the extracted core, with 55.13 dB as the worst of the
10 mismatch samples.

Dark bench read the wrong junction on the extracted core
--------------------------------------------------------

The first dark run on the extracted core (``signoff sim signoff/core.toml dark --corner tt``) gave
0.78 fA at the 1.22 V level with VPW at 1.18 V, where the schematic gives 0.17 fA. Magic writes the
reset with pix on its drain pin, while the schematic has pix on the source pin, and the model
reports its source and drain quantities after its own interchange. The bench picked the side by
the interchange flag alone, so on the extracted netlist it took the vrst junction. benches/dark.py
now reads which pin pix lies on and turns the flag for the drain pin, and the extracted figures
match the schematic's within the node capacitance (1.849 against 1.839 mV/s at typical).

Follower curvature from the column's settling
---------------------------------------------

The first model bench fitted the ramp run (16 nA on pixel 0) from 0.2 us after the reset's
release, and found a follower curvature of -0.0152 per volt (``signoff sim
signoff/ductreadout.toml model --corner tt``). The column was still settling from the release
there, and between 0.2 and 1.9 us after the release it moved 1.2 to 1.5% more than the node. Fitted from 1 us after the
release, where the column follows the node with a gain of 0.9932, the curvature is -7.8e-5 per
volt and the node capacitance is unchanged at 412.8 fF. The fit now starts 1 us after the release.

Model bench past its time-out at the slow corner
------------------------------------------------

The first run of the model bench at all three corners together stopped at slow after 15 minutes,
while its readout was still running (``make parameters``). At slow the block runs took 7 minutes
and the 10x readout needs about as long again on a loaded machine. The bench's budget is now 25
minutes. Its CPU time at typical is 12 minutes, of which the readout takes 6 and the zero-light
offset run 3.

Readout past its time-out at the slow corner in CI
--------------------------------------------------

With the model bench in the channel's configuration, the first clean-clone CI run (``.ci/run``)
stopped the readout bench at slow after its 12 minutes, while the three model benches ran beside
it, each with its own readout. Every other row was met in that run. The readout at slow is the
slowest transistor run of the channel, and its budget is now 20 minutes.

Time-outs too close to the loaded run times
-------------------------------------------

The project's CI failed the channel's ``spec`` check on the commit whose clean-clone run had
passed here in 33 minutes; the part of its output on record ends with the verdict and does not
name the row. The passing clean-clone run's folders (build/signoff/ductreadout/spec, from the
command logs' and last outputs' times) show each run's wall time with all eight cores busy: the
30 mismatch samples of the offset bench took 166 to 210 s against a time-out of 240 s, the
reference-dark offset at slow 396 s against 480 s, the model bench at slow 1020 s against
1500 s and the readout at slow 808 s against 1200 s. A machine a few per cent slower, or more
crowded, stops the first two. Every time-out is now at least two and a half times the slowest wall
time seen there, and at least 5 minutes (offset 10 minutes, reference-dark offset 20, model 50,
readout 40, flow 25, the short benches 5 to 8). They guard against a hung run only; no figure
depends on them. The clean-clone CI run of 8f5b83e, with these time-outs, passed in 35 minutes;
its slowest offset sample took 227 s and the reference-dark offset at slow 413 s.

Dark drift at the top of VRST's range
-------------------------------------

The dark bench held the node at exactly 1.55 V, while VRST may sit 10 mV higher. Held at 1.56 V,
with VRST there too, the extracted core gave 1.886 mV/s at tt and 85 C (1.849 mV/s at 1.55 V), a
margin of 0.11 mV/s. The bench now holds the top of the range. As a fifth attempt on the dark
figure, the two far corners of the pix diffusion were cut 0.04 um at 45 degrees, the shape of
attempt 3, now inside the well. Magic extracts 1.23 um of perimeter in place of 1.28 um, and the
drift fell to 1.826, 1.861 and 1.81 mV/s at tt, slow and fast (``signoff sim signoff/core.toml dark
--at temp=85`` on the extracted core with the cut). The cut is kept. No shape that the rules allow
takes the perimeter further down, so the stretch row stays out of reach.

Gain at 10x low on the extracted amplifier
------------------------------------------

With every unit drawn at 11.5 um, the channel's gain at 10x came out at 9.770, 9.791 and 9.744 at
tt, slow and fast (``signoff sim signoff/ductreadout.toml gain`` with the drawn amplifier), 0.45%
from the limit at fast. The extraction puts about 6 fF of wiring beside each Cf: 3.0 fF from out
to inn and 3.1 fF from out to the extra plates, which sit on inn at 10x. That is 3% of Cf against
the 1% that the plan budgets for parasitics on the Cf side. Both Cf units (signal and reference)
are now drawn 11.35 um square, 5 fF under a unit, and the schematic says so. The channel's gain is
then 10.016, 10.039 and 9.988, and the amplifier's own row gives 10.055 to 10.096.

Two earlier drawings of the array missed in the extraction, before any simulation. With out
beside colref only, out coupled 12.6 fF to colref and 1.9 fF to colsig. A mirrored bus order then
put out beside extra, which added about 16 fF to Cf at 10x and brought the extracted ratio to 9.26.
Every bus under the array now runs between vss lines, in an order mirrored about the middle. The
signal side's Cf also had an extra unit beside it where the reference side's did not (3.9 fF from
out to extra against 2.4 fF from vcm to extraref). Each Cf now has Cin above, below and beside it
and the other side's Cf on its other side.

Amplifier layout rules
----------------------

The first drawings of the amplifier failed three of the kit's rules. One Metal4 plane on vss over
the whole cell was wider than 30 um and needed slits (Slt.c.M4), so it is cut into bands with
1 um gaps under the middle of each row of units, joined at the left edge. pSD stood 0.3 um around
the PMOS switches where 0.40 um is needed around thick-oxide gates (pSD.i1). The vss lines beside
the inn and inp channel put their Via2 off the edge of the Metal2 shield (V2.c1).

Phase margin printed past 360 degrees
-------------------------------------

On the extracted amplifier the stability bench printed 455.7 and 454.1 degrees for the 1x and 10x
loops, because the continuous phase (cph) of the loop gain had gathered a whole turn below the
crossover. The autozero loop, the worst, was right at 77.8 degrees. The bench now takes the
principal phase (ph) at the crossover, and gives 95.7 and 94.1 degrees for the two loops.

Level shifter layout
--------------------

After the NMOS row was compacted, the last reset drain and the pull-up's drain above it were joined
only to each other and not to the q track, and LVS found ten nets against nine. A via to the q
track joins them. The start-up figure of the level shifter alone is a few nanoseconds, since both
outputs follow the later supply's ramp, and signoff refused 0.005 us against 10 us as a likely
missing prefix. The bench lists the figure in as_printed.

Level shifter current before VDDD
---------------------------------

With VDDA up and VDDD still off, the input inverter is unpowered, both latch pull-downs are off
and q floats near mid-rail, so the outb inverter conducts. Two shifters drew 0.20 mA at slow,
0.40 mA at tt and 0.51 mA at fast from VDDA, on the schematic as well as on the extracted cell,
until VDDD ramped. A weak pull-down on q alone does not cure it, because when VDDD falls with the
input high the latch's pull-up holds q with about 29 uA at slow and -40 C.

The shifter now has a hold NMOS from q to VSS whose gate is the line vddd_off, driven by one
supply detector for the bank. The detector's sense NMOS (gate on VDDD) fights a 0.3/16 um PMOS
pull-up, and two inverters on VDDA drive the 24 hold gates and 60 fF of route. With VDDD below
0.55 to 0.75 V the hold device sinks about 200 uA against the pull-up's 29 uA, so once VDDA is up
out is low and outb high in either supply order and when VDDD falls alone. The bank then draws
under 0.01 uA from VDDA, and in operation the detector adds 0.52 to 0.72 uA (1.14 uA at -40 C,
3.6 V and VDDD 1.08 V with slow transistors, more with typical and fast ones there) against the
5 uA allowed (``signoff run signoff/level_shifter.toml``, extracted cells).

Three slips were met on the way. A PMOS shorter than the tallest in its well had its source strip
stop below the well tie, and LVS left two PMOS sources off vdda in both cells. The strips now run to
the tie. The vddd_off port track joined a single via and broke the Metal2 minimum area (M2.d), so
port tracks now run to the cell's edge. The first known-state measurement refused every run,
because its tolerance was a tenth of the smallest VDDA in the record, which is 0 V before the
ramp. It now takes VDDA inside the window that it judges.

The output stage was sized for 0.5 pF and had four fingers a device, so Magic extracted 21
devices a shifter. It is now sized for the 70 fF of the amplifier's lines, with every device one
finger, and one shifter extracts to its 11 schematic devices (the detector to 6). The 24 shifters
and the detector hold 270 devices where the shifters held 504.

Crossings' gain bench past its time-out with the drawn amplifier
----------------------------------------------------------------

The first ``make crossings`` with every block extracted stopped the gain bench at slow_cold_high
and slow_mos_fast_passives after its 3 minutes, a budget set when the amplifier and the level
shifters were schematics. At the two fast crossings the bench took 162 and 172 s of CPU. The
benches of review/crossings.toml now follow the channel's rule: at least two and a half times the
slowest run seen, and at least 5 minutes (gain 12). In the second run the gain bench took 188 and
193 s at the slow crossings, and every row was met. The target now writes each run's wall time
beside its CPU time.

Run times with every block extracted
------------------------------------

With the amplifier and the 24 level shifters extracted, the channel's netlist holds about 790
transistors: 504 in the level shifters (21 each, since every finger is a device of its own in the
extracted netlist, against 10 in the schematic), 110 in the amplifier, 83 in the core and 96 in the
bench's stdcell buffers. The readout at tt took 1833 s of wall time in a fresh clone (``make
readout``). A profile of its first 2 us (ngspice's ``rusage all``) spends 83% of the time in
loading the devices' equations. With the shifter merged to its 10 schematic devices, and its
extracted capacitances kept, the same 2 us took 24.7 s in place of 31.1 s, so the fingers cost a
fifth of the run and the rest is the number of PSP devices itself. Of the 947 time points of those
2 us, 232 fall in the 10 ns after the clock's falling edge, where nothing in the channel moves but
the clock's own breakpoints, and 331 in the 12 ns around the rising edge.

The first clean-clone CI run with the drawn blocks was stopped by hand after 23 minutes, because
its offset samples took up to 16 minutes each against a time-out of 20 and the slow readout had
never been timed with the drawn blocks. The time-outs were raised, and the clean-clone CI run of
4135555 passed with all four configurations at SIGNOFF PASS in 8056 s (134 minutes). Its slowest
runs with every core busy: the model bench 65 minutes (slow), the readout 52 (slow), the
reference-dark offset 27 (slow), each of the 30 offset samples up to 15, start-up 8.1, the flow
7.9, ripple 7.3, power 7.3, settle 5.7 and gain 4.1; the spec check alone took 7763 s. Against the
plan's budget of CPU time (readout under 10 minutes a corner, offset under 3 minutes a sample,
every other bench under 2), the offset samples and the benches of the whole channel now take three
to five times as long, and CI misses its aim of 30 minutes. The time-outs now follow the rule
of two and a half times those wall times (readout 150 minutes, model 170, reference-dark offset 70,
offset 45). The miss stands in signoff/pending as ci_time. Two levers were seen: the shifter drawn
with one finger a device (measured, a fifth of each run of the whole channel) and the time points
at the clock's falling edge (a quarter of the points, their saving not measured). Neither is
built, and even both together, estimated at about 1.6 times, fall short of the factor of four that
the aim needs.

Sequencer clock as a digital source
-----------------------------------

The analog clock (a PULSE source through an adc_bridge into d_cosim) set a breakpoint at each of
its edges, and a quarter of the readout's time points followed its falling edge, where nothing in the
channel moves. A d_source clock file in its place, with its rising edges where the analog clock's had
reached the sequencer, cut the time points of a 6 us window of the readout by about half, but the
transient stopped with "timestep too small" on the VDDD branch, at 4.15 us with the default d_cosim
delay and at the first control edge (1.25 us) with a 20 ns delay. Trapezoidal integration stopped at
4.15 us as well. A 2 ns limit on the time step ran, but took 4132 points against 2950.

The common cause was found in the readout's log: ngspice sets trtol to 1 in any deck with XSPICE
devices ("Reducing trtol to 1 for xspice 'A' devices"), where every bench without them keeps the
default of 7. Runs of the first 12 us of the readout at tt (``signoff sim`` of a copy of the readout
deck with t_stop at 12 us, each ngspice run on one thread beside other runs):

.. list-table::
   :header-rows: 1

   * - Clock, trtol, longest step
     - Accepted time points
     - CPU seconds
     - Result
   * - PULSE, 1, 10 ns (the deck before)
     - 6605
     - 114.9
     - reference
   * - PULSE, 7, 10 ns
     - 4986
     - 92.3
     - the flush frame's three samples within 0.12 mV of the reference row at 10x
   * - sawtooth, 1, 10 ns
     - 1667
     - 42.8 (stopped)
     - timestep too small at 4.05 us, on the VDDD branch
   * - sawtooth, 7, 50 ns
     - 3830
     - 80.6
     - the same samples within 0.19 mV
   * - d_source, 7, 50 ns
     - 2145
     - 62.7 (failed)
     - d_cosim: time reversal in Icarus (1.2514 us back to 1.2357 us)

The sawtooth is a PWL clock with the 2 ns rise of the PULSE, repeated every 100 ns, that ramps back
down over the rest of the period, so that only its rising edge sets breakpoints; the sequencer acts
on the rising edge alone. The sawtooth of the first attempt was a PULSE with a width of 0, which
ngspice reads as its default width: that clock stayed high after its first edge, and its stop at
1.46 us said nothing of the sawtooth. A d_source clock fails with trtol at 7 as well, in another
way: a clock event handed to Icarus at a time point that the analog solver later rejects cannot be
taken back. No readout run with the analog sawtooth has reported a time reversal.

The readout decks (benches/sequencer.inc and benches/readout.inc, used by the readout bench, the
model bench's transistor readout and the review readouts) now take the sawtooth clock, ``set
xtrtol=7`` and a longest step of 50 ns, half a clock period. The whole readout at tt took 515 CPU
seconds (``signoff sim signoff/ductreadout.toml readout --corner tt``), its 20 reads within 0.19 mV
of the reference run at 10x (0.019% of full scale) and within 0.010 mV at 1x, all 20 within their
limit.

Lead-in of the offset bench
---------------------------

The offset samples now start from a lead-in in place of the flush frame. The first lead-in had
3-cycle slots with each pixel released one cycle after the handover, and pixels 1 to 9 read 0.024
to 0.046 mV low at tt. After a handover the column takes about 0.4 us to settle (13 mV off 45 ns
after the deselect), and VRST is still disturbed through the pixels held in reset, so the release
caught an unsettled column. The slots are now six cycles long (select, deselect of the pixel
before, release in the last cycle), 31 us in all against 51 us for the two frames. Slots of 8
cycles gave the same residual. With mismatch off and the shifters in place the ten offsets agree
with the two-frame run within 0.0022 mV at tt, 0.0008 mV at slow and 0.0030 mV at fast. Because
the integration windows now differ from pixel to pixel, the model subtracts each pixel's own dark
drift.

Line sources for the autozero pair
----------------------------------

With every line of the mismatch samples from a source (the extracted shifter's levels, edges and
output resistance), the ripple samples agreed with the decks with shifters within 0.3 dB, but every
offset came out about 0.020 mV high, in the samples and with mismatch off. The difference built up in
the amplifier over the microsecond after the clamp, not at the pixels or the columns. Edges measured
on the amplifier's az load in place of the reset line's had already halved it from 0.040 mV, and az
and azb skew, the double filtering of the edge through the source resistance and 5 fF of missing
output capacitance each moved it by 0.002 mV or less. The autozero pair now comes from one drawn
level shifter with its detector in both mismatch decks, and the other 22 lines stay sources. The
first two offset samples then agree with the channel's offset bench within 0.0073 mV
(+0.0058 to +0.0073 mV in sample 1, -0.0020 to -0.0055 mV in sample 2), and the two ripple samples
within 0.10 dB (``signoff sim`` at tt with two samples, against the offset runs of the clean-clone
CI run of 932ea23, which was stopped after its offset samples, and the reference run's ripple
samples).

Run times of the cheaper benches
--------------------------------

Each lever was measured on one bench at one corner (tt) before it went in. CPU seconds are user
plus system time of one ngspice run. A figure "in the CI run of ed57640" is that run's wall time of
the bench, with every core busy, shared out over its runs, so a little above their CPU time.

.. list-table::
   :header-rows: 1

   * - Lever
     - Bench
     - Before
     - After
     - Figures
   * - level shifter redrawn, one finger a device (21 to 11 extracted devices)
     - first 2 us of the readout
     - 31.1 s
     - 24.7 s
     - measured with the old shifter merged to its schematic devices
   * - stdcell buffers replaced by sources with the buffer's edge behind 1.3 kohm
     - readout, whole
     - 1293 s
     - 1055 s
     - every read within 0.0014% of full scale
   * - the same
     - gain
     - 102.4 s
     - 93.8 s
     - gain_10x, gain_1x and follower gain equal to the printed digits
   * - lead-in of ten 6-cycle slots in place of the flush frame
     - one offset sample (old shifter)
     - 551 s
     - 381 s
     - offsets within 0.0033 mV with mismatch on
   * - line sources for 22 lines, autozero pair from a drawn shifter
     - one offset sample
     - 381 s
     - 91 s
     - see the comparison below
   * - line sources for every line
     - one ripple sample
     - 307 s
     - 54 s
     - rejection within 0.28 dB (0.10 dB with the autozero pair drawn)
   * - the model bench's readout beside its block runs
     - model, one corner
     - one thread
     - two threads
     - wall time only, CPU unchanged
   * - sequencer clock as a digital source
     - first 6 us of the readout
     - 2950 points
     - stopped at 4.15 us
     - not kept (section Sequencer clock as a digital source)
   * - sawtooth clock, trtol 7 and a 50 ns longest step in the readout decks
     - readout, whole
     - 1260 to 1440 s a corner in the CI run of ed57640
     - 515 s
     - reads within 0.019% of full scale of the reference run (section Sequencer clock as a
       digital source)
   * - the same
     - model, tt (its transistor readout 32965 time points in the reference run, 14721 now)
     - 980 s of wall time a corner, on two threads, in the CI run of ed57640
     - 842 CPU s, 435 s of wall time
     - parameters and errors in the CI run
   * - reference-dark record ended after its read frame's last slot (t_end 201 us to 126 us)
     - reference-dark offset
     - about 620 s a corner in the CI run of ed57640
     - 332 s
     - all eleven printed offsets equal to the CI run of ed57640
   * - the known-state bank as two shifters with m=12 in place of 24
     - known state, tt (four runs)
     - about 150 s
     - 18.9 s
     - currents within 0.04%, output levels within 2e-11 V, but not kept: ngspice can drop an m=
       on a subcircuit silently, so the bank keeps its 24 instances
   * - ripple from the four phases alone, without the quiet run
     - ripple, tt
     - five runs
     - four runs, 110 s
     - rejection 54.82 dB and ripple amplitude 0.3526 mV, equal to the CI run of ed57640
   * - longest step 5 ns in place of 1 ns
     - settle, tt
     - about 160 s
     - 45 s
     - settle_ns 1599.0 equal, final level 0.01 mV apart
   * - longest step 20 ns in place of 5 ns
     - start-up, tt
     - about 260 s
     - 61 s
     - startup_us and every figure of the rows equal
   * - longest step 100 ns in the reference-dark offset
     - reference-dark offset
     - about 620 s
     - 275 s
     - not kept: pixels 1 to 9 moved by 0.28 mV
   * - longest step 100 ns in the offset samples
     - offset samples 1 and 2, tt
     - 85 s a sample
     - 56 s a sample
     - not kept: offsets moved by up to 0.30 mV

The clean-clone CI run of ed57640 took 260 CPU minutes and 38 minutes of wall time, against 392
and 57 for f18baff. The sums of each bench's run times in that run, with every core busy (so a
little above their CPU time), are: readout 67 minutes (three corners), model 49 (two threads a
corner), the 30 offset samples 36, the reference-dark offset 31, start-up 13, the flow 9, the ten
rejection samples 9, settle 8, ripple 8, the level shifter's known-state rows 7.5, gain 5 and
power 3. The 180-minute budget needed about 80 minutes more, and the readouts with the sequencer
(the three of the readout bench and the three of the model bench) were the largest share.

With the second set of levers in the table (sawtooth clock, trtol 7 and a 50 ns longest step in the
readout decks, the reference-dark record ended after its last read, ripple from four runs, longer
steps in settle and start-up), the clean-clone CI run of 6851c11 took 172 CPU minutes (10341 s)
and 32 minutes of wall time, with all five configurations at SIGNOFF PASS. Against the reference
run the three readouts' 60 reads moved by at most 0.019% of full scale, the model's error by
0.022% of full scale and settling by 1 ns. Every other figure of the channel's configuration is
that of the run of ed57640 to the printed digit.

The cheaper benches were compared with the reference run of 4e37f5f sample by sample. Rejection
moved by at most 0.14 dB at the corners and 0.24 dB in a sample, gain by 0.003%, power by 0.013%
and the model's error by 0.004% of full scale. Of the 30 offset samples, 25 stay within 0.01 mV at
every pixel and five miss by up to 0.0151 mV (samples 1, 9, 19, 20 and 25), and the systematic
offset of pixel 1 at fast moves by 0.0109 mV. Every sigma moves by 0.27% or less. The same
offset deck of sample 1, with the unused autozero line sources left in and so with other
breakpoints, read 0.007 mV lower than without them, so a change of the time steps alone moves an
offset by most of the 0.01 mV tolerance.

Crosstalk through the shared reset in the short column's lead-in
-----------------------------------------------------------------

The first short-column bench held every photodiode at VRST through its transfer switch and the reset
until its release, as the reference's photodiodes are held through the idle. In pixel 1, photodiode a
was released while b, c and d were still held, so their photocurrents (9.2 nA in all) flowed through
the shared reset and lowered the level at which a was released by 97 uV. The dark photodiode then read
0.82 mV at 10x, 0.082% of full scale against a limit of 0.1% (``signoff sim
signoff/ductreadout_shared.toml short --corner tt``, with the node voltages saved). The sequencer
never holds two signal photodiodes of a pixel at once in full mode, so this was the bench's doing.
Each photodiode is now reset through its own transfer switch alone, for the 17 cycles of a slot's
reset, before its release. The same run then gave 0.0022% of full scale.

Shared channel's VDDD on a node of its own
------------------------------------------

The first whole shared channel drew 1.15 mA from VDDA, against 0.21 mA for the short column and
the 3T channel. Every supply detector held its shifters, because its VDDD gate sat at 0 V while the
bench's VDDD was at 1.2 V. The run's log listed a node named {vddd}: on the long subcircuit call of
the shared channel, ngspice had taken the token vddd (a node, and also the corner's parameter
vddd) for the parameter, and connected the channel's VDDD port to a node of that name. The 3T
channel's call, with the same token, was not affected. A deck with the same call connected VDDD
correctly until one more .param line was added after it. The bench's VDDD node is now vddd_pin,
and a run of the first 6 us drew 0.21 mA from VDDA (``signoff sim signoff/ductreadout_shared.toml
readout --corner tt`` with t_stop at 6 us).

Whole shared channel past 15 minutes a run
------------------------------------------

The first binned readout of the whole shared channel ran the sequencer's lead-in, a flush frame, a
10x frame and a 1x frame in one transient of 87 us. It took 1026 CPU seconds at tt (``signoff sim
signoff/ductreadout_shared.toml readout --corner tt``), over the 15 minutes that a single run may
take. The channel holds about 1030 transistors, 748 of them in the 68 level shifters, so each time
point costs about twice that of the 3T channel. The 10x and the 1x frame now run apart, each after
the lead-in and a flush frame (62 us), and the 1x run took 831 CPU seconds with three other runs
beside it.

CPU time of the shared column
-----------------------------

The shared column's CI runs took about 69 CPU minutes (clean-clone CI run of 6bec11b, with a
full-mode run beside it) against the 60 of its budget. A whole run of signoff/ductreadout_shared.toml
alone took 3993 CPU seconds at d1bedd1 with other runs beside it (``/usr/bin/time signoff run
signoff/ductreadout_shared.toml`` in a fresh clone): the two whole-channel readouts about 47% of
the wall time of its runs, the 30 offset samples 26%, the shared sequencer's flow 12%, the ripple
runs 10%. Each lever was first run on one bench at one corner. Comparisons of CPU time are between
runs made side by side, since the same run took up to half as long again with other runs beside it.

.. list-table::
   :header-rows: 1

   * - Lever
     - Run
     - Result
   * - A sine clock of 10 MHz, which sets no breakpoint
     - binned 10x readout at tt, whole and its first 20 us
     - 645 CPU s with other runs beside it (the sawtooth's run took 747 in a later run), but the
       sequencer saw each rising edge at the first time point
       past the crossing, up to 50 ns late, and the reads moved by up to 2.7 mV at 10x (0.27% of
       full scale; pixel 0 from -0.78 to -3.44 mV). Not kept.
   * - A ramp clock whose only corners are the wrap and the crossing, so that the edge falls on a
       time point
     - the same readout, side by side with the sawtooth
     - 726 against 747 CPU s (3%). Not kept.
   * - Control edges of 0.3 and 0.5 ns in place of the buffer's 0.16 and 0.12 ns
     - first 20 us of the readout, three runs side by side
     - 5745 and 5731 time points against 5826, 19085 Newton iterations against 19390 (under 2%).
       Not kept.
   * - A longest step of 25 and 50 ns in the short column's offset deck, in place of the 10 ns that
       the deck's time step sets
     - offset sample 1 at tt
     - 16.5 and 15.4 CPU s against 20.0, but the offsets moved by up to 0.035 and 0.29 mV; with a
       charge tolerance of 1e-16 or 1e-18 C, 50 ns still moved them by 0.01 to 0.02 mV, and 10 ns
       gave the offsets of the default tolerance within 0.001 mV. Not kept.
   * - The shared sequencer's flow with a placement density of 0.45 or 0.5 (the placer held both at
       its floor), or on one thread
     - ``make -f $FLOW_HOME/Makefile`` with shared.mk and the one setting changed
     - detailed routing 467 CPU s against 501; the whole flow on one thread 621 CPU s against
       about 620. Not kept.
   * - Three ripple phases, 120 degrees apart, in place of four
     - ripple_full and ripple_binned at every corner
     - a quarter fewer ripple runs; every rejection within 0.03 dB of the four-phase figures. Kept:
       the fit takes the first harmonic of the reads over three or more even phases (tests added),
       and the 3T benches keep their four.
   * - KLU, ngspice's other direct solver, in place of Sparse 1.3
     - first 20 us of the readout, side by side; then the whole configuration
     - the same 5826 time points, 178 against 221 CPU s (matrix load 147 against 168 s, factor 11.7
       against 28.3 s). The whole configuration then gave every read of both readouts within 0.001
       mV, the power and every row's figure within its last printed digit (offset sigmas within
       0.00003 mV) of the run without it. Kept for signoff/ductreadout_shared.toml; the 3T
       configurations and the review runs keep Sparse 1.3.

With both kept, a whole run of signoff/ductreadout_shared.toml took 3081 CPU seconds (51 CPU minutes)
and 11 minutes of wall time, with one other run beside it (fresh clone of 7c5dc92, which added KLU).
The 15-minute limit of a single run still keeps the 10x and the 1x frame in two runs, each after a
flush frame.

Times near 1 s in the long-frame deck
-------------------------------------

The first long-frame deck measured the second frame's reads with ``meas ... at=$&t`` in its control
section, t being the stretch plus a clamp or sample time. In the 1 s run every column step came out
flat and OUT sat at VCM: ngspice writes a vector out with six digits, so 1.0000105 s became 1.00001 s
and every measure landed up to 5 us off its read, where the controls were still (``signoff sim review/shared.toml
long_frame --corner tt --at temp=85``; a two-line deck echoing 1.0000105 printed 1.00001). A .meas
line in the netlist, which keeps the time as a parameter, ran but left no vector for the control
section to use. The lines include now carries a marker source that rises 50 ns after each clamp and
falls at each sample of the second frame, stretched with the controls, and the deck measures ``when
v(mark)=0.5`` on its rises and falls. The same deck first named its records reference.$index.$k,
which ngspice read as a variable named index.; the names now use colons.
