ductreadout shared short column, settling of a full-scale 10x step into 5 pF
.include short_column.inc
.include photodiode.sp
.include short_channel.inc
.include short_fixture.inc
vsupply vdda 0 {vdd}
.include lines_shared_settle.inc

* 10x full scale on photodiode a of pixel 0 over its 8 us window
.param iph0=5.125n
.param iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0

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
