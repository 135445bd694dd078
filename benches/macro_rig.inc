* supplies, and the reference through its source resistance
vsa vdda 0 {vdd}
vsd vddd 0 {vdd}
vref vref_s 0 0.6
rref vref_s vref 50
cref vref 0 100p

* clock with 50 ps edges, first rise at period/8
vclk clk_s 0 pulse(0 {vdd} {period/8-25p} 50p 50p {period/2-50p} {period})
rclk clk_s clk 50

* pins through their source resistance
rinp inp_s inp 50
rinn inn_s inn 50
rpd pd_s pd 50
vtmode tmode 0 0
vt0 trim0 0 {vdd}
vt1 trim1 0 {vdd}
vt2 trim2 0 {vdd}
vt3 trim3 0 0

xdut vdda 0 vddd 0 inp inn vref clk pd tmode trim0 trim1 trim2 trim3 atp atn code0 code1 code2 valid oriel

* pin loads
catp atp 0 1p
catn atn 0 1p
cc0 code0 0 20f
cc1 code1 0 20f
cc2 code2 0 20f
cvalid valid 0 20f

* The operating point at slow converges only from the balanced state, so the integrators, their
* virtual grounds and the summing node start at the common mode. In power-down many nodes float,
* and the operating point converges only with a 1 Tohm path from every node to ground.
.option rshunt=1e12
.nodeset v(xdut.xcore.o1p)=0.6 v(xdut.xcore.o1n)=0.6 v(xdut.xcore.o2p)=0.6 v(xdut.xcore.o2n)=0.6 v(xdut.xcore.vgp)=0.6 v(xdut.xcore.vgn)=0.6 v(xdut.xcore.vgp2)=0.6 v(xdut.xcore.vgn2)=0.6 v(xdut.xcore.qp)=0.6 v(xdut.xcore.qn)=0.6
