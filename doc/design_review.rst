Design review
=============

The channel plan was reviewed before design work by working concrete cases through it, and the
plan was changed for each fault found. A second reading of the plan and the specification added
three cases (R1 to R3 below). The move of every reset into an isolated p-well on VPW was reviewed
the same way (W1 to W5), and the review of the first channel asked for four repairs of its benches
(R4 to R7). The table keeps each failing case, its severity, the fix, and the
test or run that covers it now. Unless a row says otherwise, a figure is from the schematic at the
typical corner, in the run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - The reset was released at cycle 7 and OUT sampled at cycle 20, so a lit pixel kept
       discharging through the sample. A full-scale 10x read came out about 11% of full scale
       low, and OUT ramped 40 mV/us, so settling had no final value.
     - serious
     - Both resets are held from cycle 4 through the sample and released at cycle 21. The read is
       Iph x (Tframe - 1.8 us) / Cnode, in pixels_ok and in the measurement module.
     - readout at frame_cycles 250 prints each read against that nominal (row function_typical,
       CI). ``make review`` runs frames of 500 cycles, outside CI. Recorded at typical: pixel 9 at
       10x reads 0.9824 of nominal at 250 cycles and 0.9828 at 500, so the window holds at both
       lengths. The settle bench runs with 15 nA on the pixel. The model bench (row model, CI)
       takes the follower gain and the node capacitance from block runs and the window from the
       sequencer's cycle counts, and holds the model to the ten 10x reads of the transistors
       within 0.29 to 0.45% of full scale on the extracted core.
   * - 2
     - The autozero loop carries Cin to a column at 1/gm of the follower behind the az switch.
       Budgeted in unity feedback into 5 pF, the margin there came out at 40 to 50 degrees.
     - serious
     - The margin is measured in the autozero loop as wired. The az switches are at most 1 kohm at
       the slow corner (428 ohm at typical).
     - stability: loop gain broken at the gate of the drawn input device on inn (benches/stability.py
       moves that gate to a port of its own in the extracted amplifier), with the switch, Cin, the
       selected pixel and column_bias in place, in autozero, 1x and 10x. Worst of the three is the autozero
       loop. Slow and fast corners run in CI.
   * - 3
     - The signal and reference steps use VRST at releases a frame apart. A reset draws up to
       650 fC from an overexposed pixel, and a slow VRST put the next pixel 8% to 37% of full scale
       wrong. A capacitor-only photodiode let an overexposed node run far below ground.
     - serious
     - VRST has 1 kohm and 20 pF in the core, and the reset is held 1.7 us. The photodiode model has
       a kit n+/p-substrate diode.
     - The readout bench feeds VRST through 1 kohm. ``make review`` runs the readout with pixel 4
       at 40 nA, in its clamp every frame, beside a dark pixel 5, and again with both dark.
       Recorded at typical: pixel 5 reads 2.096 mV at 10x beside the overexposed pixel and
       2.199 mV beside the dark one, a difference of 0.01% of full scale.
   * - 4
     - With nothing selected the columns ran up towards VDDA and kicked VCM and the OTA at slot 0,
       so pixel 0 read apart from pixels 1 to 9.
     - serious
     - sel_ref stays high while enabled, select hands over make before break, pixel 0 stays
       selected during the idle, and VCM has 1 kohm and 10 pF.
     - The logic bench checks make-before-break and the idle selection. settle starts from a
       30-cycle idle and measures slot 0. offset prints offset_p0_less_rest_mv.
   * - 5
     - The reference integrated through the whole idle before slot 0 but only 21 cycles before the
       other slots, so only pixel 0 had the reference's dark signal subtracted in full.
     - serious
     - rst_ref is held through the idle and released 7 cycles before the clamp of slot 0.
     - The logic bench checks the rst_ref low time before every clamp (700 ns through the level
       shifters in the d_cosim bench). offset_reference_dark reads a dark frame of 1000 cycles with
       1 nA on the reference, and the project's row of that name holds pixel 0 against the mean of
       pixels 1 to 9 within 0.5 mV at every corner (-0.041 to -0.049 mV on the extracted core).
       The planted fault fault_logic releases the reference at cycle 21 of every slot, and the
       logic bench counts 134 failures on it (CI).
   * - 6
     - The kit's PSP model puts 1e-15 S between drain and source, which alone feeds 0.35 fA at the
       1.2 V floor, and the kit's hv NMOS has no GIDL.
     - serious
     - drift_mv_s is the physical leakage from the model's junction, gate and channel currents at
       1.2 V and at VRST, and drift_raw_mv_s prints the raw node current beside it.
     - dark at 85 C prints both, and drift_same_sign. With the isolated well the row is met on the
       schematic and on the extracted core (1.810 to 1.861 mV/s at 1.56 V, extracted, CI run of
       4135555). The bench finds the
       reset by its nets, so the figure is the model's own on either netlist.
   * - 7
     - The OTA's ripple is stored at the clamp and seen again at the sample, which multiplies it by
       up to 1.62 at 1 MHz, and the worst of four fixed phases can read 0.71 of the true peak.
     - serious
     - The OTA's closed-loop supply gain at 1 MHz is kept at -24 dB or below (-63 dB at typical
       in the OTA bench), and the bench fits the sampled error in quadrature from four phases.
     - ripple in CI at every corner. A unit test fits a sinusoid offset by 45 degrees.
   * - 8
     - A 20 uA tail gave an internal slew rate of 7.5 to 10 V/us and little settling margin at the
       fast corner.
     - minor
     - 30 uA tail.
     - settle in CI at every corner.
   * - 9
     - At the slow corner the column source keeps its headroom only if the follower's overdrive
       stays under 0.21 V.
     - minor
     - Follower W/L of 4 or more at 10 uA (8/0.4 in two fingers).
     - gain prints column_source_vds_v at the reset level at every corner.
   * - 10
     - Thirty whole-channel samples with d_cosim would push CI past its time.
     - minor
     - The offset bench drives the level shifters from stimuli, one flush and one read frame.
     - The bench time of every run is in the signoff log.
   * - 11
     - .noise in the amplify phase misses the OTA and column noise stored on Cin when az opens.
     - minor
     - A second .noise run in the autozero phase adds it, with the switches' kT/C from the netlist.
     - noise in CI at every corner.
   * - 12
     - With VDDA up before VDDD the 24 level-shifter latches come up in random states.
     - minor
     - The start-up bench runs both supply orders.
     - startup prints both orders and takes the worse.
   * - R1
     - ENABLE dropped and raised again without RST_N: every pixel has integrated through the pause,
       so the first frame after the restart is wrong, but a sequencer that clears valid only on
       RST_N marks it valid.
     - serious
     - ENABLE low lets the current frame finish and then stops with the reset-state outputs.
       valid stays low through the first whole frame after every start, and gain is taken again.
     - The logic bench drops ENABLE inside a frame, for one cycle, and during the idle, and checks
       that no valid read follows a restart before a whole frame. It passes (0 failures).
   * - R2
     - The signal pixel and the reference are released from VRST a frame apart, so VRST's noise
       and drift between the two releases reach OUT at full gain. With 1 kohm and 20 pF, noise up
       to 8 MHz passes; 200 uVrms on VRST adds 283 uV at the column, and 1 mV of drift in a frame
       gives 10 mV at OUT. No limit covers it, and the benches use a quiet VRST.
     - serious
     - VRST needs its own limits on noise up to 8 MHz and on drift over one frame, and the read
       noise figure must count that noise for two independent releases.
     - VRST is specified at most 50 uVrms from 1 kHz to 8 MHz and at most 0.1 mV of drift over one
       frame. read_noise_uv counts that noise for two releases (70.7 uV at the column), with a unit
       test of the sum. The drift limit stands in the levels table of the README.
   * - R3
     - A settle bench whose record ends shortly after 2 us has no settled value, and a loop twice
       as slow as budgeted still passes.
     - serious
     - The settle bench holds az low and both resets high for 7 us after select and takes the
       final value from the last 0.5 us of the record.
     - settle in CI at every corner.
   * - W1
     - With the NWell ring on VDDA, VPW up before VDDA (or VDDA falling first) forward-biases the
       well-to-ring junction, about 1 mA from a stiff VPW.
     - serious
     - The ring is tied to VPW with the well, so the well-to-ring junction is never biased.
     - startup_vpw in ``make review`` (tt, schematic, isolbox in the bench). With VPW first the
       unpowered pixel nodes sit near 0 V, and the 13 reset pix junctions draw 32 uA from VPW at
       the first instant. VPW sags to 0.88 V through its 10 kohm, and the current falls below
       1 uA after 0.3 us, once the photodiodes have charged. With VDDA falling first the VPW
       current stays under 66 nA. The model has no bipolar action, so the lateral transistor
       of the reset is not simulated in that first 0.3 us. The CI start-up bench runs with VPW up
       from t = 0 and prints the VPW current.
   * - W2
     - Magic might join a reset to the well tap only when their diffusions lie close together.
     - serious as raised, not confirmed
     - Taps sit beside the sources, never touching them. A two-pixel test cell goes through Magic
       and netgen first.
     - ``make twopixel`` runs DRC, LVS and the extraction of the two-pixel cell. Both resets
       extract with their bulk on vpw. In the extracted core every one of the 13 resets has its
       bulk on vpw, and LVS matches.
   * - W3
     - Magic extracts no well capacitance or isolbox, and with VPW open the ring's leakage could
       only leave through the pixel diffusions.
     - minor
     - Benches that power the core put the kit's isolbox (6.17 by 72.44 um, the drawn ring)
       between vpw and vss. A VPW-open case is run once.
     - dark_vpw_open in ``make review`` (tt at 85 C, schematic): the well floats to within 0.1 mV of
       VSS and the drift is 7.06 mV/s, as with a grounded body.
   * - W4
     - VPW within 20 mV of 1.2 V can sit above a 1.2 V floor, and at 1.18 V the reverse bias at VRST
       is 0.37 V.
     - minor
     - The lowest in-range pixel level is 1.22 V. The dark figure is the worst over 1.22 V and VRST
       and over VPW at 1.18 and 1.22 V.
     - dark in CI at every corner on the extracted core, with the worst case printed. It is the
       pixel at the top of VRST's range with VPW at 1.18 V at every corner (1.861 mV/s worst, slow,
       CI run of 4135555).
   * - W5
     - The KLayout deck does not check NBL.d (2.2 um from nBuLay to an unrelated NWell).
     - minor
     - The followers' wells sit 2.3 um from the nBuLay. The project's layout rule script measures
       NBL.d beside LU.b and the wide-metal spacings.
     - ``make rules`` in CI on the drawn core (0 violations of each rule). Its unit tests plant
       each rule at known distances. The planted fault fault_layout drops the substrate taps of the
       middle pixels, and the script reports LU.b.
   * - R4
     - The settle bench selected pixel 0 from t = 0, so the column's step was not inside the 2 us.
     - serious
     - Pixel 9, held at VRST, keeps the column until pixel 0 is selected at t_select, and hands it
       over one cycle later, make before break.
     - settle in CI at every corner (1456 to 1506 ns on the extracted core).
   * - R5
     - The noise and dark benches reached their operating points only through ngspice's transient
       fallback.
     - serious
     - The noise bench holds the pixel nodes with sources and inn and inp through 1 Gohm. The dark
       bench converges by gmin stepping. Both print the levels that they use.
     - noise and dark in CI. No run falls back to the transient operating point (see Design
       failures, section Noise operating point from the transient fallback).
   * - R6
     - The start-up bench started the photodiode nodes at VRST while its supplies started at 0 V.
     - minor
     - The photodiode nodes start at 0 V.
     - startup in CI at every corner.
   * - R7
     - Finding 5 had no run with a dark reference.
     - serious
     - offset_reference_dark, as in row 5.
     - CI at every corner.

