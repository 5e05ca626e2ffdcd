.subckt shared_pair pda0 pdb0 pdc0 pdd0 pda1 pdb1 pdc1 pdd1 txa0 txb0 txc0 txd0 txa1 txb1 txc1 txd1
+ rst0 rst1 sel0 sel1 col vrst vpw vss
xpix0 pda0 pdb0 pdc0 pdd0 txa0 txb0 txc0 txd0 rst0 sel0 col vrst vpw vss shared_pixel
xpix1 pda1 pdb1 pdc1 pdd1 txa1 txb1 txc1 txd1 rst1 sel1 col vrst vpw vss shared_pixel
.ends shared_pair
