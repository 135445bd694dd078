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
C {devices/ipin.sym} 1880 320 0 0 {name=p7 lab=tmode}
C {devices/opin.sym} 2400 0 0 0 {name=p5 lab=ck}
C {devices/opin.sym} 2400 500 0 0 {name=p6 lab=ckb}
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
C {devices/lab_wire.sym} 140 0 0 0 {name=l1 lab=pd_n}
T {power-down enable} -60 180 0 0 0.25 0.25 {}
T {near minimum, static} -60 205 0 0 0.25 0.25 {}
N 20 0 340 0 {}
N 340 0 340 -200 {}
N 340 -200 380 -200 {}
N 340 0 340 200 {}
N 340 200 380 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPlin l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l65 lab=vddd}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l66 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -100 0 1 {name=MPlck l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l67 lab=vddd}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l68 lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 1 {name=MNlck l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 100 0 0 {name=l69 lab=vssd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNlin l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l70 lab=vssd}
C {devices/lab_pin.sym} 420 200 0 1 {name=l71 lab=vssd}
N 420 -170 420 -130 {}
C {devices/lab_wire.sym} 420 -150 0 0 {name=l72 lab=pass_p}
N 420 -70 420 0 {}
N 420 0 420 70 {}
N 420 130 420 170 {}
C {devices/lab_wire.sym} 420 150 0 0 {name=l73 lab=pass_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -520 0 0 {name=MPcinv l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -550 0 1 {name=l74 lab=vddd}
C {devices/lab_pin.sym} 460 -520 0 1 {name=l75 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -400 0 0 {name=MNcinv l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l76 lab=vssd}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l77 lab=vssd}
N 420 -520 400 -520 {}
N 400 -520 400 -400 {}
N 400 -400 420 -400 {}
C {devices/lab_pin.sym} 400 -520 0 0 {name=l78 lab=clk}
N 460 -490 460 -460 {}
N 460 -460 460 -430 {}
N 460 -460 520 -460 {}
C {devices/lab_wire.sym} 490 -460 0 0 {name=l79 lab=clk_inv}
N 520 -460 520 -100 {}
N 520 -100 520 100 {}
N 520 -100 580 -100 {}
N 520 100 460 100 {}
N 420 0 620 0 {}
C {devices/lab_wire.sym} 570 0 0 0 {name=l80 lab=en_n}
N 620 -70 620 0 {}
N 620 0 620 70 {}
N 620 0 740 0 {}
N 740 0 740 -100 {}
N 740 -100 780 -100 {}
N 740 0 740 100 {}
N 740 100 780 100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 1 {name=MPkeep l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l81 lab=vddd}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l82 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPkck l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l83 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNkck l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 100 0 1 {name=l84 lab=vssd}
C {devices/lab_pin.sym} 580 100 0 0 {name=l85 lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 1 {name=MNkeep l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l86 lab=vssd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l87 lab=vssd}
N 620 -170 620 -130 {}
C {devices/lab_wire.sym} 620 -150 0 0 {name=l88 lab=keep_p}
N 620 130 620 170 {}
C {devices/lab_wire.sym} 620 150 0 0 {name=l89 lab=keep_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPlout l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l90 lab=vddd}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l91 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNlout l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l92 lab=vssd}
C {devices/lab_pin.sym} 820 100 0 1 {name=l93 lab=vssd}
N 820 -70 820 0 {}
N 820 0 820 70 {}
N 820 0 900 0 {}
N 900 0 1040 0 {}
C {devices/lab_wire.sym} 970 0 0 0 {name=l94 lab=en}
N 900 0 900 -260 {}
N 900 -260 700 -260 {}
N 700 -260 700 -200 {}
N 700 -200 660 -200 {}
N 900 0 900 260 {}
N 900 260 700 260 {}
N 700 260 700 200 {}
N 700 200 660 200 {}
T {enable latch, open while clk is low} 340 -660 0 0 0.25 0.25 {}
T {a pd edge in the high phase then neither starts nor cuts a ck pulse} 340 -635 0 0 0.25 0.25 {}
T {latch near minimum, it drives only the nand enable} 340 330 0 0 0.25 0.25 {}
T {clock inverter near minimum, a light load on the clk pin} 340 355 0 0 0.25 0.25 {}
N 1040 -100 1040 0 {}
N 1040 0 1040 100 {}
N 1040 -100 1080 -100 {}
N 1040 100 1080 100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPen l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l15 lab=vddd}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l16 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -100 0 0 {name=MPclk l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -130 0 1 {name=l11 lab=vddd}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l12 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNen l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l20 lab=vssd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNclk l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l23 lab=vssd}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l24 lab=vssd}
N 1120 130 1120 170 {}
C {devices/lab_wire.sym} 1120 150 0 0 {name=l19 lab=mid}
N 1120 -70 1120 0 {}
N 1120 0 1120 70 {}
N 1280 -70 1280 0 {}
N 1120 0 1280 0 {}
N 1280 0 1580 0 {}
C {devices/lab_wire.sym} 1440 0 0 0 {name=l9 lab=clk_n}
N -200 300 1000 300 {}
N 1000 300 1000 200 {}
N 1000 200 1080 200 {}
N 1000 300 1200 300 {}
N 1200 300 1200 -100 {}
N 1200 -100 1240 -100 {}
T {clk drives the lower nmos, so mid stays at vssd while pd is high} 1000 340 0 0 0.25 0.25 {}
T {nand 0.74u: a light load on the clk pin} 1000 365 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MP1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l27 lab=vddd}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l28 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l31 lab=vssd}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l32 lab=vssd}
N 1580 -100 1580 0 {}
N 1580 0 1580 100 {}
N 1620 -70 1620 0 {}
N 1620 0 1620 70 {}
N 1620 0 1760 0 {}
N 1760 0 1880 0 {}
C {devices/lab_wire.sym} 1700 0 0 0 {name=l25 lab=clk_b1}
T {taper about x3 a stage} 1540 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l35 lab=vddd}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l36 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l39 lab=vssd}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l40 lab=vssd}
N 1880 -100 1880 0 {}
N 1880 0 1880 100 {}
N 1920 -70 1920 0 {}
N 1920 0 1920 70 {}
N 1920 0 2180 0 {}
C {devices/lab_wire.sym} 2050 0 0 0 {name=l33 lab=ckd}
T {ckd drives only the ck buffer} 1840 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MP3 l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l43 lab=vddd}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l44 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MN3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l47 lab=vssd}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l48 lab=vssd}
N 2180 -100 2180 0 {}
N 2180 0 2180 100 {}
N 2220 -70 2220 0 {}
N 2220 0 2220 70 {}
N 2220 0 2400 0 {}
T {ck: seven comparators (about 25 ff each), ten flops and the route, about 250 ff} 2140 180 0 0 0.25 0.25 {}
T {ck is taken a stage after clk_b1 like ckb, so the retiming latches close before the comparators evaluate} 1540 -260 0 0 0.25 0.25 {}
N 1760 0 1760 420 {}
N 1760 420 1760 580 {}
N 1760 420 1980 420 {}
N 1760 580 1980 580 {}
N 1880 320 1980 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=MPt l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l51 lab=vddd}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l52 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 420 0 0 {name=MPr l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l56 lab=vddd}
N 2020 350 2020 390 {}
C {devices/lab_wire.sym} 2020 370 0 0 {name=l49 lab=nor_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 580 0 0 {name=MNr l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 610 0 1 {name=l59 lab=vssd}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l60 lab=vssd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 580 0 0 {name=MNt l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 580 0 0 {name=l62 lab=tmode}
C {devices/lab_pin.sym} 2180 610 0 1 {name=l63 lab=vssd}
C {devices/lab_pin.sym} 2180 580 0 1 {name=l64 lab=vssd}
N 2020 450 2020 500 {}
N 2020 500 2020 550 {}
N 2020 500 2180 500 {}
N 2180 500 2180 550 {}
N 2180 500 2400 500 {}
T {nor pmos stacked, so 6u each} 2100 330 0 0 0.25 0.25 {}
T {ckb: seven retiming stages (14 gate inputs), held low in tmode so the retimed bits stay frozen} 1880 660 0 0 0.25 0.25 {}
