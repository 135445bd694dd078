flash: thresholds and effective gain of the quantizer in the loop, transistors
.include ../spice/oriel_core.spice
.include ../spice/flash.spice
.include core_rig.inc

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
