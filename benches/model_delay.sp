model_delay: loop delay through clkgen, the middle comparator, its retiming latch and the DAC, and the summing node's pole
.param period=6.25n code=7 centre=0 swing=24m
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8)}

* supplies and reference through their source resistance
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 0.5
cda vdda 0 10p
vsd vddd_s 0 {vdd}
rsd vddd_s vddd 0.5
cdd vddd 0 10p
vrs vref_s 0 0.6
rref vref_s vref 50
cref vref 0 100p

* clock with 50 ps edges, rises at period/8 + k period
vclk clk_s 0 pulse(0 {vdd} {period/8-25p} 50p 50p {period/2-50p} {period})
rclk clk_s clk 50
cclk clk 0 50f
vpd pd 0 0
xclock vddd 0 clk pd 0 ck ckb clkgen

* the other six comparators and the logic flops on ck
cck ck 0 360f

* bias with both DACs on, and the ladder
vbias bias_en 0 {vdd}
vfast fast_charge 0 0
vdac dac_en 0 {vdd}
xbias vdda 0 vref bias_en fast_charge dac_en ib1 ib2 dbp dbpc dbnc dbn replica replica bias
xladder vdda 0 vref dbp dbn tp3 tp2 tp1 t0 tm1 tm2 tm3 ladder

* the summing node alternates about the comparator's own threshold, changing 1.9 ns before each rise
vdrive drive 0 dc {centre} ac 1 pulse({centre-swing} {centre+swing} {0.8*period} 0.1n 0.1n {period-0.1n} {2*period})
vcm cm 0 0.6
edp dp cm drive 0 0.5
edn dn cm cm dp 1
rx1p dp x1p 100
rx1n dn x1n 100
rx2p dp x2p 100
rx2n dn x2n 100
xsum x1p x1n x2p x2n qp qn 0 sumnet

* the other six comparators' inputs with the clock low and dac0's outputs
cqp qp 0 120f
cqn qn 0 120f

xc vdda 0 ck qp qn t0 t0 d db comparator

* retiming latch as in the flash
xs s ckb d vddd 0 sg13g2_nand2_1
xr r ckb db vddd 0 sg13g2_nand2_1
xt t4 s tb4 vddd 0 sg13g2_nand2_1
xtb tb4 r t4 vddd 0 sg13g2_nand2_1

* unit 4 of both DACs follows the latch, units 1 to 3 are high and 5 to 7 low
vhi hi 0 {vdd}
vlo lo 0 0
xdac vdda 0 dbp dbpc dbnc dbn hi hi hi t4 lo lo lo lo lo lo tb4 hi hi hi dacp dacn dac
xdac0 vdda 0 dbp dbpc dbnc dbn hi hi hi t4 lo lo lo lo lo lo tb4 hi hi hi q0p q0n dac0

* the first integrator in reset holds the virtual grounds, with ammeters in the DAC's outputs
vmp dacp vgp 0
vmn dacn vgn 0
vin in_s 0 0.6
rinp in_s inp 50
rinn in_s inn 50
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}
xint1 inp inn o1p o1n o1p o1n vgp vgn cm1 cm1 vref ib1 trim0 trim1 trim2 trim3 vdda 0 atn atp vdda vdda 0 integ1
catp atp 0 1p
catn atn 0 1p

* dac0 into a summing node of its own on integ1's outputs
xsum0 o1n o1p o1n o1p q0p q0n 0 sumnet
cq0p q0p 0 120f
cq0n q0n 0 120f

* the plates of integ1's switched-off trim capacitors are held only by leakage
.option rshunt=1e11

.control
save v(qp) v(qn)
ac dec 20 10meg 20g
let hq = mag(v(qp)-v(qn))
let hn = hq/hq[0]
meas ac fpole when hn=0.70710678 fall=1
let node_tau_ns = 1e9/(2*pi*fpole)
print node_tau_ns

save v(ck) vmp#branch vmn#branch
tran 0.05n 50n
wrdata delay.txt v(ck) vmp#branch vmn#branch
.endc
.end
