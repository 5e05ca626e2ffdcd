ductreadout shared short column, supply rejection at 1 MHz in binned mode
.include short_column.inc
.include photodiode.sp
.include short_channel.inc
.include short_fixture.inc
.include lines_shared_binned_slot.inc

* half of 10x full scale over the 8 us window, on the four photodiodes of pixel 0
.param iph0=2.56n iph1=2.56n iph2=2.56n iph3=2.56n
.param iph4=0 iph5=0 iph6=0 iph7=0

* ripple phase is taken against the clamp
.param ripple=0 phase=0
vsupply vdda 0 sin({vdd} {ripple} 1meg 0 0 {phase - 360 * 1e6 * t_clamp})

.csparam t_clamp={t_clamp}
.csparam t_sample={t_sample}
.csparam t_end={t_end}

.control
set num_threads=1
save out vcm colsig colref
* THREE PHASES
* The sampled output of each phase, and the signal gain from the clamp to the sample. Three phases
* 120 degrees apart fix the ripple's amplitude and phase in the reads and its offset, and the mean of
* the three gains holds none of the ripple, so no run without ripple is needed.
echo "ripple_v 0.02" > ripple.txt
foreach angle 0 120 240
  alterparam ripple=0.02
  alterparam phase=$angle
  reset
  tran 10n $&t_end
  let before = t_clamp + 50n
  meas tran out_clamp find v(out) at=$&before
  meas tran out_sample find v(out) at=$&t_sample
  meas tran vcm_sample find v(vcm) at=$&t_sample
  meas tran column_clamp find v(colsig) at=$&before
  meas tran column_sample find v(colsig) at=$&t_sample
  meas tran reference_clamp find v(colref) at=$&before
  meas tran reference_sample find v(colref) at=$&t_sample
  let signal_gain = -(out_sample - out_clamp) / ((column_sample - column_clamp) - (reference_sample - reference_clamp))
  let read = vcm_sample - out_sample
  echo "signal_gain_$angle $&signal_gain" >> ripple.txt
  echo "read_$angle $&read" >> ripple.txt
end
.endc
.end
