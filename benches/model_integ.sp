model_integ: input resistors and output limits of both integrators
.param period=6.25n code=7 vin=0.4 release1=10n release2=45n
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

* a positive input held through integ1's reset, so the input current gives R1; after the
* release x1 runs into its limit, the current from x1 into integ2's reset gives R2, and
* after integ2's release x2 runs into its own limit
vrst1 rst1 0 pwl(0 {vdd} {release1} {vdd} {release1+100p} 0)
vrst2 rst2 0 pwl(0 {vdd} {release2} {vdd} {release2+100p} 0)
vinp inp_s 0 {0.6 + vin/2}
vinn inn_s 0 {0.6 - vin/2}
rinp inp_s inp_r 50
rinn inn_s inn_r 50
vm1p inp_r inp 0
vm1n inn_r inn 0
xint1 inp inn o1p o1n o1p o1n vgp vgn cm1 cm1 vref ib1 trim0 trim1 trim2 trim3 rst1 0 atn atp bias_en vdda 0 integ1
catp atp 0 1p
catn atn 0 1p

* integ2 and the summing node as integ1's load, with ammeters in integ2's inputs
vm2p o1n i2p 0
vm2n o1p i2n 0
xint2 i2p i2n o2p o2n o2p o2n vgp2 vgn2 cm2 cm2 vref ib2 trim0 trim1 trim2 trim3 rst2 bias_en vdda 0 integ2
xsum o1n o1p o2n o2p qp qn 0 sumnet
xcqp qp 0 cparasitic c=120f
xcqn qn 0 cparasitic c=120f

* the plates of the switched-off trim capacitors are held only by leakage
.option rshunt=1e11
.ic v(o1p)=0.6 v(o1n)=0.6 v(vgp)=0.6 v(vgn)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(vgp2)=0.6 v(vgn2)=0.6

.save v(inp) v(inn) v(vgp) v(vgn) v(i2p) v(i2n) v(vgp2) v(vgn2) v(o1p) v(o1n) v(o2p) v(o2n) i(vm1p) i(vm1n) i(vm2p) i(vm2n)
.tran 0.1n 75n

.control
run
let across1p = v(inp)-v(vgp)
let across1n = v(vgn)-v(inn)
let across2p = v(i2p)-v(vgp2)
let across2n = v(vgn2)-v(i2n)
let x1 = v(o1n)-v(o1p)
let x2 = v(o2n)-v(o2p)
meas tran r1p_v find across1p at=9n
meas tran r1n_v find across1n at=9n
meas tran r1p_i find i(vm1p) at=9n
meas tran r1n_i find i(vm1n) at=9n
meas tran r2p_v find across2p at=43n
meas tran r2n_v find across2n at=43n
meas tran r2p_i find i(vm2p) at=43n
meas tran r2n_i find i(vm2n) at=43n
meas tran x1_early find x1 at=39n
meas tran x1_end find x1 at=44n
meas tran x2_early find x2 at=69n
meas tran x2_end find x2 at=74.5n
let r1_ohm = (r1p_v/r1p_i + r1n_v/(-r1n_i))/2
let r2_ohm = (r2p_v/r2p_i + r2n_v/(-r2n_i))/2
print r1_ohm r2_ohm x1_early x1_end x2_early x2_end
.endc
.end
