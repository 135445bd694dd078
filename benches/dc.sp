dc: mean code at a DC input, transistors
.include ../spice/oriel_core.spice
.include ../spice/flash.spice
.include core_rig.inc

.param period=6.25n release=20n dcin=0.5

* differential DC input of dcin times full scale (0.8 V) about 0.6 V
vinp inp_s 0 {0.6 + 0.4*dcin}
vinn inn_s 0 {0.6 - 0.4*dcin}

.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.tran 0.78125n 1.02578125u

.control
run
linearize v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
wrdata thermometer.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.endc
.end
