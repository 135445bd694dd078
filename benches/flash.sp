flash: thresholds, gain and decision time of the quantizer
.include ../spice/flash.spice

* the .control figures below use these values as numbers; change both together
.param period=6.25n od=5m span=0.21 ramp=192

* supplies and reference through their source resistance, with on-chip decoupling; the flash
* has its own vdda source
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 0.5
vsb vddb_s 0 {vdd}
rsb vddb_s vddb 0.5
vsd vddd_s 0 {vdd}
rsd vddd_s vddd 0.5
cda vdda 0 10p
cdb vddb 0 10p
cdd vddd 0 10p
vref vref_s 0 0.6
rref vref_s vref 50
cref vref 0 100p

* bias, with the integrator bias currents into diodes
ven bias_en 0 {vdd}
vfc fast_charge 0 0
xbias vddb 0 vref bias_en fast_charge bias_en ib1 ib2 dbp dbpc dbnc dbn rp rp bias
xib1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* clock with 50 ps edges, rises at period/8 + k period
vclk clk_s 0 pulse(0 {vdd} {period/8-25p} 50p 50p {period/2-50p} {period})
rclk clk_s clk 50
vpd pd 0 0
xclock vddd 0 clk pd ck ckb clkgen
* ten logic flops and the route to them
cflops ck 0 30f

* both integrator outputs carry the same differential d, so q = d at the summing node.
* cycles 40 to 47 alternate d = +od / -od for the decision time, each level set up
* 0.2 ns after the fall before its rise; from cycle 49 d ramps from -span to +span
* over ramp cycles.
vcm cm 0 0.6
vd dp cm pwl(0 {-od/2}
+ {period*39.625} {-od/2} {period*39.625+100p} {od/2}
+ {period*40.625} {od/2} {period*40.625+100p} {-od/2}
+ {period*41.625} {-od/2} {period*41.625+100p} {od/2}
+ {period*42.625} {od/2} {period*42.625+100p} {-od/2}
+ {period*43.625} {-od/2} {period*43.625+100p} {od/2}
+ {period*44.625} {od/2} {period*44.625+100p} {-od/2}
+ {period*45.625} {-od/2} {period*45.625+100p} {od/2}
+ {period*46.625} {od/2} {period*46.625+100p} {-od/2}
+ {period*47.625} {-od/2} {period*47.625+100p} {-span/2}
+ {period*49.125} {-span/2} {period*(49.125+ramp)} {span/2})
edn dn cm cm dp 1
rx1p dp x1p 100
rx1n dn x1n 100
rx2p dp x2p 100
rx2n dn x2n 100

xf vdda 0 vddd 0 vref dbp dbn x1p x1n x2p x2n qp qn ck ckb t1 t2 t3 t4 t5 t6 t7
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 flash

* t and tb each drive one unit of both dacs (four switch gates) and the route
ct1 t1 0 15f
ct2 t2 0 15f
ct3 t3 0 15f
ct4 t4 0 15f
ct5 t5 0 15f
ct6 t6 0 15f
ct7 t7 0 15f
ctb1 tb1 0 15f
ctb2 tb2 0 15f
ctb3 tb3 0 15f
ctb4 tb4 0 15f
ctb5 tb5 0 15f
ctb6 tb6 0 15f
ctb7 tb7 0 15f

.save v(ck) v(xf.d4) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vdda) i(vsa) i(vsd)
.tran 0.05n {period*(52+ramp)}

.control
run
meas tran vsup find v(vdda) at=100n
let half = vsup/2

* decision time of comparator 4, rise at cycle 42 and fall at cycle 43
meas tran tdr trig v(ck) val=$&half rise=1 td=262n targ v(xf.d4) val=$&half rise=1 td=263n
meas tran tdf trig v(ck) val=$&half rise=1 td=268.5n targ v(xf.d4) val=$&half fall=1 td=269.3n
let decision_ns = tdr*1e9
if tdf > tdr
  let decision_ns = tdf*1e9
end

* t_i rises half a period after the first edge that saw q above threshold i
meas tran tc1 when v(t1)=$&half rise=1 td=306n
meas tran tc2 when v(t2)=$&half rise=1 td=306n
meas tran tc3 when v(t3)=$&half rise=1 td=306n
meas tran tc4 when v(t4)=$&half rise=1 td=306n
meas tran tc5 when v(t5)=$&half rise=1 td=306n
meas tran tc6 when v(t6)=$&half rise=1 td=306n
meas tran tc7 when v(t7)=$&half rise=1 td=306n
compose tc values $&tc1 $&tc2 $&tc3 $&tc4 $&tc5 $&tc6 $&tc7

* the threshold lies midway between that edge and the one before, in q at the summing node
let tper = 6.25e-9
let t0 = tper/8
let tramp = 49.125*tper
let slope = 0.42/(192*tper)
let te = t0 + tper*floor((tc - t0)/tper)
let th = -0.21 + slope*(te - tramp) - slope*tper/2
* the ladder sets the thresholds at 0.81 of (2i - 8)/7 FS/4 (loop refit)
let idx = vector(7)
let ideal = 0.81*0.2*(2*idx - 6)/7
let err = th - ideal
let gain = (ideal[6] - ideal[0])/(th[6] - th[0])
let offset_mv = 1e3*vecmax(abs(err))

* thresholds in units of full scale
let fs = th/0.2
let th1_fs = fs[0]
let th2_fs = fs[1]
let th3_fs = fs[2]
let th4_fs = fs[3]
let th5_fs = fs[4]
let th6_fs = fs[5]
let th7_fs = fs[6]

meas tran ia avg i(vsa) from=306n to=1520n
meas tran id avg i(vsd) from=306n to=1520n
let idd_ua = -ia*1e6
let iddd_ua = -id*1e6
print th1_fs th2_fs th3_fs th4_fs th5_fs th6_fs th7_fs
print gain decision_ns offset_mv idd_ua iddd_ua
.endc
.end
