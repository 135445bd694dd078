.include pins.inc

* static controls
vpd pd 0 0
vbias bias_en 0 {vdd}
vfast fast_charge 0 0
vdac dac_en 0 {vdd}
vtsel tsel 0 0

* The integrators are reset from 1 ns until the release. In reset at the operating point their
* outputs, virtual grounds and common-mode loops form a second stable state, and Newton fails at slow.
vrst rst 0 pwl(0 0 1n 0 {1n+100p} {vdd} {release} {vdd} {release+100p} 0)

xdut vdda 0 vddd 0 inp inn vref clk pd bias_en fast_charge dac_en rst rst tsel atp atn
+ trim0 trim1 trim2 trim3 ck t1 t2 t3 t4 t5 t6 t7 oriel_core

* test bus load
catp atp 0 1p
catn atn 0 1p

.nodeset v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6 v(xdut.vgp)=0.6 v(xdut.vgn)=0.6 v(xdut.vgp2)=0.6 v(xdut.vgn2)=0.6 v(xdut.qp)=0.6 v(xdut.qn)=0.6

* Unselected trim capacitors and the comparators' latch nodes in reset have no DC path, so every
* node gets 1 Gohm to ground. With 1 Tohm the operating point at slow needed the transient fallback;
* with 1 Gohm source stepping finds it. Each shunt draws 0.6 nA at the common mode.
.option rshunt=1e9
