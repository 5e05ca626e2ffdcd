ductreadout read noise, estimate from .noise
.include ../spice/core.sp
.include ../spice/ductreadout.sp
.include photodiode.sp
.include channel.inc

.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iphref=0

vsupply vdda 0 {vdd}
vdigital vddd 0 {vddd}

* STATIC CONTROLS
.param az_on=0
vcontrol_sel0 control_sel0 0 {vddd}
vcontrol_selref control_selref 0 {vddd}
vcontrol_gain control_gain 0 {vddd}
vcontrol_az control_az 0 {az_on * vddd}
vcontrol_rst0 control_rst0 0 0
vcontrol_rst1 control_rst1 0 0
vcontrol_rst2 control_rst2 0 0
vcontrol_rst3 control_rst3 0 0
vcontrol_rst4 control_rst4 0 0
vcontrol_rst5 control_rst5 0 0
vcontrol_rst6 control_rst6 0 0
vcontrol_rst7 control_rst7 0 0
vcontrol_rst8 control_rst8 0 0
vcontrol_rst9 control_rst9 0 0
vcontrol_sel1 control_sel1 0 0
vcontrol_sel2 control_sel2 0 0
vcontrol_sel3 control_sel3 0 0
vcontrol_sel4 control_sel4 0 0
vcontrol_sel5 control_sel5 0 0
vcontrol_sel6 control_sel6 0 0
vcontrol_sel7 control_sel7 0 0
vcontrol_sel8 control_sel8 0 0
vcontrol_sel9 control_sel9 0 0
vcontrol_rstref control_rstref 0 0

* PIXEL LEVELS
* Every pixel node is held at mid-range by a source of its own, so the operating point needs no
* floating node. Only pixel 0 takes the AC drive, so the column difference carries it.
vpixel_source pd0 0 dc 1.45 ac 1
vreference_hold pdref 0 1.45
vhold2 pd2 0 1.45
vhold3 pd3 0 1.45
vhold4 pd4 0 1.45
vhold5 pd5 0 1.45
vhold6 pd6 0 1.45
vhold7 pd7 0 1.45
vhold8 pd8 0 1.45
vhold9 pd9 0 1.45

* NODE PROBE
* Pixel 1, unselected and out of reset, held at 1.45 V, gives the node capacitance for the reset kT/C
vnode_probe pd1 0 dc 1.45 ac 1

* The amplify phase leaves inn and inp on capacitors only. 1 Gohm gives them the level that
* autozero leaves, with a pole near 70 Hz. Its own noise is left in and adds about 10 uV at the
* column. With 100 Gohm the DC operating point did not converge.
rhold_inn xdut.xchannel.xamplifier.inn out 1g
rhold_inp xdut.xchannel.xamplifier.inp vcm 1g
.nodeset v(xdut.xchannel.xamplifier.inn)=1.5 v(xdut.xchannel.xamplifier.inp)=1.5 v(out)=1.5

* CAPACITANCE PROBES
* One unit capacitor and a wiring load at inn, at the corner's cap setting. The drawn amplifier
* extracts about 125 fF of wiring on inn. The probe keeps 35 fF, which leaves the autozero kT/C
* on the high side.
vunit_probe unit_probe 0 dc 0 ac 1
xunit_probe unit_probe 0 cap_cmim w=11.5u l=11.5u
vwire_probe wire_probe 0 dc 0 ac 1
xwire_probe wire_probe 0 cparasitic c=35f

* INPUT GATE REPLICA
* A copy of the input device on inn, held at its operating point through sensing sources, gives
* the gate capacitance. The drawn device has no fixed instance name in the extracted netlist.
ereplica_gate replica_gate 0 xdut.xchannel.xamplifier.inn 0 1
ereplica_source replica_source 0 xdut.xchannel.xamplifier.tail 0 1
ereplica_drain replica_drain 0 xdut.xchannel.xamplifier.mirror 0 1
xreplica replica_drain replica_gate replica_source replica_source sg13_hv_pmos w=60u l=1u ng=6

* stored difference across the two input capacitors
bprobe stored 0 v=v(xdut.xchannel.xamplifier.inn) - v(xdut.colsig) - v(xdut.xchannel.xamplifier.inp) + v(xdut.colref)

.control
set num_threads=1

* OPERATING POINT
op
echo "operating point: out $&v(out) V, inn $&v(xdut.xchannel.xamplifier.inn) V, inp $&v(xdut.xchannel.xamplifier.inp) V, vcm $&v(vcm) V, colsig $&v(xdut.colsig) V, colref $&v(xdut.colref) V, pd0 $&v(pd0) V"

* GAIN FROM COLUMN TO OUT
ac lin 1 10k 10k
let column_gain = abs(v(out) / (v(xdut.colsig) - v(xdut.colref)))
print column_gain
set column_gain = $&column_gain
let unit_cap = abs(imag(i(vunit_probe))) / (2 * pi * 10k)
let wire_cap = abs(imag(i(vwire_probe))) / (2 * pi * 10k)
let gate_cap = abs(@n.xreplica.nsg13_hv_pmos[cgg])
let cin_signal = 10 * unit_cap
let cnode_signal = cin_signal + wire_cap + gate_cap
let node_cap = abs(imag(i(vnode_probe))) / (2 * pi * 10k)
print unit_cap wire_cap gate_cap node_cap
echo "cin_signal $&cin_signal" > noise.txt
echo "cnode_signal $&cnode_signal" >> noise.txt
echo "cin_reference $&cin_signal" >> noise.txt
echo "cnode_reference $&cnode_signal" >> noise.txt
echo "pixel_node_cap $&node_cap" >> noise.txt

* AMPLIFY PHASE
noise v(out) vpixel_source dec 20 1k 100meg 1
let amplify_v = sqrt(onoise_total^2) / $column_gain
echo "amplify_v $&amplify_v" >> noise.txt

* AUTOZERO PHASE
alterparam az_on=1
reset
op
echo "operating point: out $&v(out) V, inn $&v(xdut.xchannel.xamplifier.inn) V, inp $&v(xdut.xchannel.xamplifier.inp) V, vcm $&v(vcm) V, colsig $&v(xdut.colsig) V, colref $&v(xdut.colref) V, pd0 $&v(pd0) V"
noise v(stored) vpixel_source dec 20 1k 100meg 1
let autozero_v = sqrt(onoise_total^2)
echo "autozero_v $&autozero_v" >> noise.txt
.endc
.end
