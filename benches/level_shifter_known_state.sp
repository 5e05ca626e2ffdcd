Level shifter bank without VDDD: held at power-up, in operation, and after VDDD falls alone
.include ../spice/level_shifter.sp
.include ../spice/supply_detector.sp

* SUPPLIES
* VDDA first. VDDD stays at 0 until 10 us, is up at 12 us and falls alone from 20 to 22 us.
vsupply vdda 0 pwl(0 0 1u 0 3u {vdd})
vdigital vddd 0 pwl(0 0 10u 0 12u {vddd} 20u {vddd} 22u 0)

* DRIVERS
* Kit buffers on VDDD with their inputs on a rail, so each input follows VDDD as the sequencer's would.
xdrive_low in_low 0 vddd 0 sg13g2_buf_1
xdrive_high in_high vddd vddd 0 sg13g2_buf_1

* DETECTOR
* Its line carries the route along the bank, as in the channel
xdetector vddd vddd_off vdda 0 supply_detector
xline_off vddd_off 0 cparasitic c=60f

* BANK
* The channel's 24 shifters, half with the input high and half with it low
xshift_high0 in_high out_high0 outb_high0 vddd_off vddd vdda 0 level_shifter
xshift_high1 in_high out_high1 outb_high1 vddd_off vddd vdda 0 level_shifter
xshift_high2 in_high out_high2 outb_high2 vddd_off vddd vdda 0 level_shifter
xshift_high3 in_high out_high3 outb_high3 vddd_off vddd vdda 0 level_shifter
xshift_high4 in_high out_high4 outb_high4 vddd_off vddd vdda 0 level_shifter
xshift_high5 in_high out_high5 outb_high5 vddd_off vddd vdda 0 level_shifter
xshift_high6 in_high out_high6 outb_high6 vddd_off vddd vdda 0 level_shifter
xshift_high7 in_high out_high7 outb_high7 vddd_off vddd vdda 0 level_shifter
xshift_high8 in_high out_high8 outb_high8 vddd_off vddd vdda 0 level_shifter
xshift_high9 in_high out_high9 outb_high9 vddd_off vddd vdda 0 level_shifter
xshift_high10 in_high out_high10 outb_high10 vddd_off vddd vdda 0 level_shifter
xshift_high11 in_high out_high11 outb_high11 vddd_off vddd vdda 0 level_shifter
xshift_low0 in_low out_low0 outb_low0 vddd_off vddd vdda 0 level_shifter
xshift_low1 in_low out_low1 outb_low1 vddd_off vddd vdda 0 level_shifter
xshift_low2 in_low out_low2 outb_low2 vddd_off vddd vdda 0 level_shifter
xshift_low3 in_low out_low3 outb_low3 vddd_off vddd vdda 0 level_shifter
xshift_low4 in_low out_low4 outb_low4 vddd_off vddd vdda 0 level_shifter
xshift_low5 in_low out_low5 outb_low5 vddd_off vddd vdda 0 level_shifter
xshift_low6 in_low out_low6 outb_low6 vddd_off vddd vdda 0 level_shifter
xshift_low7 in_low out_low7 outb_low7 vddd_off vddd vdda 0 level_shifter
xshift_low8 in_low out_low8 outb_low8 vddd_off vddd vdda 0 level_shifter
xshift_low9 in_low out_low9 outb_low9 vddd_off vddd vdda 0 level_shifter
xshift_low10 in_low out_low10 outb_low10 vddd_off vddd vdda 0 level_shifter
xshift_low11 in_low out_low11 outb_low11 vddd_off vddd vdda 0 level_shifter

