ductreadout zero-light offset of each pixel against the reference, after the lead-in, lines from sources
.include ../spice/core.sp
.include ../spice/ductreadout.sp
.include photodiode.sp
.include channel_sources.inc
.include pixel_start.inc
.include lines_lead.inc

.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iphref=0

vsupply vdda 0 {vdd}

.csparam t_end={t_end}

.control
set num_threads=1
save out vcm
tran 10n $&t_end
linearize out vcm
set wr_singlescale
set wr_vecnames
wrdata offset.txt out vcm
.endc
.end
