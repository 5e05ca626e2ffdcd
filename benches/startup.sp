ductreadout start-up in both supply orders
.include ../spice/core.sp
.include ../spice/ductreadout.sp
.include photodiode.sp
.include channel.inc
.include controls_quiet.inc

.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iphref=0

* PIXEL NODES
* Unpowered, every photodiode starts at 0 V. VPW is up from the start, ahead of both supplies.
.ic v(pd0)=0 v(pd1)=0 v(pd2)=0 v(pd3)=0 v(pd4)=0 v(pd5)=0
.ic v(pd6)=0 v(pd7)=0 v(pd8)=0 v(pd9)=0 v(pdref)=0

* 2 us ramps, the second supply 5 us after the first
.param analog_start=1u digital_start=6u
vsupply vdda 0 pwl(0 0 {analog_start} 0 {analog_start + 2u} {vdd})
vdigital vddd 0 pwl(0 0 {digital_start} 0 {digital_start + 2u} {vddd})

.csparam supply={vdd}

.control
set num_threads=1
save vsupply#branch vpw_source#branch xdut.vbp xdut.vbpc xdut.rst_high0 xdut.rst_high1 xdut.rst_high2 xdut.rst_high3 xdut.rst_high4 xdut.rst_high5 xdut.rst_high6 xdut.rst_high7 xdut.rst_high8 xdut.rst_high9 xdut.sel_high0 xdut.sel_high1 xdut.sel_high2 xdut.sel_high3 xdut.sel_high4 xdut.sel_high5 xdut.sel_high6 xdut.sel_high7 xdut.sel_high8 xdut.sel_high9 xdut.rstref_high xdut.selref_high xdut.az_high xdut.gain_high xdut.rst_low0 xdut.rst_low1 xdut.rst_low2 xdut.rst_low3 xdut.rst_low4 xdut.rst_low5 xdut.rst_low6 xdut.rst_low7 xdut.rst_low8 xdut.rst_low9 xdut.sel_low0 xdut.sel_low1 xdut.sel_low2 xdut.sel_low3 xdut.sel_low4 xdut.sel_low5 xdut.sel_low6 xdut.sel_low7 xdut.sel_low8 xdut.sel_low9 xdut.rstref_low xdut.selref_low xdut.az_low xdut.gain_low
set second = 0
foreach order analog_first digital_first
  if $second = 1
    alterparam analog_start=6u
    alterparam digital_start=1u
    reset
  end
  set second = 1
  set setup = "setup_{$order}.txt"
  set record = "startup_{$order}.txt"
* The longest step is 20 ns, and the record is read on a 5 ns grid.
  tran 5n 30u 0 20n
  linearize
  let supply_current = -vsupply#branch
  let vbp = v(xdut.vbp)
  let vbpc = v(xdut.vbpc)
