Supply detector: its line with VDDD at 0 and at 1.08 V, its VDDA current and its thresholds
.include ../spice/supply_detector.sp

* SUPPLIES
* VDDA first, VDDD held at 0, then at its lowest level, then at the corner's, and down slowly
vsupply vdda 0 pwl(0 0 1u 0 3u {vdd})
vdigital vddd 0 pwl(0 0 6u 0 8u 1.08 12u 1.08 13u {vddd} 16u {vddd} 20u 0)

* DETECTOR AND ITS LOAD
* the route along the bank and the hold gates of the 24 shifters
xdetector vddd vddd_off vdda 0 supply_detector
xline_off vddd_off 0 cparasitic c=60f
xhold0 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold1 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold2 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold3 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold4 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold5 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold6 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold7 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold8 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold9 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold10 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold11 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold12 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold13 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold14 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold15 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold16 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold17 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold18 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold19 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold20 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold21 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold22 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xhold23 0 vddd_off 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1

.csparam half={vdd / 2}

.control
set num_threads=1
save vdda vddd vddd_off vsupply#branch
tran 10n 20u
let drop = v(vdda) - v(vddd_off)
let current_ua = -vsupply#branch * 1e6
meas tran asserted_drop_v max drop from=4u to=5.9u
meas tran released_level_v max v(vddd_off) from=10u to=11.9u
meas tran operating_vdda_ua avg current_ua from=14.5u to=15.9u
meas tran held_vdda_ua avg current_ua from=4u to=5.9u
meas tran release_vddd_v find v(vddd) when v(vddd_off)=$&half fall=1
meas tran assert_vddd_v find v(vddd) when v(vddd_off)=$&half rise=2
.endc
.end
