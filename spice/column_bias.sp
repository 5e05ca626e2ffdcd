.subckt column_bias ibias colsig colref vbp vbpc vdda vss

* REFERENCE
* The mirror gate is taken above the resistor and the cascode gate below it. The drop of
* 10 uA across 33 kohm sets the mirror's VSD at its saturation voltage plus 0.1 V.
xmirror middle vbp vdda vdda sg13_hv_pmos w=20u l=1u ng=2
xcascode vbp vbpc middle vdda sg13_hv_pmos w=20u l=0.5u ng=2
xrcascode vbp vbpc vss rppd w=0.5u l=64u

* PIN SWITCH
* Always on, about 50 mV at 10 uA. It keeps the ibias pin off the poly resistor, whose first
* operating-point iteration went singular when the ideal bench sink drove it directly.
xpin ibias vss vbpc vdda sg13_hv_pmos w=2u l=0.5u ng=1

* COLUMN SOURCES
* Unit pairs as in the reference, matched and drawn side by side
xsigmirror sigmiddle vbp vdda vdda sg13_hv_pmos w=20u l=1u ng=2
xsigcascode colsig vbpc sigmiddle vdda sg13_hv_pmos w=20u l=0.5u ng=2
xrefmirror refmiddle vbp vdda vdda sg13_hv_pmos w=20u l=1u ng=2
xrefcascode colref vbpc refmiddle vdda sg13_hv_pmos w=20u l=0.5u ng=2

* DECOUPLING TO VDDA
* Top plates on the bias lines, so the bottom plate's substrate capacitance lands on vdda.
xcvbp vbp vdda cap_cmim w=36u l=36u
xcvbpc vbpc vdda cap_cmim w=36u l=36u

.ends column_bias
