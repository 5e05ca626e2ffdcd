* PHOTODIODES
xdiode0 pd0 0 photodiode iph={iph0}
xdiode1 pd1 0 photodiode iph={iph1}
xdiode2 pd2 0 photodiode iph={iph2}
xdiode3 pd3 0 photodiode iph={iph3}
xdiode4 pd4 0 photodiode iph={iph4}
xdiode5 pd5 0 photodiode iph={iph5}
xdiode6 pd6 0 photodiode iph={iph6}
xdiode7 pd7 0 photodiode iph={iph7}
xdioderef0 pdref0 0 photodiode_dark
xdioderef1 pdref1 0 photodiode_dark
xdioderef2 pdref2 0 photodiode_dark
xdioderef3 pdref3 0 photodiode_dark

* REFERENCES
vrst_source vrst_source 0 1.55
rvrst_source vrst_source vrst 1k
vpw_source vpw_source 0 {vpw}
rvpw_source vpw_source vpw 10k
vvcm_source vcm_source 0 1.5
rvcm_source vcm_source vcm 1k
ibias_source ibias 0 10u
ribias_source ibias 0 50meg

* RESET WELL
* Five pockets of about 3 by 3 um in each of the five shared pixels, as an estimate until the column is drawn
xisolation vpw vpw 0 isolbox w=3u l=75u

* OUTPUT LOAD
xload out 0 cap_cmim w=57.7u l=57.7u
