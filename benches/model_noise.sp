model_noise: input-referred noise of integ1 with its input resistors and the DAC
.param period=6.25n code=7
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8)}

* supplies and reference through their source resistance
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 0.5
vref vref_s 0 0.6
rref vref_s vref 50
cref vref 0 100p

* bias with the DACs on, units 1 to 3 high
vbias bias_en 0 {vdd}
vfast fast_charge 0 0
vdac dac_en 0 {vdd}
xbias vdda 0 vref bias_en fast_charge dac_en ib1 ib2 dbp dbpc dbnc dbn replica replica bias
xdac vdda 0 dbp dbpc dbnc dbn hi hi hi lo lo lo lo lo lo lo hi hi hi hi vgp vgn dac
vhi hi 0 {vdd}
vlo lo 0 0

* trim code
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}

* differential input u = 2 v(vsig) about 0.6 V through the source resistance
vcm cm 0 0.6
vsig inp_s cm dc 0 ac 1
esig inn_s cm cm inp_s 1
rinp inp_s inp 50
rinn inn_s inn 50
xint1 inp inn o1p o1n o1p o1n vgp vgn cm1 cm1 vref ib1 trim0 trim1 trim2 trim3 0 0 atn atp bias_en vdda 0 integ1
catp atp 0 1p
catn atn 0 1p

* the summing node as the load; integ2 is left out, because in reset it has a second operating
* point with its virtual grounds near 0 V, which the operating point here fell into at slow
xsum o1n o1p o1n o1p qp qn 0 sumnet
xcqp qp 0 cparasitic c=120f
xcqn qn 0 cparasitic c=120f

* differential dc servo, a stand-in for the modulator loop that sets the operating point and
* takes the odd DAC unit's current; its time constant keeps it out of the noise band
e1 xd1 0 o1p o1n 1
rs1 xd1 xs1 1g
cs1 xs1 0 1
gs1p 0 vgp xs1 0 100u
gs1n vgn 0 xs1 0 100u

.option rshunt=1e11
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(vgp)=0.6 v(vgn)=0.6

.control
noise v(o1n,o1p) vsig dec 10 100k 10meg
setplot noise1
wrdata onoise.txt onoise_spectrum
ac dec 10 100k 10meg
let gain = mag(v(o1n)-v(o1p))
wrdata gain.txt gain
.endc
.end
