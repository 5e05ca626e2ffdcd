Amplifier gain at 10x from the column inputs to OUT

.include ../spice/column_bias.sp
.include ../spice/level_shifter.sp
.include ../spice/supply_detector.sp

.param t_clamp=4u
.param t_step=4.1u
.param t_sample=5.7u
.param column_level=2.2
.param column_step=50m

* SUPPLIES AND BIAS
* The column sources of the bias block sink into a fixed column level, as only vbp and vbpc are used.
vsupply vdda 0 {vdd}
vdigital vddd 0 {vddd}
ibias_source ibias 0 10u
ribias_source ibias 0 50meg
vcolumns columns 0 {column_level}
xbias ibias columns columns vbp vbpc vdda 0 column_bias

* COLUMN FOLLOWERS
* 1/gm of a follower at gm/ID 10 and 10 uA. The signal column rises as its pixel is reset.
vcolsig_source colsig_source 0 pwl(0 {column_level} {t_step} {column_level} {t_step + 20n} {column_level + column_step})
rcolsig_source colsig_source colsig 10k
vcolref_source colref_source 0 {column_level}
rcolref_source colref_source colref 10k

* VCM
vvcm_source vcm_source 0 1.5
rvcm_source vcm_source vcm 1k
xcvcm0 vcm 0 cap_cmim w=57.7u l=57.7u
xcvcm1 vcm 0 cap_cmim w=57.7u l=57.7u

* CONTROLS
* az falls at the clamp; gain stays high for 10x
vcontrol_az control_az 0 pwl(0 {vddd} {t_clamp} {vddd} {t_clamp + 2n} 0)
vcontrol_gain control_gain 0 {vddd}
xbuffer_az az_digital control_az vddd 0 sg13g2_buf_1
xbuffer_gain gain_digital control_gain vddd 0 sg13g2_buf_1
xdetector vddd vddd_off vdda 0 supply_detector
xline_off vddd_off 0 cparasitic c=60f
xshift_az az_digital az azb vddd_off vddd vdda 0 level_shifter
xshift_gain gain_digital gain gainb vddd_off vddd vdda 0 level_shifter

* AMPLIFIER AND LOAD
xdut colsig colref out vcm az azb gain gainb vbp vbpc vdda 0 amplifier
xload out 0 cap_cmim w=57.7u l=57.7u

.csparam clamp={t_clamp}
.csparam sample={t_sample}

.control
set num_threads=1
save out colsig colref
tran 5n 6u
linearize out colsig colref
let column = v(colsig)
let reference = v(colref)
set wr_singlescale
set wr_vecnames
wrdata amplifier_gain.txt out column reference
echo "clamp $&clamp" > amplifier_gain_setup.txt
echo "sample $&sample" >> amplifier_gain_setup.txt
.endc
.end
