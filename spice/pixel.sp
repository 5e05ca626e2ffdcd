.subckt pixel pix rst sel col vrst vpw vss

* RESET
* Bulk on vpw, the isolated p-well that holds every reset of the column. With the well at the pixel
* floor the pix junction sees at most 0.37 V of reverse bias, so its leakage stays under 0.8 fA.
* One contact wide, the smallest pix diffusion that holds a contact (kit default as and ps).
* Hard reset holds 0.49 V of overdrive at VRST 1.55 V, 3.0 V and -40 C.
xreset vrst rst pix vpw sg13_hv_nmos w=0.3u l=0.45u ng=1

* FOLLOWER
* Well tied to the source, so there is no body effect. gm/ID 10 at 10 uA for column settling,
* overdrive 0.15 V at slow, which leaves 0.58 V for the column source at the reset level.
xfollower follow pix col col sg13_hv_pmos w=8u l=0.4u ng=2

* SELECT
* Deep triode at VGS of VDDA, about 20 mV at 10 uA
xselect follow sel vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends pixel
