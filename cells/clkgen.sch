v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -220 0 1 {name=p1 lab=vddd}
C {devices/iopin.sym} -200 -190 0 1 {name=p2 lab=vssd}
C {devices/ipin.sym} -200 300 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 0 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} 1080 320 0 0 {name=p7 lab=tmode}
C {devices/opin.sym} 1600 0 0 0 {name=p5 lab=ck}
C {devices/opin.sym} 1600 500 0 0 {name=p6 lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPpd l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 lab=vddd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNpd l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vssd}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vssd}
N -200 0 -20 0 {}
N -20 -100 -20 0 {}
N -20 0 -20 100 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 240 0 {}
C {devices/lab_wire.sym} 140 0 0 0 {name=l1 lab=pd_n}
T {power-down enable} -60 180 0 0 0.25 0.25 {}
T {near minimum, static} -60 205 0 0 0.25 0.25 {}
N 240 -100 240 0 {}
N 240 0 240 100 {}
N 240 -100 280 -100 {}
N 240 100 280 100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPen l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l15 lab=vddd}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l16 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -100 0 0 {name=MPclk l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l11 lab=vddd}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l12 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNen l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 100 0 1 {name=l20 lab=vssd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNclk l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l23 lab=vssd}
C {devices/lab_pin.sym} 320 200 0 1 {name=l24 lab=vssd}
N 320 130 320 170 {}
C {devices/lab_wire.sym} 320 150 0 0 {name=l19 lab=mid}
N 320 -70 320 0 {}
N 320 0 320 70 {}
N 480 -70 480 0 {}
N 320 0 480 0 {}
N 480 0 780 0 {}
C {devices/lab_wire.sym} 640 0 0 0 {name=l9 lab=clk_n}
N -200 300 200 300 {}
N 200 300 200 200 {}
N 200 200 280 200 {}
N 200 300 400 300 {}
N 400 300 400 -100 {}
N 400 -100 440 -100 {}
T {clk drives the lower nmos, so mid stays at vssd while pd is high} 200 340 0 0 0.25 0.25 {}
T {nand 0.74u: a light load on the clk pin} 200 365 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l27 lab=vddd}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l28 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l31 lab=vssd}
C {devices/lab_pin.sym} 820 100 0 1 {name=l32 lab=vssd}
N 780 -100 780 0 {}
N 780 0 780 100 {}
N 820 -70 820 0 {}
N 820 0 820 70 {}
N 820 0 960 0 {}
N 960 0 1080 0 {}
C {devices/lab_wire.sym} 900 0 0 0 {name=l25 lab=clk_b1}
T {taper about x3 a stage} 740 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l35 lab=vddd}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l36 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l39 lab=vssd}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l40 lab=vssd}
N 1080 -100 1080 0 {}
N 1080 0 1080 100 {}
N 1120 -70 1120 0 {}
N 1120 0 1120 70 {}
N 1120 0 1380 0 {}
C {devices/lab_wire.sym} 1250 0 0 0 {name=l33 lab=ckd}
T {ckd drives only the ck buffer} 1040 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MP3 l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l43 lab=vddd}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l44 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l47 lab=vssd}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l48 lab=vssd}
N 1380 -100 1380 0 {}
N 1380 0 1380 100 {}
N 1420 -70 1420 0 {}
N 1420 0 1420 70 {}
N 1420 0 1600 0 {}
T {ck: seven comparators (about 25 ff each), ten flops and the route, about 250 ff} 1340 180 0 0 0.25 0.25 {}
T {ck is taken a stage after clk_b1 like ckb, so the retiming latches close before the comparators evaluate} 740 -260 0 0 0.25 0.25 {}
N 960 0 960 420 {}
N 960 420 960 580 {}
N 960 420 1180 420 {}
N 960 580 1180 580 {}
N 1080 320 1180 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=MPt l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l51 lab=vddd}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l52 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 420 0 0 {name=MPr l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l56 lab=vddd}
N 1220 350 1220 390 {}
C {devices/lab_wire.sym} 1220 370 0 0 {name=l49 lab=nor_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 580 0 0 {name=MNr l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l59 lab=vssd}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l60 lab=vssd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 580 0 0 {name=MNt l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 580 0 0 {name=l62 lab=tmode}
C {devices/lab_pin.sym} 1380 610 0 1 {name=l63 lab=vssd}
C {devices/lab_pin.sym} 1380 580 0 1 {name=l64 lab=vssd}
N 1220 450 1220 500 {}
N 1220 500 1220 550 {}
N 1220 500 1380 500 {}
N 1380 500 1380 550 {}
N 1380 500 1600 500 {}
T {nor pmos stacked, so 6u each} 1300 330 0 0 0.25 0.25 {}
T {ckb: seven retiming stages (14 gate inputs), held low in tmode so the retimed bits stay frozen} 1080 660 0 0 0.25 0.25 {}
