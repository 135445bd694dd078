model_ota2: integ2's OTA loaded by its next stage, loop gain and DC gain at the trim search's code

vdd2 vdd2 0 {vdd}

* bias block on its own supply, DAC lines unloaded, ib1 into a diode in place of integ1
vdd3 vdd3 0 {vdd}
vben ben 0 {vdd}
vfast fast 0 0
xbias vdd3 0 vcm ben fast ben ib1 ib2 dbp dbpc dbnc dbn rep rep bias
xmd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* integ1 outputs as low-impedance sources at the common mode
vx1 x1 0 0.6
rx1p x1 o1p 100
rx1n x1 o1n 100
vref ref 0 0.6
rvcm ref vcm 1k

.param code=7
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8)}

* trim code that the trim procedure picks for this corner's passives, reset off
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vrst rst 0 0

xi2 o1n o1p op2 on2 fp2 fn2 vgp2 vgn2 cmo2 cmc2 vcm ib2 t0 t1 t2 t3 rst ben vdd2 0 integ2

* differential probe between op/fp and on/fn
vsp fp2 op2 dc 0 ac 1
vsn fn2 on2 dc 0 ac 1 180
iip 0 op2 dc 0 ac 0
iin 0 on2 dc 0 ac 0 180

* common-mode probe between cmo and cmc
vsc cmc2 cmo2 dc 0 ac 0
iic 0 cmo2 dc 0 ac 0

* summing node with seven comparator inputs
xs o1n o1p on2 op2 qp qn 0 sumnet
xcqp qp 0 cparasitic c=35f
xcqn qn 0 cparasitic c=35f

* differential dc servo, a stand-in for the modulator loop that sets the operating point;
* its time constant keeps it out of every ac run
e2 xd2 0 op2 on2 1
rs2 xd2 xs2 1g
cs2 xs2 0 1
gs2p 0 vgp2 xs2 0 100u
gs2n vgn2 0 xs2 0 100u

* switched-off trim capacitors leave floating nodes, so give every node a 1 Tohm path for the operating point
.option rshunt=1e12

* start the operating point from the balanced state
.nodeset v(op2)=0.6 v(on2)=0.6 v(vgp2)=0.6 v(vgn2)=0.6

.control
save v(op2) v(on2) v(fp2) v(fn2) v(vgp2) v(vgn2) i(vsp) i(vsn)

* differential loop, voltage then current injection; t = (tv ti - 1)/(tv + ti + 2) is the
* loop gain, positive at mid-band for negative feedback, and the margin is 180 - |phase|
* at the last unity crossing
ac dec 20 1k 10g
let tv = -(v(op2)-v(on2))/(v(fp2)-v(fn2))
let aol = mag((v(op2)-v(on2))/(v(vgn2)-v(vgp2)))
let a0_db = db(aol[0])
print a0_db
alter vsp acmag=0
alter vsn acmag=0
alter iip acmag=1
alter iin acmag=1
ac dec 20 1k 10g
let ih = (i(vsp)-i(vsn))/2
let ti = -(1+ih)/ih
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*ph(t)
meas ac ugb when tmag=1 fall=last
meas ac ph find tph when tmag=1 fall=last
let ugb_mhz = ugb/1e6
let pm_deg = 180 - abs(ph)
print ugb_mhz
print pm_deg

.endc
.end