Review of the signed-off channel
--------------------------------

The signed-off channel was read as at a design review: a clean-clone run of its main job, the
extracted core's netlist, the readout, dark and model benches' outputs, and runs that its benches
did not make. The findings S1 to S5 below were repaired while the amplifier and the level shifter
were drawn. L1 was found while the level shifter was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - S1
     - ``make readout`` stopped on a fresh clone, because the core's layout was not built.
     - serious
     - ``make readout`` builds every layout that it simulates (``make layout``).
     - In a fresh clone of fb6a594, ``python3 -m pip install -r requirements.txt`` and then ``make
       readout``, as the README says: it built the sequencer and the three layouts, ran the readout
       at tt on the extracted core, amplifier and level shifters, read all 20 pixels within 0.62%
       of full scale and wrote build/readout.png, in 1833 s of wall time with one other simulation
       running beside it. Met.
   * - S2
     - Pixel 9's select line ran 50 aF from pdref, and its edges fell inside the reference's
       7-cycle integration, so pixels 9 and 0 read +0.40 and -0.40 mV at the column against
       pixels 1 to 8.
     - minor
     - A dummy pixel with its select on vss and its reset on sits between pixel 9 and the
       reference.
     - The model bench on the extracted core, amplifier and level shifters (``signoff sim
       signoff/ductreadout.toml model --corner tt,slow,fast``): the ten systematic offsets at the
       column line lie within 0.0005 mV at tt (0.0818 to 0.0823 mV), 0.0007 mV at slow and
       0.0012 mV at fast. The row offset_systematic holds the spread to 0.05 mV at every corner in
       CI, and the clean-clone CI run of 4135555 gave the same three figures. Met.
   * - S3
     - VRST had no tolerance, and the dark bench held the node at exactly 1.55 V. The pix junction
       leaks more with every mV above that.
     - serious
     - VRST is 1.55 V within 10 mV in the README and the datasheet. The dark bench holds VRST and
       the node at 1.56 V, the top of the range.
     - The core's dark bench at 85 C with VRST and the node at 1.56 V (``signoff run
       signoff/core.toml``, extracted core): 1.826, 1.861 and 1.81 mV/s at tt, slow and fast, a
       margin of 0.139 mV/s to the 2 mV/s row at slow, the same figures in the clean-clone CI run
       of 4135555. The cut of the pix diffusion's far corners
       was tried as the lever on the perimeter and kept (design failures, section Dark drift at
       the top of VRST's range). Met.
   * - S4
     - build/readout.png, the transfer curve and some captions said "schematic" for runs whose core
       was extracted.
     - minor
     - Every plot and caption names what was simulated.
     - The readout plot, the transfer curve, the datasheet's captions and its characteristics
       table name the extracted core, amplifier and level shifters. Read in full after the change.
   * - S5
     - An overexposed pixel forward biases its reset's pix diffusion into the shared well, which
       then injects into the other pixels' pix diffusions as a lateral NPN. The kit has no model of
       it, and 1e-6 of a 50 nA clamp current fills a neighbour's 10x range in a 1 s frame.
     - serious, no model
     - Every reset sits in a pocket of its own, the pockets separated by NWell strips on vpw over
       the common nBuLay, each with its own p-tap beside (never touching) its reset.
     - ``make twopixel``: the kit's DRC and LVS pass on a cell of two pixels in two pockets
       (262.7 um2), and its extracted netlist has both resets' bulks on vpw. The extracted core of
       ``signoff run signoff/core.toml`` has 14 reset NMOS (ten pixels, the reference and three
       dummies), each with its bulk on vpw. Counted in build/gds/core.gds with KLayout, the nBuLay
       less the NWell falls into 14 pockets, each holding one reset gate and one p-tap that touches
       no n-diffusion. ``make injection`` (model at tt, 85 C): a dark neighbour at 10x reaches full
       scale after 819 ms with 1e-6 and after 8.3 ms with 1e-4 of a 50 nA clamp current, and the
       datasheet states this with the guard. The injection itself is not simulated, so the share
       that the pockets leave stays unknown: open, no model.
   * - L1
     - With VDDA up and VDDD still off, the level shifter's input inverter is unpowered, both
       latch pull-downs are off and q floats near mid-rail, so the output inverter conducts. Two
       shifters drew 0.20 mA (slow) to 0.51 mA (fast) from VDDA, on the schematic and on the
       extracted cell alike, about 2.4 to 6 mA for the 24 of the channel, until VDDD ramped.
     - minor
     - A hold NMOS on q in every shifter, switched by one supply detector for the bank (D2 below).
     - Fixed. See D2.

Review of the drawn channel
---------------------------

The channel with every analog block drawn was read as at a design review: a clean-clone CI run of
f18baff (392 CPU minutes, 57 minutes on 8 idle cores), the extracted blocks, and runs that the
benches do not make. Its findings D1 to D4 came with a plan for cheaper runs, which was reviewed in
turn (P1 to P8). The level shifter was redrawn first, and a reference run of the channel's
configuration with it (``signoff run signoff/ductreadout.toml`` at 4e37f5f, SIGNOFF PASS) is what
every bench change below is compared with.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D1
     - One CI run took 392 CPU minutes, and over three hours on a 2-core machine against the
       120 minutes that a CI run gets. The 30 offset samples took 164, the model bench 77, the
       readout 58. The 24 extracted shifters held 504 of the channel's 790 transistors.
     - serious
     - A budget of 180 CPU minutes for the 3T channel, met by the levers of P1 to P5 with no row,
       corner, sample or figure dropped.
     - Clean-clone ``.ci/run`` under ``/usr/bin/time`` (README, section CPU time). The clean-clone
       run of 6851c11 took 172 CPU minutes and 32 minutes of wall time on 8 cores, all five
       configurations at SIGNOFF PASS (ed57640 took 260). Met, though not the aim of 150.
   * - D2
     - With VDDA up and VDDD off the shifter's latch floated, the 24 shifters drew 2.4 to 6 mA and
       every line sat at an undefined level.
     - serious
     - A hold NMOS from q to VSS in each shifter, its gate on the line vddd_off of one supply
       detector (a drawn cell of its own), which wins against the latch's pull-up by 6.9 times at
       slow, -40 C and 3.6 V.
     - Project rows of ``signoff run signoff/level_shifter.toml`` at every corner and at -40 C
       with 3.6 V, extracted cells: out within 1.7e-7 V of VSS and outb within 8.9e-8 V of VDDA
       with VDDD held at 0 (VDDA 3.0 and 3.6 V) and after VDDD falls alone with the input high and
       low, the bank's VDDA current 0.005 uA at most in that state and 0.52 to 1.14 uA in
       operation against 5 uA. A planted hold device 8 um long fails the falling-VDDD row. The
       detector's own configuration holds its line and its current. Met.
   * - D3
     - The shifter's output stage was sized for 0.5 pF, with four fingers a device, where a line
       carries 25 to 70 fF.
     - minor
     - The output stage is sized for 70 fF with margin, every device one finger.
     - One shifter extracts to 11 devices, its schematic's count (the detector to 6). Delay into
       0.3 pF 4.8 to 7.0 ns against 20 ns. The channel's settle and readout rows in the CI run. Met.
   * - D4
     - No release verdict stood for the channel with every block drawn.
     - minor
     - ``signoff run --release`` on every configuration.
     - README, section Release. ``signoff run --release`` in the clean clone of ed57640 ended
       with SIGNOFF PASS on all five configurations. Met.
   * - D5
     - While VDDA ramps the detector can't yet hold the lines; resets and selects can follow VDDA,
       weakly on.
     - minor
     - The datasheet states the hold once VDDA is up.
     - No bench watches the lines during that ramp. Stated, untested.
   * - P1
     - An offset frame started from the reset level drops each pixel's own release step and leaves
       its select step unpaired.
     - serious
     - A lead-in of ten 6-cycle slots, each pixel selected, released while selected and deselected
       make before break. The 3-cycle slots of the plan released an unsettled column (design
       failures, section Lead-in of the offset bench).
     - ``make lead-check``: with mismatch off and the shifters in place, the ten offsets agree
       with the two-frame run within 0.0022 mV (tt), 0.0008 mV (slow) and 0.0030 mV (fast),
       on the shifter before its redrawing. Met.
   * - P2
     - No row saw the known state, and a weak pull-down loses to the latch's pull-up when VDDD falls
       with the input high.
     - serious
     - A detector-switched hold device and project rows (D2).
     - As D2. Met.
   * - P3
     - Tolerances against a run before the change mix design and bench changes, and the samples drew
       anew because the shifters were instantiated before the core.
     - serious
     - The reference run is made after the redrawn shifter. spice/ductreadout.sp instantiates the
       channel below the shifters (one subcircuit, channel) first, and the mismatch decks
       instantiate the same subcircuit first.
     - The draws of all 199 transistors of the channel are equal with and without the shifters in
       samples 1 and 2 (``make both-ways``, bench draws, on the shifter before its redrawing). The
       samples of the CI run against the reference run, sample by sample, in the README. Rejection
       within 0.24 dB in all ten samples. 25 of the 30 offset samples within 0.01 mV at every pixel,
       five at 0.0109 to 0.0151 mV, every sigma within 0.27%. Open for those five, listed as
       bench_tolerance in signoff/pending.
   * - P4
     - Sources in place of the shifters in the corner runs would leave no short bench holding the
       redrawn shifter in the analog path.
     - serious
     - Sources only in the 30 offset and 10 ripple samples, with the shifter's levels, edges and
       output resistance (benches/shifter_output.inc, ``make shifter-output``), and the autozero
       pair from a drawn shifter. Every corner run keeps the 24 extracted shifters.
     - Samples 1 and 2 both ways at tt: offsets within 0.0073 mV, rejection within 0.10 dB.
       Sources for the autozero pair too left every offset 0.020 mV high, so that pair stays drawn
       (design failures, section Line sources for the autozero pair). Met.
   * - P5
     - With the levers at their estimates, the total came to 170 to 180 CPU minutes, and the main
       job to about 18 minutes.
     - serious
     - Each lever measured on one bench at one corner. The bench's 24 stdcell buffers became sources
       with the buffer's edge and delay behind 1.3 kohm (readout 1293 to 1055 CPU seconds, reads
       within 0.0014% of full scale, gain unchanged). The digital clock failed (design failures,
       section Sequencer clock as a digital source). The model bench runs its readout beside its
       block runs.
     - Clean-clone CI run and ``make readout`` in a fresh clone (README). The CI run of 6851c11
       took 172 CPU minutes (ed57640 260), and ``make readout`` 401 s in a fresh clone of 6851c11
       (ed57640 1323 s), after the second set of levers: a sawtooth clock with trtol 7 and a 50 ns
       longest step in the readout decks, which also brought the digital clock's stops to their
       cause (design failures, section Sequencer clock as a digital source). Met.
   * - P6
     - The amplifier's control lines carry 45 to 70 fF, not 25.
     - minor
     - The shifter is sized for 70 fF (D3), and the bench sources reproduce its edges into those
       loads.
     - settling and function rows in the CI run. Met.
   * - P7
     - The power budget did not hold the known state.
     - minor
     - At most 5 uA more, held by the project rows of D2.
     - power row at tt, and the operating current rows of D2. Met.
   * - P8
     - Power, start-up and the reference-dark offset use stimuli without d_cosim.
     - minor
     - They keep the 24 shifters and their PWL stimuli, with no sequencer.
     - The CI run's time. Met.

