.subckt ductreadout pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pdref rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 rstref selref az gain vrst vpw vcm ibias out vdda vddd vss

* CHANNEL
* Placed ahead of the level shifters, so that the core and the amplifier take the same mismatch
* draws here as in the decks that drive the channel without shifters.
xchannel pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pdref rst_high0 rst_high1 rst_high2 rst_high3 rst_high4 rst_high5 rst_high6 rst_high7 rst_high8 rst_high9 sel_high0 sel_high1 sel_high2 sel_high3 sel_high4 sel_high5 sel_high6 sel_high7 sel_high8 sel_high9 rstref_high selref_high az_high az_low gain_high gain_low colsig colref vbp vbpc vrst vpw vcm ibias out vdda vss channel

* LEVEL SHIFTERS
* One detector of VDDD holds every shifter at out low, outb high while VDDD is off.
xdetector vddd vddd_off vdda vss supply_detector
* route along the bank of 24 shifters and their hold gates
xwire_vddd_off vddd_off vss cparasitic c=60f
xshift_rst0 rst0 rst_high0 rst_low0 vddd_off vddd vdda vss level_shifter
xshift_rst1 rst1 rst_high1 rst_low1 vddd_off vddd vdda vss level_shifter
xshift_rst2 rst2 rst_high2 rst_low2 vddd_off vddd vdda vss level_shifter
xshift_rst3 rst3 rst_high3 rst_low3 vddd_off vddd vdda vss level_shifter
xshift_rst4 rst4 rst_high4 rst_low4 vddd_off vddd vdda vss level_shifter
xshift_rst5 rst5 rst_high5 rst_low5 vddd_off vddd vdda vss level_shifter
xshift_rst6 rst6 rst_high6 rst_low6 vddd_off vddd vdda vss level_shifter
xshift_rst7 rst7 rst_high7 rst_low7 vddd_off vddd vdda vss level_shifter
xshift_rst8 rst8 rst_high8 rst_low8 vddd_off vddd vdda vss level_shifter
xshift_rst9 rst9 rst_high9 rst_low9 vddd_off vddd vdda vss level_shifter
xshift_sel0 sel0 sel_high0 sel_low0 vddd_off vddd vdda vss level_shifter
xshift_sel1 sel1 sel_high1 sel_low1 vddd_off vddd vdda vss level_shifter
xshift_sel2 sel2 sel_high2 sel_low2 vddd_off vddd vdda vss level_shifter
xshift_sel3 sel3 sel_high3 sel_low3 vddd_off vddd vdda vss level_shifter
xshift_sel4 sel4 sel_high4 sel_low4 vddd_off vddd vdda vss level_shifter
xshift_sel5 sel5 sel_high5 sel_low5 vddd_off vddd vdda vss level_shifter
xshift_sel6 sel6 sel_high6 sel_low6 vddd_off vddd vdda vss level_shifter
xshift_sel7 sel7 sel_high7 sel_low7 vddd_off vddd vdda vss level_shifter
xshift_sel8 sel8 sel_high8 sel_low8 vddd_off vddd vdda vss level_shifter
xshift_sel9 sel9 sel_high9 sel_low9 vddd_off vddd vdda vss level_shifter
xshift_rstref rstref rstref_high rstref_low vddd_off vddd vdda vss level_shifter
xshift_selref selref selref_high selref_low vddd_off vddd vdda vss level_shifter
xshift_az az az_high az_low vddd_off vddd vdda vss level_shifter
xshift_gain gain gain_high gain_low vddd_off vddd vdda vss level_shifter
.ends ductreadout

.subckt channel pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pdref rst_high0 rst_high1 rst_high2 rst_high3 rst_high4 rst_high5 rst_high6 rst_high7 rst_high8 rst_high9 sel_high0 sel_high1 sel_high2 sel_high3 sel_high4 sel_high5 sel_high6 sel_high7 sel_high8 sel_high9 rstref_high selref_high az_high az_low gain_high gain_low colsig colref vbp vbpc vrst vpw vcm ibias out vdda vss

* PIXEL COLUMN
xcore pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pdref rst_high0 rst_high1 rst_high2 rst_high3 rst_high4 rst_high5 rst_high6 rst_high7 rst_high8 rst_high9 sel_high0 sel_high1 sel_high2 sel_high3 sel_high4 sel_high5 sel_high6 sel_high7 sel_high8 sel_high9 rstref_high selref_high colsig colref vrst vpw ibias vbp vbpc vdda vss core

* AMPLIFIER
xamplifier colsig colref out vcm az_high az_low gain_high gain_low vbp vbpc vdda vss amplifier

* VCM DECOUPLING
* Two 5 pF plates, so the 1 kohm reference settles a column handover in tens of nanoseconds
xcvcm0 vcm vss cap_cmim w=57.7u l=57.7u
xcvcm1 vcm vss cap_cmim w=57.7u l=57.7u

* VRST DECOUPLING
* 20 pF settles the charge of a reset through 1 kohm of reference impedance in 20 ns.
* It sits beside the core, not in it, so it is not drawn with the pixels.
xcvrst0 vrst vss cap_cmim w=57.7u l=57.7u
xcvrst1 vrst vss cap_cmim w=57.7u l=57.7u
xcvrst2 vrst vss cap_cmim w=57.7u l=57.7u
xcvrst3 vrst vss cap_cmim w=57.7u l=57.7u

* WIRE LOADS
* Estimates for the routes from the amplifier to the pad, from the VCM pin, from the level
* shifters to the core and to the amplifier, from the core to the amplifier and from the VRST pin
xwire_colsig colsig vss cparasitic c=20f
xwire_colref colref vss cparasitic c=20f
xwire_az az_high vss cparasitic c=20f
xwire_azb az_low vss cparasitic c=20f
xwire_gain gain_high vss cparasitic c=20f
xwire_gainb gain_low vss cparasitic c=20f
xwire_out out vss cparasitic c=150f
xwire_vcm vcm vss cparasitic c=100f
xwire_vrst vrst vss cparasitic c=80f
xwire_rst0 rst_high0 vss cparasitic c=20f
xwire_rst1 rst_high1 vss cparasitic c=20f
xwire_rst2 rst_high2 vss cparasitic c=20f
xwire_rst3 rst_high3 vss cparasitic c=20f
xwire_rst4 rst_high4 vss cparasitic c=20f
xwire_rst5 rst_high5 vss cparasitic c=20f
xwire_rst6 rst_high6 vss cparasitic c=20f
xwire_rst7 rst_high7 vss cparasitic c=20f
xwire_rst8 rst_high8 vss cparasitic c=20f
xwire_rst9 rst_high9 vss cparasitic c=20f
xwire_sel0 sel_high0 vss cparasitic c=20f
xwire_sel1 sel_high1 vss cparasitic c=20f
xwire_sel2 sel_high2 vss cparasitic c=20f
xwire_sel3 sel_high3 vss cparasitic c=20f
xwire_sel4 sel_high4 vss cparasitic c=20f
xwire_sel5 sel_high5 vss cparasitic c=20f
xwire_sel6 sel_high6 vss cparasitic c=20f
xwire_sel7 sel_high7 vss cparasitic c=20f
xwire_sel8 sel_high8 vss cparasitic c=20f
xwire_sel9 sel_high9 vss cparasitic c=20f
xwire_rstref rstref_high vss cparasitic c=20f
xwire_selref selref_high vss cparasitic c=20f
.ends channel
