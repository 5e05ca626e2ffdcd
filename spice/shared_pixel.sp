.subckt shared_pixel pda pdb pdc pdd txa txb txc txd rst sel col vrst vpw vss

* TRANSFER
* Each in an isolated p-well pocket of its own on vpw, so the photodiode's diffusion sees the same
* junction as the 3T reset's. One contact wide, the smallest pd diffusion that holds a contact.
* Off at VSS, each holds VGS of -1.2 V or less from the photodiode side, as the 3T reset does.
xtransfera sn txa pda vpw sg13_hv_nmos w=0.3u l=0.45u ng=1
xtransferb sn txb pdb vpw sg13_hv_nmos w=0.3u l=0.45u ng=1
xtransferc sn txc pdc vpw sg13_hv_nmos w=0.3u l=0.45u ng=1
xtransferd sn txd pdd vpw sg13_hv_nmos w=0.3u l=0.45u ng=1

* RESET
* Pocket on vpw. Through an open transfer switch it resets the photodiode too.
xreset vrst rst sn vpw sg13_hv_nmos w=0.3u l=0.45u ng=1

* FOLLOWER
* As the 3T follower: gm/ID 10 at 10 uA, well tied to the source
xfollower follow sn col col sg13_hv_pmos w=8u l=0.4u ng=2

* SELECT
* On the substrate, since its source at VSS would forward bias a pocket at VPW by 1.2 V
xselect follow sel vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends shared_pixel
