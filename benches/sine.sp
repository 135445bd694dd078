sine: -6 dBFS at bin 7 of 1024, transistors
.include ../spice/oriel_core.spice
.include ../spice/flash.spice
.include core_rig.inc

.param period=6.25n fin={7/1024/period} amp=0.2 release=20n

* -6 dBFS differential sine about 0.6 V
vinp inp_s 0 sin(0.6 {amp} {fin})
vinn inn_s 0 sin(0.6 {-amp} {fin})

.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.save i(vsa) i(vsd) i(vref)
.tran 0.78125n 6.81328n

* power over the record, from both supplies and the reference
.meas tran ia avg i(vsa) from=220n to=6.8125u
.meas tran id avg i(vsd) from=220n to=6.8125u
.meas tran ir avg i(vref) from=220n to=6.8125u
.meas tran power_mw param='-1e3*(ia + id)*vdd - 1e3*ir*0.6'

* integrator swings as fractions of full scale
.meas tran x1max max v(xdut.o1n,xdut.o1p) from=220n to=6.8125u
.meas tran x1min min v(xdut.o1n,xdut.o1p) from=220n to=6.8125u
.meas tran x2max max v(xdut.o2n,xdut.o2p) from=220n to=6.8125u
.meas tran x2min min v(xdut.o2n,xdut.o2p) from=220n to=6.8125u
.meas tran x1_peak_fs param='max(abs(x1max), abs(x1min))/0.8'
.meas tran x2_peak_fs param='max(abs(x2max), abs(x2min))/0.8'

.control
run
linearize v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
wrdata thermometer.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.endc
.end
