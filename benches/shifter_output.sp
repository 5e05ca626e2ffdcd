Level shifter output as the channel's lines see it: edges, delays and output resistance
.include ../spice/level_shifter.sp
.include ../spice/supply_detector.sp

* SUPPLIES
vsupply vdda 0 {vdd}
vdigital vddd 0 {vddd}
vreset_level reset_level 0 1.55
vwell vpw 0 1.2
vcommon common 0 1.5

* CONTROLS
* Clock edges at 200 and 600 ns. Each input is driven as in the channel's benches, by a source with
* the kit buffer's edge and delay through its output resistance.
vcontrol control 0 pwl(0 0 203.165n 0 203.345n {vddd} 603.175n {vddd} 603.325n 0)
rdriver_reset control in_reset 1.3k
rdriver_select control in_select 1.3k
rdriver_autozero control in_autozero 1.3k

* HOLD LINE
xdetector vddd vddd_off vdda 0 supply_detector
xline_off vddd_off 0 cparasitic c=60f

* SHIFTERS
xreset in_reset reset reset_open vddd_off vddd vdda 0 level_shifter
xselect in_select select select_open vddd_off vddd vdda 0 level_shifter
xautozero in_autozero az azb vddd_off vddd vdda 0 level_shifter

* LOAD CURRENTS
* Each load hangs behind a 0 V source, so that the line sources can be given the voltage behind their
* resistance and do not filter the measured edges a second time through the load.
vsense_reset reset reset_load 0
vsense_select select select_load 0
vsense_az az az_load 0
vsense_azb azb azb_load 0

* RESET LINE
* The route estimate, the core's own wiring and one pixel's reset gate, with outb left open as in the channel
xwire_reset reset_load 0 cparasitic c=20f
xcore_reset reset_load 0 cparasitic c=1f
xgate_reset reset_level reset_load reset_level vpw sg13_hv_nmos w=0.3u l=0.45u ng=1

* SELECT LINE
xwire_select select_load 0 cparasitic c=20f
xcore_select select_load 0 cparasitic c=2.7f
xgate_select 0 select_load 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* AUTOZERO PAIR
* Route estimates, the amplifier's own wiring (about 20 fF on az and 15 fF on azb) and both switches' gates
xwire_az az_load 0 cparasitic c=20f
xamplifier_az az_load 0 cparasitic c=20f
xgate_az0 common az_load common 0 sg13_hv_nmos w=6u l=0.45u ng=1
xgate_az1 common az_load common 0 sg13_hv_nmos w=6u l=0.45u ng=1
xwire_azb azb_load 0 cparasitic c=20f
xamplifier_azb azb_load 0 cparasitic c=15f
xgate_azb0 common azb_load common vdda sg13_hv_pmos w=12u l=0.4u ng=1
xgate_azb1 common azb_load common vdda sg13_hv_pmos w=12u l=0.4u ng=1

* RESISTANCE PROBES
* 10 uA into every output while it is settled high and low
iprobe_reset 0 reset pwl(0 0 400n 0 401n 10u 450n 10u 451n 0 800n 0 801n 10u 850n 10u 851n 0)
iprobe_select 0 select pwl(0 0 400n 0 401n 10u 450n 10u 451n 0 800n 0 801n 10u 850n 10u 851n 0)
iprobe_az 0 az pwl(0 0 400n 0 401n 10u 450n 10u 451n 0 800n 0 801n 10u 850n 10u 851n 0)
iprobe_azb 0 azb pwl(0 0 400n 0 401n 10u 450n 10u 451n 0 800n 0 801n 10u 850n 10u 851n 0)

.csparam supply_analog={vdd}

.control
set num_threads=1
save reset select az azb vsense_reset#branch vsense_select#branch vsense_az#branch vsense_azb#branch
tran 5p 900n 0 5p
linearize reset select az azb vsense_reset#branch vsense_select#branch vsense_az#branch vsense_azb#branch
let reset_current = vsense_reset#branch
let select_current = vsense_select#branch
let az_current = vsense_az#branch
let azb_current = vsense_azb#branch
set wr_singlescale
set wr_vecnames
wrdata shifter_output.txt reset select az azb reset_current select_current az_current azb_current
echo "vdda $&supply_analog" > shifter_output_setup.txt
echo "rise_clock 200e-9" >> shifter_output_setup.txt
echo "fall_clock 600e-9" >> shifter_output_setup.txt
echo "probe_current 10e-6" >> shifter_output_setup.txt
echo "probe_first_on 401e-9" >> shifter_output_setup.txt
echo "probe_first_off 451e-9" >> shifter_output_setup.txt
echo "probe_second_on 801e-9" >> shifter_output_setup.txt
echo "probe_second_off 851e-9" >> shifter_output_setup.txt
.endc
.end
