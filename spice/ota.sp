.subckt ota inp inn out vbp vbpc vdda vss

* TAIL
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

.ends ota
