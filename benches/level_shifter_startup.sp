Level shifter start-up in both supply orders, input low and input high
.include ../spice/level_shifter.sp
.include ../spice/supply_detector.sp

* SUPPLIES
* 2 us ramps, the second supply 5 us after the first
.param analog_start=1u digital_start=6u
vsupply vdda 0 pwl(0 0 {analog_start} 0 {analog_start + 2u} {vdd})
vdigital vddd 0 pwl(0 0 {digital_start} 0 {digital_start + 2u} {vddd})

* DRIVERS
* Kit buffers on VDDD with their inputs on a rail, so each input follows VDDD as the sequencer's would.
xdrive_low in_low 0 vddd 0 sg13g2_buf_1
xdrive_high in_high vddd vddd 0 sg13g2_buf_1

* DETECTOR
xdetector vddd vddd_off vdda 0 supply_detector
xline_off vddd_off 0 cparasitic c=60f

* SHIFTERS
xlow in_low out_low outb_low vddd_off vddd vdda 0 level_shifter
xhigh in_high out_high outb_high vddd_off vddd vdda 0 level_shifter

* LOADS
* A control line (20 fF, as in the channel) and a pixel's select or reset gate on each output
xline_out_low out_low 0 cparasitic c=20f
xline_outb_low outb_low 0 cparasitic c=20f
xline_out_high out_high 0 cparasitic c=20f
xline_outb_high outb_high 0 cparasitic c=20f
xselect_low 0 out_low 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xreset_low 0 outb_low 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xselect_high 0 out_high 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xreset_high 0 outb_high 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1

.csparam supply={vdd}

.control
set num_threads=1
save out_low outb_low out_high outb_high
set second = 0
foreach order analog_first digital_first
  if $second = 1
    alterparam analog_start=6u
    alterparam digital_start=1u
    reset
  end
  set second = 1
  tran 5n 30u
  linearize

  * both supplies are at 90% 1.8 us into the second ramp
  let supplies_up = 7.8u
  let rail_low = -1
  let low_max = 0.1 * supply
  let high_min = 0.9 * supply
  let rail_high = 10

  * input low: out low, outb high
  let out = v(out_low)
  let outb = v(outb_low)
  set setup = "setup_low_{$order}.txt"
  echo "supplies_up $&supplies_up" > $setup
  echo "low_out $&rail_low" >> $setup
  echo "high_out $&low_max" >> $setup
  echo "low_outb $&high_min" >> $setup
  echo "high_outb $&rail_high" >> $setup
  set wr_singlescale
  set wr_vecnames
  wrdata startup_low_{$order}.txt out outb

  * input high: out high, outb low
  let out = v(out_high)
  let outb = v(outb_high)
  set setup = "setup_high_{$order}.txt"
  echo "supplies_up $&supplies_up" > $setup
  echo "low_out $&high_min" >> $setup
  echo "high_out $&rail_high" >> $setup
  echo "low_outb $&rail_low" >> $setup
  echo "high_outb $&low_max" >> $setup
  wrdata startup_high_{$order}.txt out outb
end
.endc
.end
