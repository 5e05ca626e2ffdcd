Level shifter delays and static current

.include ../spice/level_shifter.sp
.include ../spice/supply_detector.sp

* SUPPLIES
* The driver has a supply of its own, so VDDD carries the shifter's current alone.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdrv vdrv 0 {vddd}
* The detector has one too, so VDDA carries the shifter's own current alone.
vdetector vdetector 0 {vdd}

* STIMULUS
vstim stim 0 pwl(0 0 20n 0 21n {vddd} 120n {vddd} 121n 0)
xdrv in stim vdrv 0 sg13g2_buf_1

* DETECTOR
xdetector vddd vddd_off vdetector 0 supply_detector
xline_off vddd_off 0 cparasitic c=60f

* SHIFTER AND LOAD
xdut in out outb vddd_off vddd vdda 0 level_shifter
cout out 0 0.3p
coutb outb 0 0.3p

* SETTLED STATES
* Both windows end 2 ns before the next input edge and start 75 ns after the last one.
.csparam supply_analog={vdd}
.csparam supply_digital={vddd}
.csparam high_from=95n
.csparam high_to=118n
.csparam low_from=195n
.csparam low_to=218n

.control
set num_threads=1
save in out outb vdda#branch vddd#branch
tran 20p 220n 0 50p
let analog_current = -vdda#branch
let digital_current = -vddd#branch
set wr_singlescale
set wr_vecnames
wrdata level_shifter.txt in out outb analog_current digital_current
echo "vdda $&supply_analog" > level_shifter_setup.txt
echo "vddd $&supply_digital" >> level_shifter_setup.txt
echo "high_from $&high_from" >> level_shifter_setup.txt
echo "high_to $&high_to" >> level_shifter_setup.txt
echo "low_from $&low_from" >> level_shifter_setup.txt
echo "low_to $&low_to" >> level_shifter_setup.txt
.endc
.end
