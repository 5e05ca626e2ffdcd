dark current at the pixel node

.include ../spice/core.sp
.include photodiode.sp

* Operating points at fA need a current tolerance far below the default 1 pA, and the
* simulator's own gmin of 1e-12 S would add 1.2 pA to the node current.
.option abstol=1e-18 gmin=1e-20

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
* VRST at the top of its range, which gives the pix junction its largest reverse bias
vvrst vrstsource 0 1.56
rvrst vrstsource vrst 1k
ibias ibias 0 10u
vvpw vpwsource 0 1.2
rvpw vpwsource vpw 10k

* RESET WELL
xisolation vpw vpw 0 isolbox w=6.17u l=78.04u

* CONTROLS
* Pixel 3 integrates with its reset off. The other pixels are held in reset, pixel 0 holds
* the signal column and the reference pixel its own.
vhigh high 0 {vdd}
vlow low 0 0
vsel3 sel3source 0 0
rrst0 high rst0 1k
rrst1 high rst1 1k
rrst2 high rst2 1k
rrst3 low rst3 1k
rrst4 high rst4 1k
rrst5 high rst5 1k
rrst6 high rst6 1k
rrst7 high rst7 1k
rrst8 high rst8 1k
rrst9 high rst9 1k
rrstref high rstref 1k
rsel0 high sel0 1k
rsel1 low sel1 1k
rsel2 low sel2 1k
rsel3 sel3source sel3 1k
rsel4 low sel4 1k
rsel5 low sel5 1k
rsel6 low sel6 1k
rsel7 low sel7 1k
rsel8 low sel8 1k
rsel9 low sel9 1k
rselref high selref 1k

* PHOTODIODES
xphotodiode0 pd0 0 photodiode_dark
xphotodiode1 pd1 0 photodiode_dark
xphotodiode2 pd2 0 photodiode_dark
xphotodiode3 pd3 0 photodiode_dark
xphotodiode4 pd4 0 photodiode_dark
xphotodiode5 pd5 0 photodiode_dark
xphotodiode6 pd6 0 photodiode_dark
xphotodiode7 pd7 0 photodiode_dark
xphotodiode8 pd8 0 photodiode_dark
xphotodiode9 pd9 0 photodiode_dark
xphotodioderef pdref 0 photodiode_dark

* NODE PROBE
vhold pd3 0 dc 1.2 ac 1

xcore pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pdref rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 rstref selref colsig colref vrst vpw ibias vbp vbpc vdda 0 core

.control
set num_threads=1
echo "level_v vpw_v physical_a raw_a node_cap_f" > dark.txt
op
let supply = v(vdda)
set supply = $&supply

* Physical current out of the node: the reset transistor's current into its pix terminal, which
* is its source unless the model has swapped source and drain, and the follower's gate current.
* Both leave out the fixed 1e-15 S that the model puts between drain and source.
* The model reports source and drain after its own interchange, so the flag follows the pin that
* pix is drawn on: orientation is 1 with pix on the source pin and -1 with pix on the drain pin.
define pixside(source, drain, flag) (source * (flag >= 0) + drain * (flag < 0))
set orientation = 1

foreach well 1.18 1.22
  alter vvpw dc = $well
  foreach level 1.22 1.56
    alter vhold dc = $level
    foreach selected 0 $supply
      alter vsel3 dc = $selected
      op
      let flag = @n.xcore.xpix3.xreset.nsg13_hv_nmos[sdint] * $orientation
      let reset_current = pixside(@n.xcore.xpix3.xreset.nsg13_hv_nmos[ise], @n.xcore.xpix3.xreset.nsg13_hv_nmos[ide], flag)
      let vgs = @n.xcore.xpix3.xreset.nsg13_hv_nmos[vgs]
      let junction = -pixside(@n.xcore.xpix3.xreset.nsg13_hv_nmos[ijs], @n.xcore.xpix3.xreset.nsg13_hv_nmos[ijd], flag)
      let channel = -@n.xcore.xpix3.xreset.nsg13_hv_nmos[ids] * flag
      let gate = @n.xcore.xpix3.xfollower.nsg13_hv_pmos[ctype] * @n.xcore.xpix3.xfollower.nsg13_hv_pmos[ige]
      let physical = reset_current + gate
      let raw = -i(vhold)
      let junction_fa = junction * 1e15
      let channel_fa = channel * 1e15
      let gate_fa = gate * 1e15
      let physical_fa = physical * 1e15
      let raw_fa = raw * 1e15
      let well_current_na = i(vvpw) * 1e9
      echo "vpw $well V, level $level V, sel3 $selected V: operating point v(pd3) $&v(pd3) V, v(vpw) $&v(vpw) V, v(vrst) $&v(vrst) V, v(colsig) $&v(colsig) V"
      echo "vpw $well V, level $level V, sel3 $selected V: reset VGS $&vgs V, junction $&junction_fa fA, channel $&channel_fa fA, follower gate $&gate_fa fA, vpw source $&well_current_na nA"
      echo "vpw $well V, level $level V, sel3 $selected V: physical $&physical_fa fA, raw $&raw_fa fA"
      set physical = $&physical
      set raw = $&raw
      if $selected = 0
        ac lin 1 1k 1k
        let node_cap = -imag(i(vhold)) / (2 * pi * 1e3)
        echo "$level $well $physical $raw $&node_cap" >> dark.txt
      end
    end
    alter vsel3 dc = 0
  end
end
.endc

.end
