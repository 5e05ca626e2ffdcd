* DIGITAL INPUTS
* The reset is released at 1 us, and gain10 falls at t_gain.
* The clock rises in 2 ns at 50 ns and every 100 ns after, and falls back as one ramp over the rest
* of the period. The sequencer acts on the rising edge only, so the falling edge needs no time
* point of its own: a ramp sets no breakpoint of the source where nothing in the channel moves.
vclock clock 0 pwl(0 0 50n 0 52n {vddd} 150n 0) r=50n
vreset reset_n 0 pwl(0 0 1000n 0 1002n {vddd})
venable enable 0 {vddd}
vgain gain10 0 pwl(0 {vddd} {t_gain} {vddd} {t_gain + 2n} 0)

* frame_cycles up to 4095, one source a bit
vframe0 frame0 0 {vddd * (floor(frame_cycles / 1) - 2 * floor(frame_cycles / 2))}
vframe1 frame1 0 {vddd * (floor(frame_cycles / 2) - 2 * floor(frame_cycles / 4))}
vframe2 frame2 0 {vddd * (floor(frame_cycles / 4) - 2 * floor(frame_cycles / 8))}
vframe3 frame3 0 {vddd * (floor(frame_cycles / 8) - 2 * floor(frame_cycles / 16))}
vframe4 frame4 0 {vddd * (floor(frame_cycles / 16) - 2 * floor(frame_cycles / 32))}
vframe5 frame5 0 {vddd * (floor(frame_cycles / 32) - 2 * floor(frame_cycles / 64))}
vframe6 frame6 0 {vddd * (floor(frame_cycles / 64) - 2 * floor(frame_cycles / 128))}
vframe7 frame7 0 {vddd * (floor(frame_cycles / 128) - 2 * floor(frame_cycles / 256))}
vframe8 frame8 0 {vddd * (floor(frame_cycles / 256) - 2 * floor(frame_cycles / 512))}
vframe9 frame9 0 {vddd * (floor(frame_cycles / 512) - 2 * floor(frame_cycles / 1024))}
vframe10 frame10 0 {vddd * (floor(frame_cycles / 1024) - 2 * floor(frame_cycles / 2048))}
vframe11 frame11 0 {vddd * (floor(frame_cycles / 2048) - 2 * floor(frame_cycles / 4096))}

aadc [clock reset_n enable gain10] [dclock dreset_n denable dgain10] to_logic
aframe [frame11 frame10 frame9 frame8 frame7 frame6 frame5 frame4 frame3 frame2 frame1 frame0]
+ [dframe11 dframe10 dframe9 dframe8 dframe7 dframe6 dframe5 dframe4 dframe3 dframe2 dframe1 dframe0] to_logic
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2})
alow low tie_low
.model tie_low d_pulldown

* SEQUENCER
* Inputs and outputs are listed most significant bit first.
aseq [low low low low low low low low low low low low low low low low
+ dframe11 dframe10 dframe9 dframe8 dframe7 dframe6 dframe5 dframe4 dframe3 dframe2 dframe1 dframe0
+ dgain10 denable dreset_n dclock]
+ [dvalid dpixel3 dpixel2 dpixel1 dpixel0 dsample dgain daz drstref dselref
+ drst9 drst8 drst7 drst6 drst5 drst4 drst3 drst2 drst1 drst0
+ dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] sequencer
* The outputs leave 1.62 ns after the clock edge, not 1 ns, so that each control edge lands where a
* kit sg13g2_buf_1 driven by a 1 ns edge put it at tt.
.model sequencer d_cosim delay=1.62n simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

adac [drst0 drst1 drst2 drst3 drst4 drst5 drst6 drst7 drst8 drst9
+ dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 drstref dselref daz dgain]
+ [control_rst0 control_rst1 control_rst2 control_rst3 control_rst4 control_rst5 control_rst6
+ control_rst7 control_rst8 control_rst9 control_sel0 control_sel1 control_sel2 control_sel3
+ control_sel4 control_sel5 control_sel6 control_sel7 control_sel8 control_sel9
+ control_rstref control_selref control_az control_gain] to_analog
adac_status [dsample dvalid dpixel0 dpixel1 dpixel2 dpixel3] [sample valid pixel0 pixel1 pixel2 pixel3] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=0.16n t_fall=0.12n)

