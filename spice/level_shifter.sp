.subckt level_shifter in out outb vddd_off vddd vdda vss

* INPUT INVERTER
* 22 uA down, 18 uA up at 1.08 V and slow, 0.7 ns into the set gate
xninv inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpinv inb in vddd vddd sg13_hv_pmos w=3u l=0.4u ng=1

* LATCH
* The set and reset see only VDDD on their gates and must beat pull-ups that see all of VDDA:
* 132 uA against 29 uA at 1.08 V, 3.6 V, -40 C and slow.
xnset qb in vss vss sg13_hv_nmos w=6u l=0.45u ng=1
xnreset q inb vss vss sg13_hv_nmos w=6u l=0.45u ng=1
* long and narrow to lose that fight, still 19 uA into q or qb at 3.0 V and slow
xpq q qb vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xpqb qb q vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

* HOLD WITHOUT VDDD
* Its gate is at VDDA while VDDD is off, so it sinks 200 uA against the 29 uA of xpq when VDDD
* falls with the input high (slow, -40 C, 3.6 V), and the latch flips to out low, outb high.
xnhold q vddd_off vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* OUTPUT INVERTERS
* 140 uA both ways at 3.0 V and slow: half swing of a 70 fF line in 0.7 ns, of twice that in 1.5 ns
xnout out qb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xpout out qb vdda vdda sg13_hv_pmos w=0.9u l=0.4u ng=1
xnoutb outb q vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xpoutb outb q vdda vdda sg13_hv_pmos w=0.9u l=0.4u ng=1

.ends
