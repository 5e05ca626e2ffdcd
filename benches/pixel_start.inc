* PIXEL NODES
* Every photodiode starts at the reset level, as after an earlier read. A node left near 0 V at
* the operating point makes the transient crawl.
.ic v(pd0)=1.55 v(pd1)=1.55 v(pd2)=1.55 v(pd3)=1.55 v(pd4)=1.55 v(pd5)=1.55
.ic v(pd6)=1.55 v(pd7)=1.55 v(pd8)=1.55 v(pd9)=1.55 v(pdref)=1.55

