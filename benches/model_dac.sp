model_dac: unit currents of both DACs, from eight steering states
.param code=7
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8)}

* supply and reference through their source resistance
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 0.5
vrs vref_s 0 0.6
rref vref_s vref 50
cref vref 0 100p

* bias, with integ2's bias diode on ib2
xbias vdda 0 vref vdda 0 vdda ib1 ib2 dbp dbpc dbnc dbn replica replica bias
xl2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1

* state 0 (0 to 12.5 ns) has units 1 to 4 high, and state k flips unit k for the 12.5 ns from 12.5k ns;
* unit k steers to outn when tk is high
vt1 t1_s 0 pulse({vdd} 0 12.5n 0.1n 0.1n 12.3n)
vtb1 tb1_s 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 12.3n)
vt2 t2_s 0 pulse({vdd} 0 25n 0.1n 0.1n 12.3n)
vtb2 tb2_s 0 pulse(0 {vdd} 25n 0.1n 0.1n 12.3n)
vt3 t3_s 0 pulse({vdd} 0 37.5n 0.1n 0.1n 12.3n)
vtb3 tb3_s 0 pulse(0 {vdd} 37.5n 0.1n 0.1n 12.3n)
vt4 t4_s 0 pulse({vdd} 0 50n 0.1n 0.1n 12.3n)
vtb4 tb4_s 0 pulse(0 {vdd} 50n 0.1n 0.1n 12.3n)
vt5 t5_s 0 pulse(0 {vdd} 62.5n 0.1n 0.1n 12.3n)
vtb5 tb5_s 0 pulse({vdd} 0 62.5n 0.1n 0.1n 12.3n)
vt6 t6_s 0 pulse(0 {vdd} 75n 0.1n 0.1n 12.3n)
vtb6 tb6_s 0 pulse({vdd} 0 75n 0.1n 0.1n 12.3n)
vt7 t7_s 0 pulse(0 {vdd} 87.5n 0.1n 0.1n 12.3n)
vtb7 tb7_s 0 pulse({vdd} 0 87.5n 0.1n 0.1n 12.3n)
rt1 t1_s t1 1k
rtb1 tb1_s tb1 1k
rt2 t2_s t2 1k
rtb2 tb2_s tb2 1k
rt3 t3_s t3 1k
rtb3 tb3_s tb3 1k
rt4 t4_s t4 1k
rtb4 tb4_s tb4 1k
rt5 t5_s t5 1k
rtb5 tb5_s tb5 1k
rt6 t6_s t6 1k
rtb6 tb6_s tb6 1k
rt7 t7_s t7 1k
rtb7 tb7_s tb7 1k
xdac vdda 0 dbp dbpc dbnc dbn t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 dp dn dac
xdac0 vdda 0 dbp dbpc dbnc dbn t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 d0p d0n dac0

* the first integrator in reset holds the virtual grounds
vmp dp vgp 0
vmn dn vgn 0
vin in_s 0 0.6
rinp in_s inp 50
rinn in_s inn 50
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}
xint1 inp inn o1p o1n o1p o1n vgp vgn cm1 cm1 vref ib1 trim0 trim1 trim2 trim3 vdda 0 atn atp vdda vdda 0 integ1
catp atp 0 1p
catn atn 0 1p

* dac0 into a summing node on integ1's outputs, with ammeters
vm0p d0p q0p 0
vm0n d0n q0n 0
xsum o1n o1p o1n o1p q0p q0n 0 sumnet
cq0p q0p 0 120f
cq0n q0n 0 120f

* the plates of integ1's switched-off trim capacitors are held only by leakage, and the
* operating point finds no reference for them without a 100 Gohm shunt on every node
.option rshunt=1e11

.control
save vmp#branch vmn#branch vm0p#branch vm0n#branch
tran 0.1n 100n

* each unit's two currents add to the difference: d = sum of s(k) w(k), with s = +1 for tk high
let difference = vmn#branch - vmp#branch
let difference0 = vm0n#branch - vm0p#branch
meas tran d0 avg difference from=9.5n to=12.4n
meas tran d1 avg difference from=22n to=24.9n
meas tran d2 avg difference from=34.5n to=37.4n
meas tran d3 avg difference from=47n to=49.9n
meas tran d4 avg difference from=59.5n to=62.4n
meas tran d5 avg difference from=72n to=74.9n
meas tran d6 avg difference from=84.5n to=87.4n
meas tran d7 avg difference from=97n to=99.9n
meas tran e0 avg difference0 from=9.5n to=12.4n
meas tran e1 avg difference0 from=22n to=24.9n
meas tran e2 avg difference0 from=34.5n to=37.4n
meas tran e3 avg difference0 from=47n to=49.9n
meas tran e4 avg difference0 from=59.5n to=62.4n
meas tran e5 avg difference0 from=72n to=74.9n
meas tran e6 avg difference0 from=84.5n to=87.4n
meas tran e7 avg difference0 from=97n to=99.9n
.endc
.end
