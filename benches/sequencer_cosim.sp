Sequencer through d_cosim into level shifters

.include ../spice/level_shifter.sp
.include ../spice/supply_detector.sp

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CONTROLS
* Reset is released at 301 ns, so the third clock edge after it (551 ns) starts the lead-in.
vclk clk 0 pulse(0 {vddd} 50n 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 300n 0 302n {vddd})
ven enable 0 {vddd}
vgain gain10 0 {vddd}

* SEQUENCER
* din = {frame_cycles[27:0], gain10, enable, rst_n, clk}, most significant bit first.
* frame_cycles = 260 (bits 8 and 2), a ten-cycle idle.
aadc [clk rst_n enable gain10] [dclk drst_n denable dgain10] to_logic
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2})
alow low tie_low
.model tie_low d_pulldown
ahigh high tie_high
.model tie_high d_pullup

aseq [low low low low low low low low low low low low low low low low low low low high
+ low low low low low high low low dgain10 denable drst_n dclk]
+ [dvalid dpixel3 dpixel2 dpixel1 dpixel0 dsample dgain daz drst_ref dsel_ref
+ drst_pix9 drst_pix8 drst_pix7 drst_pix6 drst_pix5 drst_pix4 drst_pix3 drst_pix2 drst_pix1 drst_pix0
+ dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

adac [daz dsample dsel0 dsel9 drst_ref] [az_raw sample_raw sel0_raw sel9_raw rst_ref_raw] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)

* BUFFERS ON VDDD
xbaz az az_raw vddd 0 sg13g2_buf_1
xbsample sample sample_raw vddd 0 sg13g2_buf_1
xbsel0 sel0 sel0_raw vddd 0 sg13g2_buf_1
xbsel9 sel9 sel9_raw vddd 0 sg13g2_buf_1
xbrst_ref rst_ref rst_ref_raw vddd 0 sg13g2_buf_1

* LEVEL SHIFTERS
xdetector vddd vddd_off vdda 0 supply_detector
xlaz az az_hv az_hvb vddd_off vddd vdda 0 level_shifter
xlsample sample sample_hv sample_hvb vddd_off vddd vdda 0 level_shifter
xlsel0 sel0 sel0_hv sel0_hvb vddd_off vddd vdda 0 level_shifter
xlsel9 sel9 sel9_hv sel9_hvb vddd_off vddd vdda 0 level_shifter
xlrst_ref rst_ref rst_ref_hv rst_ref_hvb vddd_off vddd vdda 0 level_shifter
caz az_hv 0 0.3p
cazb az_hvb 0 0.3p
csample sample_hv 0 0.3p
csampleb sample_hvb 0 0.3p
csel0 sel0_hv 0 0.3p
csel0b sel0_hvb 0 0.3p
csel9 sel9_hv 0 0.3p
csel9b sel9_hvb 0 0.3p
crst_ref rst_ref_hv 0 0.3p
crst_refb rst_ref_hvb 0 0.3p

.save v(az_hv) v(sample_hv) v(sel0_hv) v(sel9_hv) v(rst_ref_hv)
.tran 1n 30u

* CHECKS
* First clamp at slot 0, cycle 3 (3351 ns plus the path delay).
.meas tran t_az_fall when v(az_hv)={vdd/2} fall=1
.meas tran first_az_fall_ns param='t_az_fall*1e9'

* The reference is released 7 cycles before the clamps of slots 0 and 1.
.meas tran t_ref_fall1 when v(rst_ref_hv)={vdd/2} fall=1
.meas tran t_ref_fall2 when v(rst_ref_hv)={vdd/2} fall=2
.meas tran t_az_fall2 when v(az_hv)={vdd/2} fall=2
.meas tran ref_lead_slot0_ns param='(t_az_fall - t_ref_fall1)*1e9'
.meas tran ref_lead_slot1_ns param='(t_az_fall2 - t_ref_fall2)*1e9'

* Ten one-cycle sample pulses in the first frame (3051 ns to 29051 ns).
.meas tran sample_area integ v(sample_hv) from=3.0u to=29.0u
.meas tran sample_count param='floor(sample_area/(vdd*100n) + 0.5)'

* sel9 hands over to sel0 make before break at the start of the idle.
.meas tran t_sel0_back when v(sel0_hv)={vdd/2} rise=2
.meas tran t_sel9_off when v(sel9_hv)={vdd/2} fall=1
.meas tran sel_overlap_ns param='(t_sel9_off - t_sel0_back)*1e9'

.control
set num_threads=1
.endc
.end
