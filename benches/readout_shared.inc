.include ../spice/ductreadout_shared.sp
.include photodiode.sp
.include readout_shared_fixture.inc
.include sequencer_shared.inc

* POWER-UP
* Both supplies ramp up from 0 with RST_N low, because the sequencer's reset state leaves both
* columns unselected and the operating point of floating columns does not converge.
vsupply vdda 0 pwl(0 0 0.5u {vdd})
vdigital vddd_pin 0 pwl(0 0 0.5u {vddd})

.csparam frame_cycles={frame_cycles}
.csparam t_stop={t_stop}
.csparam vddd={vddd}
.csparam light={light}
.csparam binned={binned}
.csparam power_from={power_from}
.csparam power_to={power_to}

.control
set num_threads=1
save out vcm sample valid gain pixel0 pixel1 pixel2 pixel3 photodiode0 photodiode1 vsupply#branch vdigital#branch vdda vddd_pin
* ngspice sets trtol to 1 in any deck with XSPICE devices; xtrtol restores its default of 7, the
* value of every bench without them. The longest step is 50 ns, half a clock period.
set xtrtol=7
tran 10n $&t_stop 0 50n
let analog_current = -vsupply#branch
let digital_current = -vdigital#branch
meas tran analog_mean avg analog_current from=$&power_from to=$&power_to
meas tran digital_mean avg digital_current from=$&power_from to=$&power_to
meas tran analog_volts avg v(vdda) from=$&power_from to=$&power_to
meas tran digital_volts avg v(vddd_pin) from=$&power_from to=$&power_to
let power = analog_volts * analog_mean + digital_volts * digital_mean
set power = "$&power"
linearize out vcm sample valid gain pixel0 pixel1 pixel2 pixel3 photodiode0 photodiode1
set wr_singlescale
set wr_vecnames
wrdata readout.txt out vcm sample valid gain pixel0 pixel1 pixel2 pixel3 photodiode0 photodiode1
echo "frame_cycles $&frame_cycles" > readout_setup.txt
echo "vddd $&vddd" >> readout_setup.txt
echo "light $&light" >> readout_setup.txt
echo "binned $&binned" >> readout_setup.txt
echo "power_w $power" >> readout_setup.txt
.endc
