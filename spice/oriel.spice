* oriel: the macro, modulator and its control logic

.subckt oriel vdda vssa vddd vssd inp inn vref clk pd tmode trim0 trim1 trim2 trim3 atp atn code0 code1 code2 valid
xcore vdda vssa vddd vssd inp inn vref clk pd bias_en fast_charge dac_en rst1 rst2 tmode atp atn
+ trim0 trim1 trim2 trim3 ck t1 t2 t3 t4 t5 t6 t7 oriel_core
xctrl vddd vssd ck pd tmode t1 t2 t3 t4 t5 t6 t7 bias_en fast_charge dac_en rst1 rst2 valid code0 code1 code2 oriel_ctrl
.ends oriel
