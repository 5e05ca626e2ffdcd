.subckt supply_detector vddd vddd_off vdda vss

* SENSE
* The sense NMOS outruns the pull-up once VDDD passes its threshold, 0.55 to 0.75 V over the
* corners, and at 1.08 V it sinks 20 times the pull-up current, so sense stays near VSS.
xnsense sense vddd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* Its gate on VDDD cuts its current in operation to 0.52 to 0.72 uA at the corners and 1.14 uA at
* -40 C, 3.6 V and VDDD 1.08 V with slow transistors (more with typical and fast ones there), and
* with VDDD gone its 1.6 to 2.2 uA charge sense within 10 ns.
xpsense sense vddd vdda vdda sg13_hv_pmos w=0.3u l=16u ng=1

* BUFFER
* Two inverters on VDDA square up sense and drive the bank's hold gates and line, about 90 fF.
xnbuffer senseb sense vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xpbuffer senseb sense vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1
xndrive vddd_off senseb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xpdrive vddd_off senseb vdda vdda sg13_hv_pmos w=0.9u l=0.4u ng=1

.ends
