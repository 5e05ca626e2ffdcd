ductreadout power over one frame
.include ../spice/core.sp
.include ../spice/ductreadout.sp
.include photodiode.sp
.include channel.inc
.include pixel_start.inc
.include controls_frames.inc

* a spread of light, up to 10x full scale over the 23.2 us window
.param iph0=0 iph1=0.2n iph2=0.4n iph3=0.6n iph4=0.8n iph5=1n iph6=1.2n iph7=1.4n iph8=1.6n iph9=1.7n iphref=0

vsupply vdda 0 {vdd}
vdigital vddd 0 {vddd}

.control
set num_threads=1
save vdda vddd vsupply#branch vdigital#branch
* lead-in of 10 cycles, then the first frame
tran 10n 26u
meas tran analog_current avg vsupply#branch from=1u to=26u
meas tran digital_current avg vdigital#branch from=1u to=26u
meas tran analog_volts avg v(vdda) from=1u to=26u
meas tran digital_volts avg v(vddd) from=1u to=26u
let power_mw = -1e3 * (analog_current * analog_volts + digital_current * digital_volts)
let analog_ua = -1e6 * analog_current
let digital_ua = -1e6 * digital_current
print analog_ua digital_ua power_mw
.endc
.end
