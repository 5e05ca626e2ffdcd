ductreadout shared short column, full mode: the reads of pixel 0 after a frame of 30 us and of 1 s
.include short_column.inc
.include photodiode.sp
.include short_channel.inc
.include short_fixture.inc
vsupply vdda 0 {vdd}
.include lines_shared_long.inc

* no light: each photodiode integrates its own leakage over the frame
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0

* A charge tolerance of 1e-17 C in place of the 1e-14 C default, under which the steps on the 410 fF
* photodiodes follow the longest step more than the truncation error (design failures, section CPU
* time of the shared column)
.option chgtol=1e-17

.csparam t_end={t_end}
.csparam long_stretch={long_stretch}

.control
set num_threads=1
save out vcm colsig colref mark
* TWO FRAMES
* The record with the idle as it is, a frame of 30 us, and with the idle stretched to a frame of 1 s.
* A transient of 1 s cannot take the 10 ns steps of the other short-column decks, so both runs take
* the same longest step of 1 ms, with the charge tolerance above; the two runs differ only in the
* idle, and the figures are their differences. Run 0 is the frame of 30 us, run 1 the frame of 1 s.
echo "long_stretch_s $&long_stretch" > long.txt
foreach index 0 1
  let shift = $index * long_stretch
  alterparam stretch=$&shift
  reset
  let stop = t_end + shift
  tran 10n $&stop 0 1m
  * READS OF PIXEL 0 IN THE SECOND FRAME
  * Each column 50 ns after its clamp, where the marker rises, and at its sample, where it falls.
  foreach k 1 2 3 4
    meas tran reference_clamp find v(colref) when v(mark)=0.5 rise=$k
    meas tran reference_sample find v(colref) when v(mark)=0.5 fall=$k
    meas tran column_clamp find v(colsig) when v(mark)=0.5 rise=$k
    meas tran column_sample find v(colsig) when v(mark)=0.5 fall=$k
    meas tran vcm_sample find v(vcm) when v(mark)=0.5 fall=$k
    meas tran out_sample find v(out) when v(mark)=0.5 fall=$k
    let reference = reference_sample - reference_clamp
    let column = column_sample - column_clamp
    let read = vcm_sample - out_sample
    echo "reference:$index:$k $&reference" >> long.txt
    echo "column:$index:$k $&column" >> long.txt
    echo "read:$index:$k $&read" >> long.txt
  end
end
.endc
.end
