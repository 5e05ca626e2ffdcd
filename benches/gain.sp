ductreadout gain from column line to output
.include ../spice/core.sp
.include ../spice/ductreadout.sp
.include photodiode.sp
.include channel.inc
.include pixel_start.inc
.include controls_single.inc

* half of 10x full scale over the 8.2 us window
.param iph0=2.5n
.param iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iphref=0

vsupply vdda 0 {vdd}
vdigital vddd 0 {vddd}

.control
set num_threads=1
save out vcm pd0 xdut.colsig xdut.colref vdda
tran 10n 31u
linearize out vcm pd0 xdut.colsig xdut.colref vdda
let column = v(xdut.colsig)
let reference = v(xdut.colref)
let pixel = v(pd0)
let supply = v(vdda)
set wr_singlescale
set wr_vecnames
wrdata gain.txt out vcm pixel column reference supply
.endc
.end
