sine: -6 dBFS at bin 7 of 1024, transistors
.include ../spice/oriel_core.spice
.include ../spice/flash.spice
.include core_rig.inc

.param period=6.25n fin={7/1024/period} amp=0.2 release=20n

* -6 dBFS differential sine about 0.6 V
vinp inp_s 0 sin(0.6 {amp} {fin})
vinn inn_s 0 sin(0.6 {-amp} {fin})

.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.save i(vsa) i(vsd) i(vref) v(vdda) v(vddd) v(vref_s)
.tran 0.78125n 6.62578125u

.control
run

* power over the record, from both supplies and the reference
let supplied = -(v(vdda)*i(vsa) + v(vddd)*i(vsd) + v(vref_s)*i(vref))
meas tran power avg supplied from=219.53125n to=6.59453125u
let power_mw = power*1e3
print power_mw

* integrator swings as fractions of full scale, x = v(on) - v(op) for both
let x1_abs = abs(v(xdut.o1n) - v(xdut.o1p))
let x2_abs = abs(v(xdut.o2n) - v(xdut.o2p))
meas tran x1_peak max x1_abs from=219.53125n to=6.59453125u
meas tran x2_peak max x2_abs from=219.53125n to=6.59453125u
let x1_peak_fs = x1_peak/0.8
let x2_peak_fs = x2_peak/0.8
print x1_peak_fs x2_peak_fs
linearize v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
wrdata thermometer.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.endc
.end
