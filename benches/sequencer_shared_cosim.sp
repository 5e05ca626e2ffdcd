Shared column's sequencer through d_cosim, full mode

* CONTROLS
* Reset is released at 301 ns, so the third clock edge after it (550 ns) starts the
* lead-in of 100 cycles, and slot 0 starts at 10550 ns.
vclk clk 0 pulse(0 1.2 50n 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 300n 0 302n 1.2)
ven enable 0 1.2
vgain gain10 0 1.2

* SEQUENCER
* din = {frame_cycles[26:0], bin, gain10, enable, rst_n, clk}, most significant bit first.
* frame_cycles = 1000 (bits 9 to 5 and 3), bin low.
aadc [clk rst_n enable gain10] [dclk drst_n denable dgain10] to_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6)
alow low tie_low
.model tie_low d_pulldown
ahigh high tie_high
.model tie_high d_pullup

aseq [low low low low low low low low low low low low low low low low low
+ high high high high high low high low low low low dgain10 denable drst_n dclk]
+ [dvalid dpixel3 dpixel2 dpixel1 dpixel0 dsample dgain daz drst_ref dsel_ref
+ drst_pix9 drst_pix8 drst_pix7 drst_pix6 drst_pix5 drst_pix4 drst_pix3 drst_pix2 drst_pix1 drst_pix0
+ dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ dphotodiode1 dphotodiode0 dtx_ref3 dtx_ref2 dtx_ref1 dtx_ref0
+ dtx39 dtx38 dtx37 dtx36 dtx35 dtx34 dtx33 dtx32 dtx31 dtx30
+ dtx29 dtx28 dtx27 dtx26 dtx25 dtx24 dtx23 dtx22 dtx21 dtx20
+ dtx19 dtx18 dtx17 dtx16 dtx15 dtx14 dtx13 dtx12 dtx11 dtx10
+ dtx9 dtx8 dtx7 dtx6 dtx5 dtx4 dtx3 dtx2 dtx1 dtx0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_shared.vvp"]

adac [dsel0 dsel1 drst_pix0 daz dsample dpixel0 dvalid dphotodiode0 dphotodiode1
+ dtx_ref0 dtx_ref1 dtx_ref2 dtx_ref3 dtx0 dtx1 dtx19 dtx20]
+ [sel0 sel1 rst_pix0 az sample pixel0 valid photodiode0 photodiode1
+ tx_ref0 tx_ref1 tx_ref2 tx_ref3 tx0 tx1 tx19 tx20] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n)

.tran 1n 62u

* CHECKS
* Edges that tell the bit order of every port apart, each expected at the clock edge given in
* ns plus the path delay of a few ns. valid stays low in the first frame.
*
*   t_sel0_rise         550    lead-in starts
*   t_tx_ref0_fall      2650   80 cycles before the transfer of slot 0
*   t_tx_ref1_fall      5150
*   t_tx_ref2_fall      7650
*   t_tx_ref3_fall      10150
*   t_rst_pix0_fall     10550  slot 0, cycle 0
*   t_tx0_rise          10650
*   t_az_fall           10850
*   t_sample_rise       12550
*   t_photodiode0_rise  13050  slot 1
*   t_tx1_rise          13150
*   t_photodiode1_rise  15550  slot 2
*   t_sel1_rise         20550  slot 4, pixel 1
*   t_pixel0_rise       20550
*   t_tx19_rise         58150  slot 19
*   t_tx20_rise         60650  slot 20, pixel 5
.meas tran t_sel0_rise when v(sel0)=0.6 rise=1
.meas tran t_tx_ref0_fall when v(tx_ref0)=0.6 fall=1
.meas tran t_tx_ref1_fall when v(tx_ref1)=0.6 fall=1
.meas tran t_tx_ref2_fall when v(tx_ref2)=0.6 fall=1
.meas tran t_tx_ref3_fall when v(tx_ref3)=0.6 fall=1
.meas tran t_rst_pix0_fall when v(rst_pix0)=0.6 fall=1
.meas tran t_tx0_rise when v(tx0)=0.6 rise=1
.meas tran t_az_fall when v(az)=0.6 fall=1
.meas tran t_sample_rise when v(sample)=0.6 rise=1
.meas tran t_photodiode0_rise when v(photodiode0)=0.6 rise=1
.meas tran t_tx1_rise when v(tx1)=0.6 rise=1
.meas tran t_photodiode1_rise when v(photodiode1)=0.6 rise=1
.meas tran t_sel1_rise when v(sel1)=0.6 rise=1
.meas tran t_pixel0_rise when v(pixel0)=0.6 rise=1
.meas tran t_tx19_rise when v(tx19)=0.6 rise=1
.meas tran t_tx20_rise when v(tx20)=0.6 rise=1
.meas tran valid_max max v(valid)

.control
set num_threads=1
.endc
.end
