trim: integrator time constants from a ramp, one trim code
.param period=6.25n release=5n code=7 vin=0.1
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8)}

* supplies and reference through their source resistance
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 0.5
vref vref_s 0 0.6
rref vref_s vref 50
cref vref 0 100p

* bias with the DACs parked, as in trim mode
vbias bias_en 0 {vdd}
vfast fast_charge 0 0
vdac dac_en 0 0
xbias vdda 0 vref bias_en fast_charge dac_en ib1 ib2 dbp dbpc dbnc dbn replica replica bias
xdac vdda 0 dbp dbpc dbnc dbn hi hi hi lo lo lo lo lo lo lo hi hi hi hi vgp vgn dac
vhi hi 0 {vdd}
vlo lo 0 0

* trim code
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}

* the first integrator ramps from a DC step, the second from the same step on its own
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
vinp inp_s 0 {0.6 + vin/2}
vinn inn_s 0 {0.6 - vin/2}
rinp inp_s inp 50
rinn inn_s inn 50
xint1 inp inn o1p o1n o1p o1n vgp vgn cm1 cm1 vref ib1 trim0 trim1 trim2 trim3 rst 0 atp atn bias_en vdda 0 integ1
xint2 inp inn o2p o2n o2p o2n vgp2 vgn2 cm2 cm2 vref ib2 trim0 trim1 trim2 trim3 rst bias_en vdda 0 integ2
xsum o1n o1p o2n o2p qp qn 0 sumnet
catp atp 0 1p
catn atn 0 1p

* the plates of the switched-off trim capacitors are held only by leakage, and the
* operating point finds no reference for them without a 100 Gohm shunt on every node
.option rshunt=1e11

* In reset both integrators also have a latched state with their outputs near 0 V (at -40 C
* the shunted operating point lands in it), and a nodeset does not survive gmin stepping. The
* outputs and virtual grounds start at the common mode instead and settle during the reset.
.ic v(o1p)=0.6 v(o1n)=0.6 v(vgp)=0.6 v(vgn)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(vgp2)=0.6 v(vgn2)=0.6

.save v(o1p) v(o1n) v(vgp) v(vgn) v(o2p) v(o2n) v(vgp2) v(vgn2) v(inp) v(inn)
.tran 0.1n 25n

.control
run
wrdata ramp.txt v(o1p) v(o1n) v(vgp) v(vgn) v(o2p) v(o2n) v(vgp2) v(vgn2) v(inp) v(inn)
.endc
.end