let rst_high0 = v(xdut.rst_high0)
let rst_high1 = v(xdut.rst_high1)
let rst_high2 = v(xdut.rst_high2)
let rst_high3 = v(xdut.rst_high3)
let rst_high4 = v(xdut.rst_high4)
let rst_high5 = v(xdut.rst_high5)
let rst_high6 = v(xdut.rst_high6)
let rst_high7 = v(xdut.rst_high7)
let rst_high8 = v(xdut.rst_high8)
let rst_high9 = v(xdut.rst_high9)
let sel_high0 = v(xdut.sel_high0)
let sel_high1 = v(xdut.sel_high1)
let sel_high2 = v(xdut.sel_high2)
let sel_high3 = v(xdut.sel_high3)
let sel_high4 = v(xdut.sel_high4)
let sel_high5 = v(xdut.sel_high5)
let sel_high6 = v(xdut.sel_high6)
let sel_high7 = v(xdut.sel_high7)
let sel_high8 = v(xdut.sel_high8)
let sel_high9 = v(xdut.sel_high9)
let rstref_high = v(xdut.rstref_high)
let selref_high = v(xdut.selref_high)
let az_high = v(xdut.az_high)
let gain_high = v(xdut.gain_high)
let rst_low0 = v(xdut.rst_low0)
let rst_low1 = v(xdut.rst_low1)
let rst_low2 = v(xdut.rst_low2)
let rst_low3 = v(xdut.rst_low3)
let rst_low4 = v(xdut.rst_low4)
let rst_low5 = v(xdut.rst_low5)
let rst_low6 = v(xdut.rst_low6)
let rst_low7 = v(xdut.rst_low7)
let rst_low8 = v(xdut.rst_low8)
let rst_low9 = v(xdut.rst_low9)
let sel_low0 = v(xdut.sel_low0)
let sel_low1 = v(xdut.sel_low1)
let sel_low2 = v(xdut.sel_low2)
let sel_low3 = v(xdut.sel_low3)
let sel_low4 = v(xdut.sel_low4)
let sel_low5 = v(xdut.sel_low5)
let sel_low6 = v(xdut.sel_low6)
let sel_low7 = v(xdut.sel_low7)
let sel_low8 = v(xdut.sel_low8)
let sel_low9 = v(xdut.sel_low9)
let rstref_low = v(xdut.rstref_low)
let selref_low = v(xdut.selref_low)
let az_low = v(xdut.az_low)
let gain_low = v(xdut.gain_low)
  let well_current = -vpw_source#branch
  meas tran vpw_peak_a max well_current
  meas tran vpw_least_a min well_current
  meas tran final_current find supply_current at=29.9u
  meas tran final_vbp find vbp at=29.9u
  meas tran final_vbpc find vbpc at=29.9u
  let supplies_up = 7.8u
  let current_low = final_current * 0.98
  let current_high = final_current * 1.02
  let vbp_low = final_vbp - 5m
  let vbp_high = final_vbp + 5m
  let vbpc_low = final_vbpc - 5m
  let vbpc_high = final_vbpc + 5m
  let rail_low = -1
  let low_max = 0.1 * supply
  let high_min = 0.9 * supply
  let rail_high = 10
  echo "supplies_up $&supplies_up" > $setup
  echo "low_supply_current $&current_low" >> $setup
  echo "high_supply_current $&current_high" >> $setup
  echo "low_vbp $&vbp_low" >> $setup
  echo "high_vbp $&vbp_high" >> $setup
  echo "low_vbpc $&vbpc_low" >> $setup
  echo "high_vbpc $&vbpc_high" >> $setup
  foreach line rst_high0 rst_high1 rst_high2 rst_high3 rst_high4 rst_high5 rst_high6 rst_high7 rst_high8 rst_high9 sel_high0 sel_high1 sel_high2 sel_high3 sel_high4 sel_high5 sel_high6 sel_high7 sel_high8 sel_high9 rstref_high selref_high az_high gain_high
    echo "low_$line $&rail_low" >> $setup
    echo "high_$line $&low_max" >> $setup
  end
  foreach line rst_low0 rst_low1 rst_low2 rst_low3 rst_low4 rst_low5 rst_low6 rst_low7 rst_low8 rst_low9 sel_low0 sel_low1 sel_low2 sel_low3 sel_low4 sel_low5 sel_low6 sel_low7 sel_low8 sel_low9 rstref_low selref_low az_low gain_low
    echo "low_$line $&high_min" >> $setup
    echo "high_$line $&rail_high" >> $setup
  end
  set wr_singlescale
  set wr_vecnames
  wrdata $record supply_current vbp vbpc rst_high0 rst_high1 rst_high2 rst_high3 rst_high4 rst_high5 rst_high6 rst_high7 rst_high8 rst_high9 sel_high0 sel_high1 sel_high2 sel_high3 sel_high4 sel_high5 sel_high6 sel_high7 sel_high8 sel_high9 rstref_high selref_high az_high gain_high rst_low0 rst_low1 rst_low2 rst_low3 rst_low4 rst_low5 rst_low6 rst_low7 rst_low8 rst_low9 sel_low0 sel_low1 sel_low2 sel_low3 sel_low4 sel_low5 sel_low6 sel_low7 sel_low8 sel_low9 rstref_low selref_low az_low gain_low
end
.endc
.end
