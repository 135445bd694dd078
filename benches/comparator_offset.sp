comparator_offset: input-referred offset of the middle comparator on the summing node, one mismatch sample

* the .control figures below use these values as numbers; change both together.
* step is the flash's threshold spacing at the summing node, two ladder segments of 2.44 kohm at 10 uA
.param period=6.25n first=2 steps=8 full=32m prime=-40m step=48.8m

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
vpd pd 0 0
xclock vddd 0 clk pd 0 ck ckb clkgen

* the other six comparators on ck (tail gate and kickback capacitors, about 55 fF each) and
* ten logic flops
cck ck 0 360f

* successive approximation of the threshold in d, the differential at the summing node.
* Edges first, first + 2, ... see d + prime, so the comparator always decides low before a
* trial, because the previous decision moves the threshold (the output latch loads ol and or
* by its stored state). Each trial edge moves d against its decision by full/2^j,
* 1 to 2 ns after the edge, so after steps trials d lies within full/2^steps of the threshold.
.func edge(t) {floor((t - period/8)/period)}
.func after(t) {t - period/8 - period*edge(t)}
cacc acc 0 1p
racc acc 0 1e12
bacc 0 acc i = (edge(time) >= first && edge(time) < first + 2*steps && edge(time) - first - 2*floor((edge(time) - first)/2) > 0.5
+ && after(time) > 1n && after(time) < 2n)
+ ? (v(d) > vdd/2 ? -1 : 1)*1p*full/pow(2, floor((edge(time) - first)/2) + 1)/1n : 0

* the next edge is edge(t - 1.5 ns) + 1, so d is set 1.5 ns after each edge
bin din 0 v = v(acc) + ((edge(time - 1.5n) + 1 < first || edge(time - 1.5n) + 1 - first - 2*floor((edge(time - 1.5n) + 1 - first)/2) < 0.5) ? prime : 0)

* both integrator outputs carry d/2 against the common mode
vcm cm 0 0.6
edp dp cm din 0 0.5
edn dn cm cm dp 1
rx1p dp x1p 100
rx1n dn x1n 100
rx2p dp x2p 100
rx2n dn x2n 100
xsum x1p x1n x2p x2n qp qn 0 sumnet

* the other six comparators' inputs with the clock low (15.4 fF each) and dac0's outputs
* (27 fF), from the summing node's pole in the flash
cqp qp 0 120f
cqn qn 0 120f

xc vdda 0 ck qp qn vref vref d db comparator

* retiming latch as in the flash, t and tb loaded by one unit of both dacs
xs s ckb d vddd 0 sg13g2_nand2_1
xr r ckb db vddd 0 sg13g2_nand2_1
xt t s tb vddd 0 sg13g2_nand2_1
xtb tb r t vddd 0 sg13g2_nand2_1
ct t 0 15f
ctb tb 0 15f

.save v(d) v(acc)
.tran 0.05n {period*(first+2*steps+1)}

.control
run

* d after the last update; near +-full the search has run out of range, and the run fails
let tper = 6.25e-9
let tend = tper/8 + tper*17 + 2.5e-9
meas tran dend find v(acc) at=$&tend
let inside = abs(dend) lt 0.0315
if inside
  let offset_mv = 1e3*dend
  let offset_step = offset_mv/48.8
  print offset_mv offset_step
else
  echo "error: the offset lies outside the search range of +-31.5 mV"
end
.endc
.end
