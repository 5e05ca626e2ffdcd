* CHANNEL
.param vpw=1.2
xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pdref rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 rstref selref az gain vrst vpw vcm ibias out vdda vddd 0 ductreadout

* CONTROL DRIVERS
* Each control source reproduces the edge of a kit sg13g2_buf_1 at a shifter's input at tt, its
* delay included, and drives the input through the buffer's output resistance (0.97 kOhm down,
* 1.72 kOhm up). This keeps the buffers' 96 transistors out of every channel run.
rdriver_rst0 control_rst0 rst0 1.3k
rdriver_rst1 control_rst1 rst1 1.3k
rdriver_rst2 control_rst2 rst2 1.3k
rdriver_rst3 control_rst3 rst3 1.3k
rdriver_rst4 control_rst4 rst4 1.3k
rdriver_rst5 control_rst5 rst5 1.3k
rdriver_rst6 control_rst6 rst6 1.3k
rdriver_rst7 control_rst7 rst7 1.3k
rdriver_rst8 control_rst8 rst8 1.3k
rdriver_rst9 control_rst9 rst9 1.3k
rdriver_sel0 control_sel0 sel0 1.3k
rdriver_sel1 control_sel1 sel1 1.3k
rdriver_sel2 control_sel2 sel2 1.3k
rdriver_sel3 control_sel3 sel3 1.3k
rdriver_sel4 control_sel4 sel4 1.3k
rdriver_sel5 control_sel5 sel5 1.3k
rdriver_sel6 control_sel6 sel6 1.3k
rdriver_sel7 control_sel7 sel7 1.3k
rdriver_sel8 control_sel8 sel8 1.3k
rdriver_sel9 control_sel9 sel9 1.3k
rdriver_rstref control_rstref rstref 1.3k
rdriver_selref control_selref selref 1.3k
rdriver_az control_az az 1.3k
rdriver_gain control_gain gain 1.3k

.include fixture.inc
