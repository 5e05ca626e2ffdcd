amplifier loop gain in autozero, 1x and 10x into 5 pF

* ONE CHANNEL
* The loop is opened at the gate of the OTA's input device on inn (otainn), and netinn is the rest
* of inn. benches/stability.py brings both out of the amplifier as amplifier_open.
* Each configuration gets its own references and bias, so the probes of one cannot reach another.
.subckt channel otainn netinn out vdda vss az azb gain gainb rst

ibias ibias vss 10u
ribias ibias vss 10meg

vvrst vrstsource vss 1.55
rvrst vrstsource vrst 1k
xcvrst vrst vss cap_cmim w=115u l=115u
vvpw vpwsource vss 1.2
rvpw vpwsource vpw 10k
xisolation vpw vpw vss isolbox w=6.17u l=78.04u

vvcm vcmsource vss 1.5
rvcm vcmsource vcm 1k
xcvcm vcm vss cap_cmim w=81u l=81u

* Photodiodes held at the reset level through 1 Gohm, so that unreset nodes have a DC level.
* Pixel 0 and the reference are selected.
vpixel pixlevel vss 1.55
xcore pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pixref
+ rst vss vss vss vss vss vss vss vss vss
+ vdda vss vss vss vss vss vss vss vss vss
+ rst vdda colsig colref vrst vpw ibias vbp vbpc vdda vss core
cpd0 pix0 vss 410f
cpd1 pix1 vss 410f
cpd2 pix2 vss 410f
cpd3 pix3 vss 410f
cpd4 pix4 vss 410f
cpd5 pix5 vss 410f
cpd6 pix6 vss 410f
cpd7 pix7 vss 410f
cpd8 pix8 vss 410f
cpd9 pix9 vss 410f
cpdref pixref vss 410f
rpd0 pix0 pixlevel 1g
rpd1 pix1 pixlevel 1g
rpd2 pix2 pixlevel 1g
rpd3 pix3 pixlevel 1g
rpd4 pix4 pixlevel 1g
rpd5 pix5 pixlevel 1g
rpd6 pix6 pixlevel 1g
rpd7 pix7 pixlevel 1g
rpd8 pix8 pixlevel 1g
rpd9 pix9 pixlevel 1g
rpdref pixref pixlevel 1g

xamplifier colsig colref out vcm az azb gain gainb vbp vbpc vdda vss otainn netinn inp amplifier_open
xcload out vss cap_cmim w=57u l=57u

* The amplify phase leaves inn and inp on capacitors only. 1 Gohm gives them the DC level that
* autozero would have left, and places its pole below 100 Hz.
rdcinn netinn out 1g
rdcinp inp vcm 1g

.ends channel

* SUPPLY
vdda vdda 0 {vdd}
vss vss 0 0

* CONFIGURATIONS
* ports: otainn netinn out vdda vss az azb gain gainb rst
xautozero otainnaz netinnaz outaz vdda vss vdda vss vdda vss vss channel
xunity otainn1 netinn1 out1 vdda vss vss vdda vss vdda vdda channel
xten otainn10 netinn10 out10 vdda vss vss vdda vdda vss vdda channel

* TIAN PROBES
vprobeaz otainnaz netinnaz dc 0 ac 0
iprobeaz 0 otainnaz dc 0 ac 0
vprobe1 otainn1 netinn1 dc 0 ac 0
iprobe1 0 otainn1 dc 0 ac 0
vprobe10 otainn10 netinn10 dc 0 ac 0
iprobe10 0 otainn10 dc 0 ac 0

.control
set num_threads=1
save v(otainnaz) v(otainn1) v(otainn10) i(vprobeaz) i(vprobe1) i(vprobe10) v(outaz) v(out1) v(out10)
op
print v(outaz) v(out1) v(out10)

* voltage injection
alter vprobeaz acmag=1
alter vprobe1 acmag=1
alter vprobe10 acmag=1
ac dec 40 10 1g
let vaz = v(otainnaz)
let iaz = i(vprobeaz)
let v1 = v(otainn1)
let i1 = i(vprobe1)
let v10 = v(otainn10)
let i10 = i(vprobe10)

* current injection
alter vprobeaz acmag=0
alter vprobe1 acmag=0
alter vprobe10 acmag=0
alter iprobeaz acmag=1
alter iprobe1 acmag=1
alter iprobe10 acmag=1
ac dec 40 10 1g
let loopaz = -1/(1-1/(2*(ac1.iaz*v(otainnaz)-ac1.vaz*i(vprobeaz))+ac1.vaz+i(vprobeaz)))
let loop1 = -1/(1-1/(2*(ac1.i1*v(otainn1)-ac1.v1*i(vprobe1))+ac1.v1+i(vprobe1)))
let loop10 = -1/(1-1/(2*(ac1.i10*v(otainn10)-ac1.v10*i(vprobe10))+ac1.v10+i(vprobe10)))
let magaz = db(loopaz)
let mag1 = db(loop1)
let mag10 = db(loop10)
let phaseaz = 180/pi*ph(loopaz)
let phase1 = 180/pi*ph(loop1)
let phase10 = 180/pi*ph(loop10)

meas ac ugf_az_hz when magaz=0 fall=1
meas ac ugf_1x_hz when mag1=0 fall=1
meas ac ugf_10x_hz when mag10=0 fall=1
meas ac phase_az find phaseaz when magaz=0 fall=1
meas ac phase_1x find phase1 when mag1=0 fall=1
meas ac phase_10x find phase10 when mag10=0 fall=1
let pm_az_deg = 180 + phase_az
let pm_1x_deg = 180 + phase_1x
let pm_10x_deg = 180 + phase_10x
let phase_margin_deg = min(vecmin(pm_az_deg), min(vecmin(pm_1x_deg), vecmin(pm_10x_deg)))
print pm_az_deg pm_1x_deg pm_10x_deg
print phase_margin_deg
.endc

.end
