pixel column follower and source

.include ../spice/pixel.sp
.include ../spice/column_bias.sp
.include photodiode.sp

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vvrst vrstsource 0 1.55
rvrst vrstsource vrst 1k
cvrst vrst 0 20p
ibias ibias 0 10u
vvcm vcm 0 1.5
vvpw vpwsource 0 1.2
rvpw vpwsource vpw 10k
xisolation vpw vpw 0 isolbox w=6.17u l=78.04u

* PIXEL NODES
* Pixel a holds the column at the reset level until pixel b takes over at full scale.
vpixa pixasource 0 1.55
rpixa pixasource pixa 10k
cpixa pixa 0 410f
vpixb pixbsource 0 1.2
rpixb pixbsource pixb 10k
cpixb pixb 0 410f

* CONTROLS
* Make before break, as in the read sequence
vsela selasource 0 pwl(0 {vdd} 200n {vdd} 202n 0)
rsela selasource sela 1k
vselb selbsource 0 pwl(0 0 100n 0 102n {vdd})
rselb selbsource selb 1k
vrstoff rstoff 0 0
vrstc rstcsource 0 pwl(0 0 100n 0 102n {vdd} 1.8u {vdd} 1.802u 0)
rrstc rstcsource rstc 1k

* OVEREXPOSED PIXEL UNDER HARD RESET
xphotodiode pixc 0 photodiode
xpixc pixc rstc 0 col vrst vpw 0 pixel
.ic v(pixc)=-0.5

* CIRCUIT
xpixa pixa rstoff sela col vrst vpw 0 pixel
xpixb pixb rstoff selb col vrst vpw 0 pixel
xdummy refcol rstoff 0 vdda vrst vpw 0 pixel
xbias ibias col refcol vbp vbpc vdda 0 column_bias

* AMPLIFIER INPUT IN AUTOZERO
cin col inn 2p
raz inn vcm 1k

.control
set num_threads=1
save v(vdda) v(col) v(pixc) v(vbp) v(vbpc) v(ibias) v(xbias.sigmiddle) v(xbias.middle)

* STATIC LEVELS
dc vpixa 1.2 1.55 0.05
let gain = (v(col)[5] - v(col)[3]) / 0.1
let headroom = v(vdda)[7] - v(col)[7]
let mirror_vsd = v(vdda)[7] - v(xbias.sigmiddle)[7]
let cascode_vsd = v(xbias.sigmiddle)[7] - v(col)[7]
let reference_vsd = v(vdda)[7] - v(xbias.middle)[7]
let vsg_reset = v(col)[7] - 1.55
echo "follower_gain = $&gain"
echo "source_vds_reset_v = $&headroom"
echo "mirror_vsd_v = $&mirror_vsd"
echo "cascode_vsd_v = $&cascode_vsd"
echo "reference_mirror_vsd_v = $&reference_vsd"
echo "follower_vsg_reset_v = $&vsg_reset"

* OPERATING POINT AT THE RESET LEVEL
alter vpixa dc=1.55
op
let mirror_vdss = @n.xbias.xsigmirror.nsg13_hv_pmos[vdss]
let cascode_vdss = @n.xbias.xsigcascode.nsg13_hv_pmos[vdss]
let column_current = @n.xbias.xsigcascode.nsg13_hv_pmos[ids]
let follower_gm = @n.xpixa.xfollower.nsg13_hv_pmos[gm]
let follower_ov = @n.xpixa.xfollower.nsg13_hv_pmos[vgt]
echo "mirror_vdss_v = $&mirror_vdss"
echo "cascode_vdss_v = $&cascode_vdss"
echo "column_current_a = $&column_current"
echo "follower_gm_s = $&follower_gm"
echo "follower_overdrive_v = $&follower_ov"

* HANDOVER SETTLING
tran 0.5n 2u
let last = length(v(col)) - 1
let error = abs(v(col) - v(col)[last])
meas tran settle_from_select when error=1e-4 fall=last
let settle_ns = (settle_from_select - 100n) * 1e9
echo "column_settle_ns = $&settle_ns"
meas tran reset_level find v(pixc) at=1.8u
meas tran reset_done when v(pixc)=1.5499 rise=1
let reset_ns = (reset_done - 100n) * 1e9
echo "reset_settle_ns = $&reset_ns"
let reset_error = (reset_level - 1.55) * 1e3
echo "reset_error_mv = $&reset_error"
.endc

.end
