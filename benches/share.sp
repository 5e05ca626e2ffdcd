ductreadout shared pixel, share gains with a known charge on one photodiode and on four
.include photodiode.sp

xpix pda pdb pdc pdd txa txb txc txd rst sel col vrst vpw 0 shared_pixel
xdiodea pda 0 photodiode_dark
xdiodeb pdb 0 photodiode_dark
xdiodec pdc 0 photodiode_dark
xdioded pdd 0 photodiode_dark

* REFERENCES
vsupply vdda 0 {vdd}
vrst vrst 0 1.55
vpw vpw 0 1.2
vsel sel 0 {vdd}
icolumn vdda col 10u

* KNOWN CHARGE
* 5 nA for 4 us, 20 fC, on photodiode a alone or on all four, with every transfer switch off
.param charge=0 four=0
ichargea pda 0 pwl(0 0 1.5u 0 1.5001u {5n * charge} 5.5u {5n * charge} 5.5001u 0)
ichargeb pdb 0 pwl(0 0 1.5u 0 1.5001u {5n * charge * four} 5.5u {5n * charge * four} 5.5001u 0)
ichargec pdc 0 pwl(0 0 1.5u 0 1.5001u {5n * charge * four} 5.5u {5n * charge * four} 5.5001u 0)
icharged pdd 0 pwl(0 0 1.5u 0 1.5001u {5n * charge * four} 5.5u {5n * charge * four} 5.5001u 0)

* CONTROLS
* Everything reset until 1 us, sn floats from 6 us, and the transfer opens at 6.1 us.
vrstline rst 0 pwl(0 {vdd} 6u {vdd} 6.0002u 0)
vtxa txa 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 6.1u 0 6.1002u {vdd})
vtxb txb 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 6.1u 0 6.1002u {vdd * four})
vtxc txc 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 6.1u 0 6.1002u {vdd * four})
vtxd txd 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 6.1u 0 6.1002u {vdd * four})

.control
set num_threads=1
save pda pdb pdc pdd xpix.sn
echo "charge_c 2e-14" > share.txt
foreach four 0 1
  foreach charge 0 1
    alterparam four=$four
    alterparam charge=$charge
    reset
    tran 2n 7u
    meas tran pd_before find v(pda) at=6u
    meas tran sn_after find v(xpix.sn) at=7u
    echo "pd_before_{$four}_{$charge} $&pd_before" >> share.txt
    echo "sn_after_{$four}_{$charge} $&sn_after" >> share.txt
  end
end
.endc
.end
