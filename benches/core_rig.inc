* supplies, and the reference through its source resistance
vsa vdda 0 {vdd}
vsd vddd 0 {vdd}
vref vref_s 0 0.6
rref vref_s vref 50
cref vref 0 100p

* clock with 50 ps edges, first rise at period/8
vclk clk_s 0 pulse(0 {vdd} {period/8-25p} 50p 50p {period/2-50p} {period})
rclk clk_s clk 50

* input source resistance
rinp inp_s inp 50
rinn inn_s inn 50

* static controls, integrators held in reset until release
vpd pd 0 0
vbias bias_en 0 {vdd}
vfast fast_charge 0 0
vdac dac_en 0 {vdd}
vtsel tsel 0 0
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
vt0 trim0 0 {vdd}
vt1 trim1 0 {vdd}
vt2 trim2 0 {vdd}
vt3 trim3 0 0

xdut vdda 0 vddd 0 inp inn vref clk pd bias_en fast_charge dac_en rst rst tsel atp atn
+ trim0 trim1 trim2 trim3 ck t1 t2 t3 t4 t5 t6 t7 oriel_core

* test bus load
catp atp 0 1p
catn atn 0 1p

* The operating point at slow converges only from the balanced state, so the integrators, their
* virtual grounds and the summing node start at the common mode.
.nodeset v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6 v(xdut.vgp)=0.6 v(xdut.vgn)=0.6 v(xdut.vgp2)=0.6 v(xdut.vgn2)=0.6 v(xdut.qp)=0.6 v(xdut.qn)=0.6