* LOADS
* A control line of 20 fF on every output
xline_out_high0 out_high0 0 cparasitic c=20f
xline_outb_high0 outb_high0 0 cparasitic c=20f
xline_out_high1 out_high1 0 cparasitic c=20f
xline_outb_high1 outb_high1 0 cparasitic c=20f
xline_out_high2 out_high2 0 cparasitic c=20f
xline_outb_high2 outb_high2 0 cparasitic c=20f
xline_out_high3 out_high3 0 cparasitic c=20f
xline_outb_high3 outb_high3 0 cparasitic c=20f
xline_out_high4 out_high4 0 cparasitic c=20f
xline_outb_high4 outb_high4 0 cparasitic c=20f
xline_out_high5 out_high5 0 cparasitic c=20f
xline_outb_high5 outb_high5 0 cparasitic c=20f
xline_out_high6 out_high6 0 cparasitic c=20f
xline_outb_high6 outb_high6 0 cparasitic c=20f
xline_out_high7 out_high7 0 cparasitic c=20f
xline_outb_high7 outb_high7 0 cparasitic c=20f
xline_out_high8 out_high8 0 cparasitic c=20f
xline_outb_high8 outb_high8 0 cparasitic c=20f
xline_out_high9 out_high9 0 cparasitic c=20f
xline_outb_high9 outb_high9 0 cparasitic c=20f
xline_out_high10 out_high10 0 cparasitic c=20f
xline_outb_high10 outb_high10 0 cparasitic c=20f
xline_out_high11 out_high11 0 cparasitic c=20f
xline_outb_high11 outb_high11 0 cparasitic c=20f
xline_out_low0 out_low0 0 cparasitic c=20f
xline_outb_low0 outb_low0 0 cparasitic c=20f
xline_out_low1 out_low1 0 cparasitic c=20f
xline_outb_low1 outb_low1 0 cparasitic c=20f
xline_out_low2 out_low2 0 cparasitic c=20f
xline_outb_low2 outb_low2 0 cparasitic c=20f
xline_out_low3 out_low3 0 cparasitic c=20f
xline_outb_low3 outb_low3 0 cparasitic c=20f
xline_out_low4 out_low4 0 cparasitic c=20f
xline_outb_low4 outb_low4 0 cparasitic c=20f
xline_out_low5 out_low5 0 cparasitic c=20f
xline_outb_low5 outb_low5 0 cparasitic c=20f
xline_out_low6 out_low6 0 cparasitic c=20f
xline_outb_low6 outb_low6 0 cparasitic c=20f
xline_out_low7 out_low7 0 cparasitic c=20f
xline_outb_low7 outb_low7 0 cparasitic c=20f
xline_out_low8 out_low8 0 cparasitic c=20f
xline_outb_low8 outb_low8 0 cparasitic c=20f
xline_out_low9 out_low9 0 cparasitic c=20f
xline_outb_low9 outb_low9 0 cparasitic c=20f
xline_out_low10 out_low10 0 cparasitic c=20f
xline_outb_low10 outb_low10 0 cparasitic c=20f
xline_out_low11 out_low11 0 cparasitic c=20f
xline_outb_low11 outb_low11 0 cparasitic c=20f

* WINDOWS
* Each starts 4 us after the last supply edge and ends before the next one.
.csparam shifters=12
.csparam held_from=7u
.csparam held_to=9.5u
.csparam operating_from=16u
.csparam operating_to=19.5u
.csparam fallen_from=26u
.csparam fallen_to=29.5u

.control
set num_threads=1
save vdda vsupply#branch out_high0 outb_high0 out_high1 outb_high1 out_high2 outb_high2 out_high3 outb_high3 out_high4 outb_high4 out_high5 outb_high5 out_high6 outb_high6 out_high7 outb_high7 out_high8 outb_high8 out_high9 outb_high9 out_high10 outb_high10 out_high11 outb_high11 out_low0 outb_low0 out_low1 outb_low1 out_low2 outb_low2 out_low3 outb_low3 out_low4 outb_low4 out_low5 outb_low5 out_low6 outb_low6 out_low7 outb_low7 out_low8 outb_low8 out_low9 outb_low9 out_low10 outb_low10 out_low11 outb_low11
tran 10n 30u
let analog_current = -vsupply#branch
set wr_singlescale
set wr_vecnames
wrdata known_state.txt vdda analog_current out_high0 outb_high0 out_high1 outb_high1 out_high2 outb_high2 out_high3 outb_high3 out_high4 outb_high4 out_high5 outb_high5 out_high6 outb_high6 out_high7 outb_high7 out_high8 outb_high8 out_high9 outb_high9 out_high10 outb_high10 out_high11 outb_high11 out_low0 outb_low0 out_low1 outb_low1 out_low2 outb_low2 out_low3 outb_low3 out_low4 outb_low4 out_low5 outb_low5 out_low6 outb_low6 out_low7 outb_low7 out_low8 outb_low8 out_low9 outb_low9 out_low10 outb_low10 out_low11 outb_low11
echo "shifters $&shifters" > known_state_setup.txt
echo "held_from $&held_from" >> known_state_setup.txt
echo "held_to $&held_to" >> known_state_setup.txt
echo "operating_from $&operating_from" >> known_state_setup.txt
echo "operating_to $&operating_to" >> known_state_setup.txt
echo "fallen_from $&fallen_from" >> known_state_setup.txt
echo "fallen_to $&fallen_to" >> known_state_setup.txt
.endc
.end
