v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -300 -300 0 0 {name=p6 lab=refp}
C {devices/ipin.sym} -300 -280 0 0 {name=p7 lab=refn}
C {devices/opin.sym} -300 -260 0 0 {name=p8 lab=q}
C {devices/opin.sym} -300 -240 0 0 {name=p9 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Minp l=0.22u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 lab=dl}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=vssa}
T {input pairs: w*l for offset, both pairs on one clocked tail} -60 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mrefn l=0.22u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l5 lab=dl}
C {devices/lab_pin.sym} 180 300 0 0 {name=l6 lab=refn}
C {devices/lab_pin.sym} 220 330 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 300 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Mrefp l=0.22u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l9 lab=dr}
C {devices/lab_pin.sym} 580 300 0 0 {name=l10 lab=refp}
C {devices/lab_pin.sym} 620 330 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 300 0 1 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Minn l=0.22u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l13 lab=dr}
C {devices/lab_pin.sym} 780 300 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 820 330 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 820 300 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mnl l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l17 lab=ol}
C {devices/lab_pin.sym} 180 100 0 0 {name=l18 lab=or}
C {devices/lab_pin.sym} 220 130 0 1 {name=l19 lab=dl}
C {devices/lab_pin.sym} 220 100 0 1 {name=l20 lab=vssa}
T {latch: l = 0.3u regenerates faster than minimum l at slow} 140 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mnr l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l21 lab=or}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 lab=ol}
C {devices/lab_pin.sym} 620 130 0 1 {name=l23 lab=dr}
C {devices/lab_pin.sym} 620 100 0 1 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Mpl l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l25 lab=ol}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l26 lab=or}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mpr l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l29 lab=or}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l30 lab=ol}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mrol l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l33 lab=ol}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l34 lab=ck}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l36 lab=vdda}
T {reset: ol and or only} -60 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=Mror l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l37 lab=or}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=Mtail l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 180 500 0 0 {name=l42 lab=ck}
C {devices/lab_pin.sym} 220 530 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 220 500 0 1 {name=l44 lab=vssa}
T {tail switch: with the clock switches above the pairs the summing node saw the pairs in triode and the loop oscillated} 140 545 0 0 0.25 0.25 {}
T {nand sr latch: holds q and qb while both outputs are reset high} 1140 -300 0 0 0.25 0.25 {}
T {ol and or drive the lower nmos, so their load does not depend on the stored state} 1140 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=Mpsl l=0.13u w=1.14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l49 lab=q}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l50 lab=ol}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=Mpql l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l53 lab=q}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l54 lab=qb}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Mnql l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l57 lab=q}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l58 lab=qb}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l59 lab=sl}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mnsl l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l61 lab=sl}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l62 lab=ol}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=Mpsr l=0.13u w=1.14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l65 lab=qb}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l66 lab=or}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=Mpqr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l69 lab=qb}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=Mnqr l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l73 lab=qb}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l75 lab=sr}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=Mnsr l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l77 lab=sr}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l78 lab=or}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l80 lab=vssa}
