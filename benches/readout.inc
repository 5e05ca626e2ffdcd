.include ../spice/core.sp
.include ../spice/ductreadout.sp
.include photodiode.sp
.include channel.inc
.include pixel_start.inc

* POWER-UP
* Both supplies ramp up from 0 with RST_N low, because the sequencer's reset state leaves both
* columns unselected and the operating point of floating columns does not converge.
vsupply vdda 0 pwl(0 0 0.5u {vdd})
vdigital vddd 0 pwl(0 0 0.5u {vddd})

* SEQUENCER
.include sequencer.inc

.csparam frame_cycles={frame_cycles}
.csparam t_stop={t_stop}
.csparam vddd={vddd}
.csparam iph0={iph0}
.csparam iph1={iph1}
.csparam iph2={iph2}
.csparam iph3={iph3}
.csparam iph4={iph4}
.csparam iph5={iph5}
.csparam iph6={iph6}
.csparam iph7={iph7}
.csparam iph8={iph8}
.csparam iph9={iph9}

.control
set num_threads=1
save out vcm sample valid gain pixel0 pixel1 pixel2 pixel3
* ngspice sets trtol to 1 in any deck with XSPICE devices; xtrtol restores its default of 7, the
* value of every bench without them. The longest step is 50 ns, half a clock period.
set xtrtol=7
tran 10n $&t_stop 0 50n
linearize out vcm sample valid gain pixel0 pixel1 pixel2 pixel3
set wr_singlescale
set wr_vecnames
wrdata readout.txt out vcm sample valid gain pixel0 pixel1 pixel2 pixel3
echo "frame_cycles $&frame_cycles" > readout_setup.txt
echo "vddd $&vddd" >> readout_setup.txt
echo "iph0 $&iph0" >> readout_setup.txt
echo "iph1 $&iph1" >> readout_setup.txt
echo "iph2 $&iph2" >> readout_setup.txt
echo "iph3 $&iph3" >> readout_setup.txt
echo "iph4 $&iph4" >> readout_setup.txt
echo "iph5 $&iph5" >> readout_setup.txt
echo "iph6 $&iph6" >> readout_setup.txt
echo "iph7 $&iph7" >> readout_setup.txt
echo "iph8 $&iph8" >> readout_setup.txt
echo "iph9 $&iph9" >> readout_setup.txt
.endc
