* CHANNEL
.param vpw=1.2
xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pdref rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 rstref selref az gain vrst vpw vcm ibias out vdda vddd 0 ductreadout

* CONTROL BUFFERS
xbuffer_rst0 rst0 control_rst0 vddd 0 sg13g2_buf_1
xbuffer_rst1 rst1 control_rst1 vddd 0 sg13g2_buf_1
xbuffer_rst2 rst2 control_rst2 vddd 0 sg13g2_buf_1
xbuffer_rst3 rst3 control_rst3 vddd 0 sg13g2_buf_1
xbuffer_rst4 rst4 control_rst4 vddd 0 sg13g2_buf_1
xbuffer_rst5 rst5 control_rst5 vddd 0 sg13g2_buf_1
xbuffer_rst6 rst6 control_rst6 vddd 0 sg13g2_buf_1
xbuffer_rst7 rst7 control_rst7 vddd 0 sg13g2_buf_1
xbuffer_rst8 rst8 control_rst8 vddd 0 sg13g2_buf_1
xbuffer_rst9 rst9 control_rst9 vddd 0 sg13g2_buf_1
xbuffer_sel0 sel0 control_sel0 vddd 0 sg13g2_buf_1
xbuffer_sel1 sel1 control_sel1 vddd 0 sg13g2_buf_1
xbuffer_sel2 sel2 control_sel2 vddd 0 sg13g2_buf_1
xbuffer_sel3 sel3 control_sel3 vddd 0 sg13g2_buf_1
xbuffer_sel4 sel4 control_sel4 vddd 0 sg13g2_buf_1
xbuffer_sel5 sel5 control_sel5 vddd 0 sg13g2_buf_1
xbuffer_sel6 sel6 control_sel6 vddd 0 sg13g2_buf_1
xbuffer_sel7 sel7 control_sel7 vddd 0 sg13g2_buf_1
xbuffer_sel8 sel8 control_sel8 vddd 0 sg13g2_buf_1
xbuffer_sel9 sel9 control_sel9 vddd 0 sg13g2_buf_1
xbuffer_rstref rstref control_rstref vddd 0 sg13g2_buf_1
xbuffer_selref selref control_selref vddd 0 sg13g2_buf_1
xbuffer_az az control_az vddd 0 sg13g2_buf_1
xbuffer_gain gain control_gain vddd 0 sg13g2_buf_1

.include fixture.inc
