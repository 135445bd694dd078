trim_macro: first-integrator ramp on the test bus in tmode, the production trim measurement
.include ../spice/oriel.spice
.include ../spice/oriel_core.spice
.include ../spice/flash.spice
.include ../build/logic/oriel_ctrl.spice
.include macro_rig.inc

* tmode at the start code, with the largest test-bus load that the datasheet allows on each pin.
* These override the rig's and trim_code.inc's values, because ngspice takes a parameter's last
* definition.
.param period=6.25n test_mode=1 bus_load=2p code=7 vin=0.06

* pd falls a quarter period after the fifth rising clock edge
.param pd_fall={period/8 + 4*period + period/4}
vpd pd_s 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 50p} 0)

* a DC input of vin differential from the tester
vinp inp_s 0 {0.6 + vin/2}
vinn inn_s 0 {0.6 - vin/2}

* up to the eighth rising edge after integ1's reset release at edge 98
.save v(atp) v(atn) v(clk) v(xdut.rst1)
.tran 0.78125n {pd_fall + 106*period}

.control
run
linearize v(atp) v(atn) v(clk) v(xdut.rst1)
wrdata bus.txt v(atp) v(atn) v(clk) v(xdut.rst1)
.endc
.end
