ota1 loop gain, integ1 loaded by integ2 and the summing network

* supplies, integ1 on its own source for idd
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

* bias block on its own supply, DAC lines unloaded
vdd3 vdd3 0 {vdd}
vben ben 0 {vdd}
vfast fast 0 0
xbias vdd3 0 vcm ben fast ben ib1 ib2 dbp dbpc dbnc dbn rep rep bias

* input and reference common mode
vin cmin 0 0.6
rip cmin ip 100
rin cmin in 100
vref ref 0 0.6
rvcm ref vcm 1k

.include trim_code.inc

* trim code that the trim procedure picks for this corner's passives, reset and test bus off
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vrst rst 0 0
vrst2 rst2 0 0
vtsel tsel 0 0

xi1 ip in op1 on1 fp1 fn1 vgp1 vgn1 cmo1 cmc1 vcm ib1 t0 t1 t2 t3 rst tsel atp atn ben vdd1 0 integ1

* differential probe between op/fp and on/fn
vsp fp1 op1 dc 0 ac 1
vsn fn1 on1 dc 0 ac 1 180
iip 0 op1 dc 0 ac 0
iin 0 on1 dc 0 ac 0 180

* common-mode probe between cmo and cmc
vsc cmc1 cmo1 dc 0 ac 0
iic 0 cmo1 dc 0 ac 0

* dac output capacitance on the virtual grounds, test bus pads
xcdp vgp1 0 cparasitic c=30f
xcdn vgn1 0 cparasitic c=30f
catp atp 0 1p
catn atn 0 1p

* next stage: integ2 (inputs crossed) and the summing node with seven comparator inputs
xi2 on1 op1 op2 on2 op2 on2 vgp2 vgn2 cmo2 cmo2 vcm ib2 t0 t1 t2 t3 rst2 ben vdd2 0 integ2
xs on1 op1 on2 op2 qp qn 0 sumnet
xcqp qp 0 cparasitic c=35f
xcqn qn 0 cparasitic c=35f

* differential dc servo on both integrators, a stand-in for the dac loop that sets the operating
* point in the modulator; without it integ1, integ2 and the summing node latch to one side.
* its time constant keeps it out of every ac run.
e1 xd1 0 op1 on1 1
rs1 xd1 xs1 1g
cs1 xs1 0 1
gs1p 0 vgp1 xs1 0 100u
gs1n vgn1 0 xs1 0 100u
e2 xd2 0 op2 on2 1
rs2 xd2 xs2 1g
cs2 xs2 0 1
gs2p 0 vgp2 xs2 0 100u
gs2n vgn2 0 xs2 0 100u

* Switched-off trim capacitors leave their bottom plates floating, and the test bus floats behind its
* off switches. With 1 Tohm to ground the operating point with integ2 in reset failed gmin and source
* stepping at typical and converged only by the transient fallback; with 1 Gohm (1 nS, under 0.1% of
* any node's own conductance here) source stepping converges at every corner.
.option rshunt=1e9

* start the operating point from the balanced state
.nodeset v(op1)=0.6 v(on1)=0.6 v(op2)=0.6 v(on2)=0.6 v(vgp1)=0.6 v(vgn1)=0.6 v(vgp2)=0.6 v(vgn2)=0.6

.control
save v(op1) v(on1) v(fp1) v(fn1) v(vgp1) v(vgn1) v(cmo1) v(cmc1) v(vdd1) i(vsp) i(vsn) i(vsc) i(vdd1) v(t0) v(t1) v(t2) v(t3)
op
let idd_ua = -i(vdd1)*1e6
let vsup = v(vdd1)
print idd_ua
let trim_code = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3))/v(vdd1)
print trim_code

* differential loop, voltage then current injection; t = (tv ti - 1)/(tv + ti + 2) is the
* loop gain, positive at mid-band for negative feedback, and the margin is 180 - |phase|
* at the last unity crossing
ac dec 40 1k 20g
let tv = -(v(op1)-v(on1))/(v(fp1)-v(fn1))
alter vsp acmag=0
alter vsn acmag=0
alter iip acmag=1
alter iin acmag=1
ac dec 40 1k 20g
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

* common-mode loop
alter iip acmag=0
alter iin acmag=0
alter vsc acmag=1
ac dec 40 1k 20g
let tv = -v(cmo1)/v(cmc1)
alter vsc acmag=0
alter iic acmag=1
ac dec 40 1k 20g
let ih = i(vsc)
let ti = -(1+ih)/ih
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*ph(t)
meas ac cmugb when tmag=1 fall=last
meas ac cmph find tph when tmag=1 fall=last
let cm_ugb_mhz = cmugb/1e6
let cm_pm_deg = 180 - abs(cmph)
print cm_ugb_mhz
print cm_pm_deg

* open-loop gain with integ2 in reset, so that its input is a resistive load
alter vsc acmag=0
alter iic acmag=0
alter vsp acmag=1
alter vsn acmag=1
alter vrst2 dc = op1.vsup
ac dec 10 1k 10k
let aol = mag((v(op1)-v(on1))/(v(vgn1)-v(vgp1)))
let a0_db = db(aol[0])
print a0_db
.endc
.end
