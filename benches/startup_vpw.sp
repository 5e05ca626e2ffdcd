ductreadout VPW current with VPW up before VDDA and with VDDA falling first
.include ../spice/core.sp
.include ../spice/ductreadout.sp
.include photodiode.sp
.include channel.inc
.include controls_quiet.inc

.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iphref=0
.ic v(pd0)=0 v(pd1)=0 v(pd2)=0 v(pd3)=0 v(pd4)=0 v(pd5)=0
.ic v(pd6)=0 v(pd7)=0 v(pd8)=0 v(pd9)=0 v(pdref)=0

* SUPPLY ORDER
* VPW is held from t = 0. VDDA rises at 1 us and VDDD at 6 us, then VDDA falls at 20 us while
* VDDD and VPW stay up.
vsupply vdda 0 pwl(0 0 1u 0 3u {vdd} 20u {vdd} 22u 0)
vdigital vddd 0 pwl(0 0 6u 0 8u {vddd})

.control
set num_threads=1
save vpw_source#branch vpw vdda
tran 5n 30u
let well_current = -vpw_source#branch
meas tran vpw_first_peak_a max well_current from=0 to=15u
meas tran vpw_first_least_a min well_current from=0 to=15u
meas tran vpw_pulse_end_s when well_current=1e-6 fall=1
meas tran vdda_falling_peak_a max well_current from=19u to=30u
meas tran vdda_falling_least_a min well_current from=19u to=30u
meas tran vpw_lowest_v min v(vpw)
meas tran vpw_highest_v max v(vpw)
.endc
.end
