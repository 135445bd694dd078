.include pins.inc

* pd through its source resistance; test mode off unless a deck sets test_mode after this file
.param test_mode=0 bus_load=1p
rpd pd_s pd 50
vtmode tmode 0 {test_mode*vdd}

xdut vdda 0 vddd 0 inp inn vref clk pd tmode trim0 trim1 trim2 trim3 atp atn code0 code1 code2 valid oriel

* pin loads
catp atp 0 {bus_load}
catn atn 0 {bus_load}
cc0 code0 0 20f
cc1 code1 0 20f
cc2 code2 0 20f
cvalid valid 0 20f

.nodeset v(xdut.xcore.o1p)=0.6 v(xdut.xcore.o1n)=0.6 v(xdut.xcore.o2p)=0.6 v(xdut.xcore.o2n)=0.6 v(xdut.xcore.vgp)=0.6 v(xdut.xcore.vgn)=0.6 v(xdut.xcore.vgp2)=0.6 v(xdut.xcore.vgn2)=0.6 v(xdut.xcore.qp)=0.6 v(xdut.xcore.qn)=0.6

* Unselected trim capacitors and nodes that power-down leaves open have no DC path, so every node
* gets 1 Tohm to ground, which keeps the shunts' current out of the power-down figure.
.option rshunt=1e12
