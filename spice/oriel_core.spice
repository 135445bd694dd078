* oriel_core: modulator loop with its bias and clock gate

.subckt oriel_core vdda vssa vddd vssd inp inn vref clk pd bias_en fast_charge dac_en rst1 rst2 tsel atp atn
+ trim0 trim1 trim2 trim3 ck t1 t2 t3 t4 t5 t6 t7

* clock gate and bias
xclock vddd vssd clk pd tsel ck ckb clkgen
xbias vdda vssa vref bias_en fast_charge dac_en ib1 ib2 dbp dbpc dbnc dbn replica replica bias

* integrators; both invert, so x1 = v(o1n) - v(o1p) and x2 = v(o2n) - v(o2p)
xint1 inp inn o1p o1n o1p o1n vgp vgn cm1 cm1 vref ib1 trim0 trim1 trim2 trim3 rst1 tsel atn atp bias_en vdda vssa integ1
xint2 o1n o1p o2p o2n o2p o2n vgp2 vgn2 cm2 cm2 vref ib2 trim0 trim1 trim2 trim3 rst2 bias_en vdda vssa integ2

* quantizer and both feedback paths
xflash vdda vssa vddd vssd vref dbp dbn o1n o1p o2n o2p qp qn ck ckb t1 t2 t3 t4 t5 t6 t7
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 flash
xdac vdda vssa dbp dbpc dbnc dbn t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vgp vgn dac
xdac0 vdda vssa dbp dbpc dbnc dbn t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 qp qn dac0
.ends oriel_core
