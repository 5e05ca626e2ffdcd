.subckt twopixel pd0 pd1 rst0 rst1 sel0 sel1 col vrst vpw vss
xpix0 pd0 rst0 sel0 col vrst vpw vss pixel
xpix1 pd1 rst1 sel1 col vrst vpw vss pixel
.ends twopixel
