loop_params: loop delay, summing-node time constant and integrator gains in the loop, transistors
.include ../spice/flash.spice
.include pins.inc
.option rshunt=1e9

* The core's blocks are placed here rather than through oriel_core, so that ammeters can sit in
* the outputs of both DACs. The connections are exactly those of oriel_core.
.param period=6.25n release=20n span=0.5 cycles=64

* static controls and the integrator reset, as in the core rig
vpd pd 0 0
vbias bias_en 0 {vdd}
vfast fast_charge 0 0
vdac dac_en 0 {vdd}
vtsel tsel 0 0
vrst rst 0 pwl(0 0 1n 0 {1n+100p} {vdd} {release} {vdd} {release+100p} 0)
catp atp 0 1p
catn atn 0 1p

* slow ramp from -span to +span, so the codes and the dac currents change often
vinp inp_s 0 pwl(0 {0.6-0.4*span} {release} {0.6-0.4*span} {release+cycles*period} {0.6+0.4*span})
vinn inn_s 0 pwl(0 {0.6+0.4*span} {release} {0.6+0.4*span} {release+cycles*period} {0.6-0.4*span})

* the core
xclock vddd 0 clk pd 0 ck ckb clkgen
xbias vdda 0 vref bias_en fast_charge dac_en ib1 ib2 dbp dbpc dbnc dbn replica replica bias
xint1 inp inn o1p o1n o1p o1n vgp vgn cm1 cm1 vref ib1 trim0 trim1 trim2 trim3 rst tsel atn atp bias_en vdda 0 integ1
xint2 o1n o1p o2p o2n o2p o2n vgp2 vgn2 cm2 cm2 vref ib2 trim0 trim1 trim2 trim3 rst bias_en vdda 0 integ2
xflash vdda 0 vddd 0 vref dbp dbn o1n o1p o2n o2p qp qn ck ckb t1 t2 t3 t4 t5 t6 t7
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 flash
xdac vdda 0 dbp dbpc dbnc dbn t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 dacp dacn dac
xdac0 vdda 0 dbp dbpc dbnc dbn t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 dac0p dac0n dac0

* ammeters
vdacp dacp vgp 0
vdacn dacn vgn 0
vdac0p dac0p qp 0
vdac0n dac0n qn 0

.nodeset v(o1p)=0.6 v(o1n)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(vgp)=0.6 v(vgn)=0.6 v(vgp2)=0.6 v(vgn2)=0.6 v(qp)=0.6 v(qn)=0.6

.save v(ck) v(qp) v(qn) v(o1p) v(o1n) v(o2p) v(o2n) v(inp) v(inn)
.save i(vdacp) i(vdacn) i(vdac0p) i(vdac0n)
.tran 0.78125n {release+(cycles+1)*period}

.control
run
wrdata loop.txt v(ck) v(qp) v(qn) v(o1p) v(o1n) v(o2p) v(o2n) v(inp) v(inn) i(vdacp) i(vdacn) i(vdac0p) i(vdac0n)
.endc
.end
