bias start-up from a supply ramp and from power-down, loaded as in the core
.include trim_code.inc

.subckt rig sup en fc rst vr inp inn dp dn
rs sup vdda 1
vsup vdda vbias 0
rvr vr vref 100
cvr vref 0 100p

* bias and everything on its lines
xb vbias 0 vref en fc en ib1 ib2 dbp dbpc dbnc dbn rp rp bias
xd vdda 0 dbp dbpc dbnc dbn vdda vdda vdda vdda 0 0 0 0 0 0 0 vdda vdda vdda dp dn dac
xd0 vdda 0 dbp dbpc dbnc dbn vdda vdda vdda vdda 0 0 0 0 0 0 0 vdda vdda vdda qp qn dac0
xlad vdda 0 vref dbp dbn tp3 tp2 tp1 t0 tm1 tm2 tm3 ladder

* integrators held in reset, the dac on the first one's virtual grounds; each integrator's
* supply current is the sum of its bias branches, so it settles with its tail
vs1 vdda vdda1 0
vs2 vdda vdda2 0
vmp dp vgp 0
vmn dn vgn 0
xint1 inp inn o1p o1n o1p o1n vgp vgn cm1 cm1 vref ib1 trim0 trim1 trim2 trim3 rst 0 atn atp en vdda1 0 integ1
xint2 o1n o1p o2p o2n o2p o2n vgp2 vgn2 cm2 cm2 vref ib2 trim0 trim1 trim2 trim3 rst en vdda2 0 integ2
xsum o1n o1p o2n o2p qp qn 0 sumnet
catp atp 0 1p
catn atn 0 1p

vt0 trim0 0 pwl(0 0 100n {b0*vdd})
vt1 trim1 0 pwl(0 0 100n {b1*vdd})
vt2 trim2 0 pwl(0 0 100n {b2*vdd})
vt3 trim3 0 pwl(0 0 100n {b3*vdd})
.ends

vr vr 0 0.6
vin in 0 0.6
rinp in inp 50
rinn in inn 50

* supply ramp with enable and reset following it, then power-down from 650 ns to 800 ns;
* fast charge rises with the enable, as the sequencer drives both, for 16 cycles
vsup sup 0 pwl(0 0 100n {vdd})
ven en_s 0 pwl(0 0 100n {vdd} 650n {vdd} 650.05n 0 800n 0 800.05n {vdd})
vfc fc_s 0 pwl(0 0 100n {vdd} 200n {vdd} 200.05n 0 800n 0 800.05n {vdd} 900n {vdd} 900.05n 0)
ren en_s en 1k
rfc fc_s fc 1k
xa sup en fc sup vr inp inn dp dn rig

* with the supply at 0 V every node is held only by leakage, which gives the operating point no reference
.option rshunt=1e11

.control
save v.xa.vmp#branch v.xa.vmn#branch v.xa.vsup#branch
save v.xa.vs1#branch v.xa.vs2#branch
tran 0.5n 1.7u

* dac unit: half the difference of the currents into the virtual grounds, four units high and three low
let iu = (v.xa.vmn#branch - v.xa.vmp#branch)/2
let ota1 = v.xa.vs1#branch
let ota2 = v.xa.vs2#branch
let n = length(iu) - 1

* errors against the final value, each kept to its own window
let inramp = time lt 650e-9
let afterpd = time gt 800e-9
let eu = abs(iu/iu[n] - 1)
let e1 = abs(ota1/ota1[n] - 1)
let e2 = abs(ota2/ota2[n] - 1)
let eua = eu*inramp
let e1a = e1*inramp
let e2a = e2*inramp
let eub = eu*afterpd
let e1b = e1*afterpd
let e2b = e2*afterpd
meas tran tua when eua=0.01 cross=last
meas tran t1a when e1a=0.01 cross=last
meas tran t2a when e2a=0.01 cross=last
meas tran tub when eub=0.01 cross=last
meas tran t1b when e1b=0.01 cross=last
meas tran t2b when e2b=0.01 cross=last

* the ramp counts from its start, power-down from the release
let ramp_dac_ns = tua*1e9
let ramp_ota1_ns = t1a*1e9
let ramp_ota2_ns = t2a*1e9
let pd_dac_ns = tub*1e9 - 800
let pd_ota1_ns = t1b*1e9 - 800
let pd_ota2_ns = t2b*1e9 - 800
let start_ns = ramp_dac_ns
foreach name ramp_ota1_ns ramp_ota2_ns pd_dac_ns pd_ota1_ns pd_ota2_ns
  if $name > start_ns
    let start_ns = $name
  end
end
* the sequencer releases the integrators 96 cycles (600 ns) after bias_en
let release_ns = pd_dac_ns
foreach name pd_ota1_ns pd_ota2_ns
  if $name > release_ns
    let release_ns = $name
  end
end
let settle_margin = 600/release_ns

let iu_ua = iu[n]*1e6
let ota1_ua = ota1[n]*1e6
let ota2_ua = ota2[n]*1e6
let idd_ua = v.xa.vsup#branch[n]*1e6
print ramp_dac_ns ramp_ota1_ns ramp_ota2_ns pd_dac_ns pd_ota1_ns pd_ota2_ns start_ns settle_margin
print iu_ua ota1_ua ota2_ua idd_ua
.endc
.end