Review of the shared pixel
--------------------------

The plan of the shared column was reviewed before it was built (findings V1 to V5). The shared
column is a second configuration, signoff/ductreadout_shared.toml, whose rows are listed in the
shared column's notes.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - V1
     - In full mode reference photodiode X is last reset in slot 36 + X and next transferred in slot X
       of the next frame, so it integrates the whole idle. At 1 s frames and 85 C the reads of slots
       0 to 3 come out 1.8 mV low at the column.
     - serious
     - Through the idle the reference's reset and its four transfer switches are high, and each
       reference photodiode is released 80 cycles (full) or 5 (binned) before each transfer.
     - The shared logic bench checks the release time before every reference transfer (2798
       transfers, both modes, ``make sequencer-shared-check``), and the planted fault
       fault_shared_logic (the reference released at the start of the idle) fails it with 7111
       failures. The short column's benches release the reference in the same way. The long-frame
       readout of the short column at 85 C (``make shared-long``, schematic pixels, extracted
       amplifier, run at d886ef6) reads pixel 0's four photodiodes after a frame of 30 us and after
       one of 1 s: the reference's step moved by at most 0.003 mV at every corner, against this
       finding's estimate of 1.8 mV for a reference left to integrate the idle (shared column
       notes, section Long frame).
   * - V2
     - After a change of mode the first frame is marked valid with the wrong windows.
     - serious
     - The mode is taken at a frame start, and a flush frame with VALID low follows every change.
     - The shared logic bench changes the mode four times in both directions and counts the flush
       frames (4 of 4). Met.
   * - V3
     - One photodiode shares onto sn at a gain below that of four, so a binned read exceeds the
       mean of the full-mode reads.
     - serious
     - The binned-accuracy row compares the binned read with the mean of the four full-mode reads
       times 4 (Cpd + Csn) / (4 Cpd + Csn), taken as the ratio of the two share gains, and the model
       carries one share gain for each mode from a block run with a known charge on one photodiode
       and on four.
     - Rows binned_accuracy and model of the shared configuration at every corner. The gains came
       out at 0.993 and 0.997 (tt), since the selected follower bootstraps its gate. Met at tt in
       the runs so far; the CI run gives every corner.
   * - V4
     - An overexposed photodiode's transfer diffusion injects electrons that sn and the
       neighbours collect, which the kit does not model, and the plan put the select NMOS in the
       well.
     - serious, no model
     - Each transfer switch in a pocket of its own, separated by NWell on VPW, the select NMOS on
       the substrate, and a run of the collected current. The datasheet states the crosstalk for
       photodiodes above VPW only.
     - DRC and LVS of the two-pixel test cell with every transfer and reset bulk on vpw
       (``make sharedpair``), and the injection run (``make shared-injection``) recorded in the
       shared column's notes, section Injection. Met, the injection unmodelled as stated.
   * - V5
     - A full-mode readout of the whole column takes about 80 minutes on one thread, too long for
       CI.
     - serious
     - In CI the whole channel runs binned at tt with its sequencer, full mode and the offsets run
       on a short column from stimuli, and ``make shared-full`` records the whole column in full
       mode at every corner.
     - The clean-clone CI run of cdafd4a took 38 minutes and 211 CPU minutes, all six
       configurations at SIGNOFF PASS; the shared configuration alone took 51 CPU minutes against
       its 60, after its ripple runs went to three phases and its benches to the KLU solver (the
       run of 6bec11b had taken about 69). Three binned frames in one run took 17 minutes, so the
       whole channel's 10x and 1x frames run apart, about 11 minutes each in that CI run.
       ``make shared-full`` read all 40 photodiodes within 10% of full scale at tt, slow and fast,
       the slow run in 2 hours 32 minutes of one thread (shared column's notes, section Full mode
       on the whole column).
