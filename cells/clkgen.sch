v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=vssd}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} -300 -180 0 0 {name=p7 lab=tmode}
C {devices/opin.sym} -300 -220 0 0 {name=p5 lab=ck}
C {devices/opin.sym} -300 -200 0 0 {name=p6 lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPpd l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 lab=pd_n}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 lab=vddd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNpd l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=pd_n}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vssd}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vssd}
T {power-down enable} -60 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPclk l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l9 lab=clk_n}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l11 lab=vddd}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l12 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPen l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l13 lab=clk_n}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l14 lab=pd_n}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l15 lab=vddd}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l16 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNen l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l17 lab=clk_n}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 lab=pd_n}
C {devices/lab_pin.sym} 320 130 0 1 {name=l19 lab=mid}
C {devices/lab_pin.sym} 320 100 0 1 {name=l20 lab=vssd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNclk l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l21 lab=mid}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 320 330 0 1 {name=l23 lab=vssd}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 lab=vssd}
T {clk drives the lower nmos, so mid stays at vssd while pd is high} 240 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l25 lab=clk_b1}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l26 lab=clk_n}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l27 lab=vddd}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l28 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l29 lab=clk_b1}
C {devices/lab_pin.sym} 780 100 0 0 {name=l30 lab=clk_n}
C {devices/lab_pin.sym} 820 130 0 1 {name=l31 lab=vssd}
C {devices/lab_pin.sym} 820 100 0 1 {name=l32 lab=vssd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l33 lab=ckd}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l34 lab=clk_b1}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l35 lab=vddd}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l36 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l37 lab=ckd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l38 lab=clk_b1}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l39 lab=vssd}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l40 lab=vssd}
T {ckd drives only the ck buffer} 1040 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MP3 l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l41 lab=ck}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l42 lab=ckd}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l43 lab=vddd}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l44 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l45 lab=ck}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l46 lab=ckd}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l47 lab=vssd}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l48 lab=vssd}
T {ck: seven comparators (about 25 ff each), ten flops and the route, about 250 ff} 1340 180 0 0 0.25 0.25 {}
T {ck is taken a stage after clk_b1 like ckb, so the retiming latches close before the comparators evaluate} 800 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MPt l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l49 lab=nor_mid}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l50 lab=tmode}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l51 lab=vddd}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l52 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MPr l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l53 lab=ckb}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l54 lab=clk_b1}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l55 lab=nor_mid}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l56 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNr l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l57 lab=ckb}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l58 lab=clk_b1}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l59 lab=vssd}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l60 lab=vssd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MNt l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l61 lab=ckb}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l62 lab=tmode}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l63 lab=vssd}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l64 lab=vssd}
T {ckb: seven retiming stages (14 gate inputs), held low in tmode so the retimed bits stay frozen} 1640 180 0 0 0.25 0.25 {}
