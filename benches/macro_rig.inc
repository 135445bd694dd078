.include pins.inc

* pd through its source resistance, test mode off
rpd pd_s pd 50
vtmode tmode 0 0

xdut vdda 0 vddd 0 inp inn vref clk pd tmode trim0 trim1 trim2 trim3 atp atn code0 code1 code2 valid oriel

* pin loads
catp atp 0 1p
catn atn 0 1p
cc0 code0 0 20f
cc1 code1 0 20f
cc2 code2 0 20f
cvalid valid 0 20f

.nodeset v(xdut.xcore.o1p)=0.6 v(xdut.xcore.o1n)=0.6 v(xdut.xcore.o2p)=0.6 v(xdut.xcore.o2n)=0.6 v(xdut.xcore.vgp)=0.6 v(xdut.xcore.vgn)=0.6 v(xdut.xcore.vgp2)=0.6 v(xdut.xcore.vgn2)=0.6 v(xdut.xcore.qp)=0.6 v(xdut.xcore.qn)=0.6
