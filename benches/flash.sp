flash: thresholds and effective gain of the quantizer in the loop, transistors
.include ../spice/oriel_core.spice
.include ../spice/flash.spice
.include core_rig.inc

* With the rig's 1 Gohm shunts this deck stopped at fast 1.3 ns into the run with a timestep too
* small, while 100 Mohm, 10 Gohm and 1 Tohm all ran through at fast, so it takes 10 Gohm.
.option rshunt=1e10

* The loop is closed: dac0 and the dac switch from the retimed bits, so the summing node sees the
* integrators, dac0 and the comparators' kickback as in operation. One period of a 0.75 FS sine
* over the run spreads the sampled node voltages over every threshold.
.param period=6.25n release=10n amp=0.75 cycles=40

vinp inp_s 0 sin(0.6 {0.4*amp} {1/(cycles*period)} {release})
vinn inn_s 0 sin(0.6 {-0.4*amp} {1/(cycles*period)} {release})

.save v(ck) v(xdut.qp) v(xdut.qn) v(xdut.xflash.t0)
.save v(xdut.xflash.tp3) v(xdut.xflash.tp2) v(xdut.xflash.tp1) v(xdut.xflash.tm1) v(xdut.xflash.tm2) v(xdut.xflash.tm3)
.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.tran 0.78125n {release+(cycles+1)*period}

.control
run
wrdata node.txt v(ck) v(xdut.qp) v(xdut.qn) v(xdut.xflash.t0) v(xdut.xflash.tp3) v(xdut.xflash.tp2) v(xdut.xflash.tp1) v(xdut.xflash.tm1) v(xdut.xflash.tm2) v(xdut.xflash.tm3)
wrdata thermometer.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.endc
.end
