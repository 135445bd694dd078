bias start-up from a supply ramp and from power-down

.subckt rig sup en fc vr ib1 dp dn ibias
rs sup vddb 1
vsup vddb vbias 0
rvr vr vref 100
cvr vref 0 100p
xb vbias 0 vref en fc en ib1 ib2 dbp dbpc dbnc dbn rp rp bias
xl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd sup 0 dbp dbpc dbnc dbn sup sup sup sup 0 0 0 0 0 0 0 sup sup sup dp dn dac
xd0 sup 0 dbp dbpc dbnc dbn sup sup sup sup 0 0 0 0 0 0 0 sup sup sup d0p d0n dac0
xlad sup 0 vref dbp dbn tp3 tp2 tp1 tm1 tm2 tm3 ladder
vcm cm 0 0.6
rdp dp cm 10
rdn dn cm 10
rd0p d0p cm 10
rd0n d0n cm 10
.ends

vr vr 0 0.6

* case a: supply ramp, enable follows the supply
vsa supa 0 pwl(0 0 100n {vdd})
rea supa ena 1k
vfa fca 0 pwl(0 0 100n {vdd} 200n {vdd} 200.05n 0)
xa supa ena fca vr iba dpa dna ibiasa rig
vmia iba ibma 0
xla ibma ibma 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* case b: power-down for 200 ns, then fast charge for 100 ns
vsb supb 0 {vdd}
veb enb 0 pwl(0 0 200n 0 200.05n {vdd})
vfb fcb 0 pwl(0 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0)
xb supb enb fcb vr ibb dpb dnb ibiasb rig
vmib ibb ibmb 0
xlb ibmb ibmb 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

.control
save vmia#branch vmib#branch dpa dna dpb dnb v.xb.vsup#branch
tran 0.5n 1.5u

* unit current: (current into outp - current into outn) / 2 with four bits high
let iua = (v(dna) - v(dpa))/20
let iub = (v(dnb) - v(dpb))/20
let iba = vmia#branch
let ibb = vmib#branch
let n = length(iua) - 1

let erra = abs(iba/iba[n] - 1)
let errb = abs(ibb/ibb[n] - 1)
let errc = abs(iua/iua[n] - 1)
let errd = abs(iub/iub[n] - 1)
meas tran tiba when erra=0.01 cross=last
meas tran tibb when errb=0.01 cross=last
meas tran tiua when errc=0.01 cross=last
meas tran tiub when errd=0.01 cross=last

* case a counts from the start of the ramp, case b from the release
let ta = tiba
if tiua > ta
  let ta = tiua
end
let tb = tibb
if tiub > tb
  let tb = tiub
end
let tb = tb - 200e-9
let start_ns = ta*1e9
if tb*1e9 > start_ns
  let start_ns = tb*1e9
end
let iu_ua = iub[n]*1e6
let ib_ua = ibb[n]*1e6
let idd_ua = v.xb.vsup#branch[n]*1e6
print start_ns iu_ua ib_ua idd_ua
.endc
.end
