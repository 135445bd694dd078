loop_params: DAC delay after the falling clock edge and the summing node's pole
.include ../spice/flash.spice

.param period=6.25n od=40m

* supplies, reference and bias
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 0.5
cda vdda 0 200p
vsd vddd_s 0 {vdd}
rsd vddd_s vddd 0.5
cdd vddd 0 200p
vref vref_s 0 0.6
rref vref_s vref 50
cref vref 0 100p
ven bias_en 0 {vdd}
vfc fast_charge 0 0
xbias vdda 0 vref bias_en fast_charge bias_en ib1 ib2 dbp dbpc dbnc dbn rp rp bias
xib1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* clock, first rise at period/8
vclk clk_s 0 pulse(0 {vdd} {period/8-25p} 50p 50p {period/2-50p} {period})
rclk clk_s clk 50
vpd pd 0 0
xclock vddd 0 clk pd ck ckb clkgen

* both integrator outputs carry d, which flips sign every cycle a quarter period after the rise,
* so comparator 4 and the dac's unit 4 toggle every cycle
vcm cm 0 0.6
vd dp cm dc 0 ac 1 pulse({-od/2} {od/2} {period*3/8} 50p 50p {period-50p} {2*period})
edn dn cm cm dp 1
rx1p dp x1p 100
rx1n dn x1n 100
rx2p dp x2p 100
rx2n dn x2n 100

xf vdda 0 vddd 0 vref dbp dbn x1p x1n x2p x2n qp qn ck ckb t1 t2 t3 t4 t5 t6 t7
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 flash
xdac0 vdda 0 dbp dbpc dbnc dbn t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 qp qn dac0

* the dac into integ1's virtual grounds, held at the common mode to read its current
xdac vdda 0 dbp dbpc dbnc dbn t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vgp vgn dac
vgp vgp 0 0.6
vgn vgn 0 0.6

.control
save v(qp) v(qn) v(dp) v(dn) v(clk) i(vgp)

* summing node pole with the clock low, as the comparators see it just before a decision
ac lin 1 100meg 100meg
let node_tau_ns = 1e9*tan(-ph(v(qp,qn)/v(dp,dn)))/(2*pi*100e6)
print node_tau_ns

* loop delay, the sampling edge to the dac current through its midpoint, half a period
* plus the time from the falling edges of cycles 40 and 41
tran 0.1n 270n
meas tran fall40 when v(clk)=0.6 fall=41
meas tran fall41 when v(clk)=0.6 fall=42
meas tran cross40 when i(vgp)=0 td=fall40 cross=1
meas tran cross41 when i(vgp)=0 td=fall41 cross=1
let delay_ns = 3.125 + 1e9*((cross40 - fall40) + (cross41 - fall41))/2
print delay_ns
.endc
.end
