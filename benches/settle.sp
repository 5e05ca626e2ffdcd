ductreadout settling of a full-scale 10x step into 5 pF
.include ../spice/core.sp
.include ../spice/ductreadout.sp
.include photodiode.sp
.include channel.inc
.include pixel_start.inc
.include controls_settle.inc

* 10x full scale over the 2.8 us from the priming reset to the clamp
.param iph0=15n
.param iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iphref=0

vsupply vdda 0 {vdd}
vdigital vddd 0 {vddd}

.csparam t_select={t_select}
.csparam t_end={t_end}

.control
set num_threads=1
save out
* The longest step is 5 ns, and the record is read on a 1 ns grid.
tran 1n $&t_end 0 5n
linearize out
let final_from = t_end - 500n
echo "select $&t_select" > settle_setup.txt
echo "final_from $&final_from" >> settle_setup.txt
set wr_singlescale
set wr_vecnames
wrdata settle.txt out
.endc
.end
