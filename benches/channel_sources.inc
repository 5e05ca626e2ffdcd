* CHANNEL
* Instantiated ahead of everything else, so that a seed gives the core and the amplifier the same
* mismatch draws here as in the decks with the level shifters.
.param vpw=1.2
xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pdref rst_high0 rst_high1 rst_high2 rst_high3 rst_high4 rst_high5 rst_high6 rst_high7 rst_high8 rst_high9 sel_high0 sel_high1 sel_high2 sel_high3 sel_high4 sel_high5 sel_high6 sel_high7 sel_high8 sel_high9 rstref_high selref_high az_high az_low gain_high gain_low colsig colref vbp vbpc vrst vpw vcm ibias out vdda 0 channel

* LINE SOURCES
* Each line is driven as by its level shifter: VSS or VDDA with its ripple, through the drawn output
* stage's resistance at that level, with the shifter's edges and delay from the clock edge.
.include shifter_output.inc
bdrive_rst0 0 rst_high0 i = (v(vdda) * v(line_rst0) - v(rst_high0)) / ({reset_r_low} + ({reset_r_high} - {reset_r_low}) * v(line_rst0))
bdrive_rst1 0 rst_high1 i = (v(vdda) * v(line_rst1) - v(rst_high1)) / ({reset_r_low} + ({reset_r_high} - {reset_r_low}) * v(line_rst1))
bdrive_rst2 0 rst_high2 i = (v(vdda) * v(line_rst2) - v(rst_high2)) / ({reset_r_low} + ({reset_r_high} - {reset_r_low}) * v(line_rst2))
bdrive_rst3 0 rst_high3 i = (v(vdda) * v(line_rst3) - v(rst_high3)) / ({reset_r_low} + ({reset_r_high} - {reset_r_low}) * v(line_rst3))
bdrive_rst4 0 rst_high4 i = (v(vdda) * v(line_rst4) - v(rst_high4)) / ({reset_r_low} + ({reset_r_high} - {reset_r_low}) * v(line_rst4))
bdrive_rst5 0 rst_high5 i = (v(vdda) * v(line_rst5) - v(rst_high5)) / ({reset_r_low} + ({reset_r_high} - {reset_r_low}) * v(line_rst5))
bdrive_rst6 0 rst_high6 i = (v(vdda) * v(line_rst6) - v(rst_high6)) / ({reset_r_low} + ({reset_r_high} - {reset_r_low}) * v(line_rst6))
bdrive_rst7 0 rst_high7 i = (v(vdda) * v(line_rst7) - v(rst_high7)) / ({reset_r_low} + ({reset_r_high} - {reset_r_low}) * v(line_rst7))
bdrive_rst8 0 rst_high8 i = (v(vdda) * v(line_rst8) - v(rst_high8)) / ({reset_r_low} + ({reset_r_high} - {reset_r_low}) * v(line_rst8))
bdrive_rst9 0 rst_high9 i = (v(vdda) * v(line_rst9) - v(rst_high9)) / ({reset_r_low} + ({reset_r_high} - {reset_r_low}) * v(line_rst9))
bdrive_sel0 0 sel_high0 i = (v(vdda) * v(line_sel0) - v(sel_high0)) / ({select_r_low} + ({select_r_high} - {select_r_low}) * v(line_sel0))
bdrive_sel1 0 sel_high1 i = (v(vdda) * v(line_sel1) - v(sel_high1)) / ({select_r_low} + ({select_r_high} - {select_r_low}) * v(line_sel1))
bdrive_sel2 0 sel_high2 i = (v(vdda) * v(line_sel2) - v(sel_high2)) / ({select_r_low} + ({select_r_high} - {select_r_low}) * v(line_sel2))
bdrive_sel3 0 sel_high3 i = (v(vdda) * v(line_sel3) - v(sel_high3)) / ({select_r_low} + ({select_r_high} - {select_r_low}) * v(line_sel3))
bdrive_sel4 0 sel_high4 i = (v(vdda) * v(line_sel4) - v(sel_high4)) / ({select_r_low} + ({select_r_high} - {select_r_low}) * v(line_sel4))
bdrive_sel5 0 sel_high5 i = (v(vdda) * v(line_sel5) - v(sel_high5)) / ({select_r_low} + ({select_r_high} - {select_r_low}) * v(line_sel5))
bdrive_sel6 0 sel_high6 i = (v(vdda) * v(line_sel6) - v(sel_high6)) / ({select_r_low} + ({select_r_high} - {select_r_low}) * v(line_sel6))
bdrive_sel7 0 sel_high7 i = (v(vdda) * v(line_sel7) - v(sel_high7)) / ({select_r_low} + ({select_r_high} - {select_r_low}) * v(line_sel7))
bdrive_sel8 0 sel_high8 i = (v(vdda) * v(line_sel8) - v(sel_high8)) / ({select_r_low} + ({select_r_high} - {select_r_low}) * v(line_sel8))
bdrive_sel9 0 sel_high9 i = (v(vdda) * v(line_sel9) - v(sel_high9)) / ({select_r_low} + ({select_r_high} - {select_r_low}) * v(line_sel9))
bdrive_rstref 0 rstref_high i = (v(vdda) * v(line_rstref) - v(rstref_high)) / ({reset_r_low} + ({reset_r_high} - {reset_r_low}) * v(line_rstref))
bdrive_selref 0 selref_high i = (v(vdda) * v(line_selref) - v(selref_high)) / ({select_r_low} + ({select_r_high} - {select_r_low}) * v(line_selref))
bdrive_gain 0 gain_high i = (v(vdda) * v(line_gain) - v(gain_high)) / ({az_r_low} + ({az_r_high} - {az_r_low}) * v(line_gain))
bdrive_gainb 0 gain_low i = (v(vdda) * v(line_gainb) - v(gain_low)) / ({azb_r_low} + ({azb_r_high} - {azb_r_low}) * v(line_gainb))

* AUTOZERO PAIR
* az and azb come from a drawn level shifter with its detector, as in the channel. Sources in their place
* left every offset about 0.02 mV high, an error in the autozero switches' charge injection.
xdetector vddd vddd_off vdda 0 supply_detector
xwire_vddd_off vddd_off 0 cparasitic c=60f
xshift_az az az_high az_low vddd_off vddd vdda 0 level_shifter
rdriver_az control_az az 1.3k
vdigital vddd 0 {vddd}

.include fixture.inc
