pd: supply current in power-down with the clock running
.include ../spice/oriel.spice
.include ../spice/oriel_core.spice
.include ../spice/flash.spice
.include ../build/logic/oriel_ctrl.spice
.include macro_rig.inc

.param period=6.25n

vpd pd_s 0 {vdd}
vinp inp_s 0 0.6
vinn inn_s 0 0.6

.save i(vsa) i(vsd) i(vref)
.tran 0.1n 150.78125n

* whole cycles, rise to rise, after the first eight
.meas tran ia avg i(vsa) from=50.78125n to=150.78125n
.meas tran id avg i(vsd) from=50.78125n to=150.78125n
.meas tran ir avg i(vref) from=50.78125n to=150.78125n
.meas tran idd_ua param='-1e6*(ia + id)'
.meas tran iref_ua param='-1e6*ir'
.end
