.subckt core pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pdref rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 rstref selref colsig colref vrst vpw ibias vbp vbpc vdda vss

* COLUMN
* Dummy pixels close both ends. Each is held at VRST by its own reset and never selected,
* and its follower sits on vdda so that it loads neither column.
xdummytop dummytop vdda vss vdda vrst vpw vss pixel
xpix0 pd0 rst0 sel0 colsig vrst vpw vss pixel
xpix1 pd1 rst1 sel1 colsig vrst vpw vss pixel
xpix2 pd2 rst2 sel2 colsig vrst vpw vss pixel
xpix3 pd3 rst3 sel3 colsig vrst vpw vss pixel
xpix4 pd4 rst4 sel4 colsig vrst vpw vss pixel
xpix5 pd5 rst5 sel5 colsig vrst vpw vss pixel
xpix6 pd6 rst6 sel6 colsig vrst vpw vss pixel
xpix7 pd7 rst7 sel7 colsig vrst vpw vss pixel
xpix8 pd8 rst8 sel8 colsig vrst vpw vss pixel
xpix9 pd9 rst9 sel9 colsig vrst vpw vss pixel
* Between pixel 9 and the reference, so that no line that moves during the reference's
* integration runs beside pdref
xdummymiddle dummymiddle vdda vss vdda vrst vpw vss pixel
xpixref pdref rstref selref colref vrst vpw vss pixel
xdummybottom dummybottom vdda vss vdda vrst vpw vss pixel

* COLUMN BIAS
xbias ibias colsig colref vbp vbpc vdda vss column_bias

.ends core
