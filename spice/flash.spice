* flash: summing node, reference ladder, seven comparators and their retiming latches

.subckt flash vdda vssa vddd vssd vref dbp dbn x1p x1n x2p x2n qp qn ck ckb t1 t2 t3 t4 t5 t6 t7
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7

* summing node and ladder
xsum x1p x1n x2p x2n qp qn vssa sumnet
xladder vdda vssa vref dbp dbn tp3 tp2 tp1 t0 tm1 tm2 tm3 ladder

* comparators, thresholds -171 to +171 mV at the summing node
xc1 vdda vssa ck qp qn tm3 tp3 d1 db1 comparator
xc2 vdda vssa ck qp qn tm2 tp2 d2 db2 comparator
xc3 vdda vssa ck qp qn tm1 tp1 d3 db3 comparator
xc4 vdda vssa ck qp qn t0 t0 d4 db4 comparator
xc5 vdda vssa ck qp qn tp1 tm1 d5 db5 comparator
xc6 vdda vssa ck qp qn tp2 tm2 d6 db6 comparator
xc7 vdda vssa ck qp qn tp3 tm3 d7 db7 comparator

* retiming: a nand latch gated by ckb, transparent while ck is low. The comparator's
* own sr latch holds through the low phase, so t and tb change only after ck falls.
* ckb goes on the input next to the output (pin a), the comparator on pin b.
xs1 s1 ckb d1 vddd vssd sg13g2_nand2_1
xr1 r1 ckb db1 vddd vssd sg13g2_nand2_1
xt1 t1 s1 tb1 vddd vssd sg13g2_nand2_1
xtb1 tb1 r1 t1 vddd vssd sg13g2_nand2_1

xs2 s2 ckb d2 vddd vssd sg13g2_nand2_1
xr2 r2 ckb db2 vddd vssd sg13g2_nand2_1
xt2 t2 s2 tb2 vddd vssd sg13g2_nand2_1
xtb2 tb2 r2 t2 vddd vssd sg13g2_nand2_1

xs3 s3 ckb d3 vddd vssd sg13g2_nand2_1
xr3 r3 ckb db3 vddd vssd sg13g2_nand2_1
xt3 t3 s3 tb3 vddd vssd sg13g2_nand2_1
xtb3 tb3 r3 t3 vddd vssd sg13g2_nand2_1

xs4 s4 ckb d4 vddd vssd sg13g2_nand2_1
xr4 r4 ckb db4 vddd vssd sg13g2_nand2_1
xt4 t4 s4 tb4 vddd vssd sg13g2_nand2_1
xtb4 tb4 r4 t4 vddd vssd sg13g2_nand2_1

xs5 s5 ckb d5 vddd vssd sg13g2_nand2_1
xr5 r5 ckb db5 vddd vssd sg13g2_nand2_1
xt5 t5 s5 tb5 vddd vssd sg13g2_nand2_1
xtb5 tb5 r5 t5 vddd vssd sg13g2_nand2_1

xs6 s6 ckb d6 vddd vssd sg13g2_nand2_1
xr6 r6 ckb db6 vddd vssd sg13g2_nand2_1
xt6 t6 s6 tb6 vddd vssd sg13g2_nand2_1
xtb6 tb6 r6 t6 vddd vssd sg13g2_nand2_1

xs7 s7 ckb d7 vddd vssd sg13g2_nand2_1
xr7 r7 ckb db7 vddd vssd sg13g2_nand2_1
xt7 t7 s7 tb7 vddd vssd sg13g2_nand2_1
xtb7 tb7 r7 t7 vddd vssd sg13g2_nand2_1

.ends flash
