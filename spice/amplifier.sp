.subckt amplifier colsig colref out vcm az azb gain gainb vbp vbpc vdda vss

* OTA TAIL
* Three unit pairs of the bias lines, 30 uA
xtail tailmid vbp vdda vdda sg13_hv_pmos w=60u l=1u ng=6
xtailcasc tail vbpc tailmid vdda sg13_hv_pmos w=60u l=0.5u ng=6

* INPUT PAIR
* gm/ID 12 at tt (14 at slow, 11 at fast) for GBW = gm/(2 pi Cc) near 12 MHz.
* Wells tied to the tail, so VSG stays at 0.86 V at slow and leaves 0.64 V across the tail.
xinn mirror inn tail tail sg13_hv_pmos w=60u l=1u ng=6
xinp stage1 inp tail tail sg13_hv_pmos w=60u l=1u ng=6

* MIRROR LOAD
* gm/ID 12, gm/gds 113, L of 1 um for first-stage gain
xmirror mirror mirror vss vss sg13_hv_nmos w=16u l=1u ng=2
xmirrorout stage1 mirror vss vss sg13_hv_nmos w=16u l=1u ng=2

* OUTPUT STAGE
* Width set so VGS equals the mirror's at 150 uA (0.74 V at tt), which removes the systematic
* offset. gm/ID 13 gives gm 1.9 mS for the second pole with the autozero load.
xdriver out stage1 vss vss sg13_hv_nmos w=100u l=0.6u ng=10
xload loadmid vbp vdda vdda sg13_hv_pmos w=300u l=1u ng=30
xloadcasc out vbpc loadmid vdda sg13_hv_pmos w=300u l=0.5u ng=30

* COMPENSATION
* The zero resistor is about three times 1/gm of the driver, so the zero lies in the left half
* plane near the second pole. The capacitor's bottom plate is on out.
xrzero stage1 zero vss rppd w=1u l=5.5u
xccomp zero out cap_cmim w=36.5u l=36.5u

* SIGNAL SIDE CAPACITORS
* Units of 200 fF (11.5 um square), top plates on inn
xcin1 inn colsig cap_cmim w=11.5u l=11.5u
xcin2 inn colsig cap_cmim w=11.5u l=11.5u
xcin3 inn colsig cap_cmim w=11.5u l=11.5u
xcin4 inn colsig cap_cmim w=11.5u l=11.5u
xcin5 inn colsig cap_cmim w=11.5u l=11.5u
xcin6 inn colsig cap_cmim w=11.5u l=11.5u
xcin7 inn colsig cap_cmim w=11.5u l=11.5u
xcin8 inn colsig cap_cmim w=11.5u l=11.5u
xcin9 inn colsig cap_cmim w=11.5u l=11.5u
xcin10 inn colsig cap_cmim w=11.5u l=11.5u
* 5 fF under one unit, since its wiring on out and extra adds about 6 fF at 10x
xcf inn out cap_cmim w=11.35u l=11.35u
xcextra1 inn extra cap_cmim w=11.5u l=11.5u
xcextra2 inn extra cap_cmim w=11.5u l=11.5u
xcextra3 inn extra cap_cmim w=11.5u l=11.5u
xcextra4 inn extra cap_cmim w=11.5u l=11.5u
xcextra5 inn extra cap_cmim w=11.5u l=11.5u
xcextra6 inn extra cap_cmim w=11.5u l=11.5u
xcextra7 inn extra cap_cmim w=11.5u l=11.5u
xcextra8 inn extra cap_cmim w=11.5u l=11.5u
xcextra9 inn extra cap_cmim w=11.5u l=11.5u

* REFERENCE SIDE CAPACITORS
xcinref1 inp colref cap_cmim w=11.5u l=11.5u
xcinref2 inp colref cap_cmim w=11.5u l=11.5u
xcinref3 inp colref cap_cmim w=11.5u l=11.5u
xcinref4 inp colref cap_cmim w=11.5u l=11.5u
xcinref5 inp colref cap_cmim w=11.5u l=11.5u
xcinref6 inp colref cap_cmim w=11.5u l=11.5u
xcinref7 inp colref cap_cmim w=11.5u l=11.5u
xcinref8 inp colref cap_cmim w=11.5u l=11.5u
xcinref9 inp colref cap_cmim w=11.5u l=11.5u
xcinref10 inp colref cap_cmim w=11.5u l=11.5u
xcfref inp vcm cap_cmim w=11.35u l=11.35u
xcextraref1 inp extraref cap_cmim w=11.5u l=11.5u
xcextraref2 inp extraref cap_cmim w=11.5u l=11.5u
xcextraref3 inp extraref cap_cmim w=11.5u l=11.5u
xcextraref4 inp extraref cap_cmim w=11.5u l=11.5u
xcextraref5 inp extraref cap_cmim w=11.5u l=11.5u
xcextraref6 inp extraref cap_cmim w=11.5u l=11.5u
xcextraref7 inp extraref cap_cmim w=11.5u l=11.5u
xcextraref8 inp extraref cap_cmim w=11.5u l=11.5u
xcextraref9 inp extraref cap_cmim w=11.5u l=11.5u

* AUTOZERO SWITCHES
* At most 1 kohm at 1.5 V, 3.0 V, -40 C and ss. The NMOS carries most of it there, because the
* PMOS with its well on vdda is near threshold at that corner.
xazn inn az out vss sg13_hv_nmos w=6u l=0.45u ng=1
xazp inn azb out vdda sg13_hv_pmos w=12u l=0.4u ng=1
xazrefn inp az vcm vss sg13_hv_nmos w=6u l=0.45u ng=1
xazrefp inp azb vcm vdda sg13_hv_pmos w=12u l=0.4u ng=1

* GAIN SWITCHES
* The 1x switches on out and vcm are wide, as their resistance sits in the 1x loop. The 10x
* switches only hold the extra plates at inn and inp, so they are small to keep charge off those nodes.
* For 10x the extra 9 Cu is shorted onto inn (inp), so it holds no charge and loads no node.
* For 1x it joins Cf between inn and out (inp and vcm).
xgain1n extra gainb out vss sg13_hv_nmos w=4u l=0.45u ng=1
xgain1p extra gain out vdda sg13_hv_pmos w=8u l=0.4u ng=1
xgain10n extra gain inn vss sg13_hv_nmos w=1u l=0.45u ng=1
xgain10p extra gainb inn vdda sg13_hv_pmos w=2u l=0.4u ng=1
xgain1refn extraref gainb vcm vss sg13_hv_nmos w=4u l=0.45u ng=1
xgain1refp extraref gain vcm vdda sg13_hv_pmos w=8u l=0.4u ng=1
xgain10refn extraref gain inp vss sg13_hv_nmos w=1u l=0.45u ng=1
xgain10refp extraref gainb inp vdda sg13_hv_pmos w=2u l=0.4u ng=1

.ends amplifier
