dark current at a shared pixel's photodiode
.include photodiode.sp

* Operating points at fA need a current tolerance far below the default 1 pA, and the
* simulator's own gmin of 1e-12 S would add 1.2 pA to the node current.
.option abstol=1e-18 gmin=1e-20

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
* VRST at the top of its range, which gives the photodiode's junction its largest reverse bias
vvrst vrstsource 0 1.56
rvrst vrstsource vrst 1k
vvpw vpwsource 0 1.2
rvpw vpwsource vpw 10k
icolumn vdda col 10u

* RESET WELL
xisolation vpw vpw 0 isolbox w=3u l=15u

* CONTROLS
* Photodiode a integrates with its transfer switch off. The other three are held at VRST through
* their open transfer switches and the reset, which holds sn.
vhigh high 0 {vdd}
vlow low 0 0
vsel selsource 0 0
rtxa low txa 1k
rtxb high txb 1k
rtxc high txc 1k
rtxd high txd 1k
rrst high rst 1k
rsel selsource sel 1k

* PHOTODIODES
xphotodiodea pda 0 photodiode_dark
xphotodiodeb pdb 0 photodiode_dark
xphotodiodec pdc 0 photodiode_dark
xphotodioded pdd 0 photodiode_dark

* NODE PROBE
vhold pda 0 dc 1.2 ac 1

xpix pda pdb pdc pdd txa txb txc txd rst sel col vrst vpw 0 shared_pixel

.control
set num_threads=1
echo "level_v vpw_v physical_a raw_a node_cap_f" > dark.txt
op
let supply = v(vdda)
set supply = $&supply

* Physical current out of the node: the transfer transistor's current into its photodiode terminal,
* its source unless the model has swapped source and drain. It leaves out the fixed 1e-15 S that
* the model puts between drain and source.
define pixside(source, drain, flag) (source * (flag >= 0) + drain * (flag < 0))
set orientation = 1

foreach well 1.18 1.22
  alter vvpw dc = $well
  foreach level 1.22 1.56
    alter vhold dc = $level
    foreach selected 0 $supply
      alter vsel dc = $selected
      op
      let flag = @n.xpix.xtransfera.nsg13_hv_nmos[sdint] * $orientation
      let transfer_current = pixside(@n.xpix.xtransfera.nsg13_hv_nmos[ise], @n.xpix.xtransfera.nsg13_hv_nmos[ide], flag)
      let vgs = @n.xpix.xtransfera.nsg13_hv_nmos[vgs]
      let junction = -pixside(@n.xpix.xtransfera.nsg13_hv_nmos[ijs], @n.xpix.xtransfera.nsg13_hv_nmos[ijd], flag)
      let channel = -@n.xpix.xtransfera.nsg13_hv_nmos[ids] * flag
      let physical = transfer_current
      let raw = -i(vhold)
      let junction_fa = junction * 1e15
      let channel_fa = channel * 1e15
      let physical_fa = physical * 1e15
      let raw_fa = raw * 1e15
      let well_current_na = i(vvpw) * 1e9
      echo "vpw $well V, level $level V, sel $selected V: operating point v(pda) $&v(pda) V, v(vpw) $&v(vpw) V, v(vrst) $&v(vrst) V"
      echo "vpw $well V, level $level V, sel $selected V: transfer VGS $&vgs V, junction $&junction_fa fA, channel $&channel_fa fA, vpw source $&well_current_na nA"
      echo "vpw $well V, level $level V, sel $selected V: physical $&physical_fa fA, raw $&raw_fa fA"
      set physical = $&physical
      set raw = $&raw
      if $selected = 0
        ac lin 1 1k 1k
        let node_cap = -imag(i(vhold)) / (2 * pi * 1e3)
        echo "$level $well $physical $raw $&node_cap" >> dark.txt
      end
    end
    alter vsel dc = 0
  end
end
.endc

.end
