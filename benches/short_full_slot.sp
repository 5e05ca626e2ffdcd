ductreadout shared short column, full mode, slot 0 alone
.include short_column.inc
.include photodiode.sp
.include short_channel.inc
.include short_fixture.inc
vsupply vdda 0 {vdd}
.include lines_shared_full_slot.inc

.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0

.csparam t_end={t_end}

.control
set num_threads=1
save out vcm
tran 10n $&t_end
linearize out vcm
set wr_singlescale
set wr_vecnames
wrdata short.txt out vcm
.endc
.end
