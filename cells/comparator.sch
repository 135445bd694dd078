v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -500 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -700 -480 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -700 -460 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -700 -440 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -700 -420 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -700 -400 0 0 {name=p6 lab=refp}
C {devices/ipin.sym} -700 -380 0 0 {name=p7 lab=refn}
C {devices/opin.sym} -700 -360 0 0 {name=p8 lab=q}
C {devices/opin.sym} -700 -340 0 0 {name=p9 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 1 {name=Mpl l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=Mpr l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 1 {name=Mnl l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mnr l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -200 0 0 {name=Mrol l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -200 0 1 {name=Mror l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 lab=vdda}
C {devices/lab_pin.sym} -40 -230 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} -40 -200 0 1 {name=l4 lab=vdda}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l6 lab=vdda}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l8 lab=vdda}
C {devices/lab_pin.sym} 80 0 0 0 {name=l9 lab=vssa}
C {devices/lab_pin.sym} 320 0 0 1 {name=l10 lab=vssa}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l11 lab=ck}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l12 lab=ck}
N 80 -170 80 -140 {}
N 80 -140 80 -80 {}
N 80 -80 80 -30 {}
C {devices/lab_wire.sym} 80 -140 0 0 {name=l13 lab=ol}
N -40 -170 -40 -140 {}
N -40 -140 80 -140 {}
N 320 -170 320 -140 {}
N 320 -140 320 -120 {}
N 320 -120 320 -30 {}
C {devices/lab_wire.sym} 320 -140 0 0 {name=l14 lab=or}
N 440 -170 440 -140 {}
N 440 -140 320 -140 {}
N 120 -200 120 -120 {}
N 120 -120 120 0 {}
N 280 -200 280 -80 {}
N 280 -80 280 0 {}
N 120 -120 320 -120 {}
N 80 -80 280 -80 {}
T {latch: l = 0.3u on the nmos regenerates faster than minimum l at slow} -60 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 200 0 0 {name=Minp l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 200 0 1 {name=Mrefn l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=Mrefp l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 1 {name=Minn l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 200 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 60 200 0 0 {name=l16 lab=vssa}
C {devices/lab_pin.sym} 340 200 0 1 {name=l17 lab=vssa}
C {devices/lab_pin.sym} 500 200 0 0 {name=l18 lab=vssa}
N 80 30 80 100 {}
C {devices/lab_wire.sym} 80 100 0 0 {name=l19 lab=dl}
N -100 170 -100 100 {}
N -100 100 60 100 {}
N 60 100 80 100 {}
N 60 170 60 100 {}
N 320 30 320 100 {}
C {devices/lab_wire.sym} 320 100 0 0 {name=l20 lab=dr}
N 340 170 340 100 {}
N 340 100 320 100 {}
N 500 170 540 100 {}
N 540 100 340 100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 430 0 0 {name=Mtail l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 430 0 0 {name=l21 lab=ck}
C {devices/lab_pin.sym} 220 460 0 1 {name=l22 lab=vssa}
C {devices/lab_pin.sym} 220 430 0 1 {name=l23 lab=vssa}
N -100 230 -100 340 {}
N -100 340 60 340 {}
N 60 340 220 340 {}
N 220 340 340 340 {}
N 340 340 540 340 {}
N 540 340 500 230 {}
N 60 230 60 340 {}
N 340 230 340 340 {}
N 220 400 220 340 {}
C {devices/lab_wire.sym} 220 340 0 0 {name=l24 lab=tail}
T {input pairs: w*l for offset sigma, narrow so that qp and qn see little capacitance while ck is low} -260 500 0 0 0.25 0.25 {}
T {tail: clocked, two fingers of 8u; the pair sources rise to about 0.46 V while ck is low} -260 525 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -220 260 0 0 {name=Ccinp model=cap_cmim w=1.95u l=1.95u m=1 spiceprefix=X}
N -140 200 -220 200 {}
N -220 200 -220 230 {}
C {devices/lab_pin.sym} -220 290 0 0 {name=l25 lab=ck}
N -220 200 -220 160 {}
C {devices/lab_pin.sym} -220 160 0 0 {name=l26 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 160 260 0 0 {name=Ccrefn model=cap_cmim w=1.95u l=1.95u m=1 spiceprefix=X}
N 100 200 160 200 {}
N 160 200 160 230 {}
C {devices/lab_pin.sym} 160 290 0 1 {name=l27 lab=ck}
N 160 200 160 160 {}
C {devices/lab_pin.sym} 160 160 0 1 {name=l28 lab=refn}
C {sg13g2_pr/cap_cmim.sym} 240 260 0 0 {name=Ccrefp model=cap_cmim w=1.95u l=1.95u m=1 spiceprefix=X}
N 300 200 240 200 {}
N 240 200 240 230 {}
C {devices/lab_pin.sym} 240 290 0 0 {name=l29 lab=ck}
N 240 200 240 160 {}
C {devices/lab_pin.sym} 240 160 0 0 {name=l30 lab=refp}
C {sg13g2_pr/cap_cmim.sym} 620 260 0 0 {name=Ccinn model=cap_cmim w=1.95u l=1.95u m=1 spiceprefix=X}
N 540 200 620 200 {}
N 620 200 620 230 {}
C {devices/lab_pin.sym} 620 290 0 1 {name=l31 lab=ck}
N 620 200 620 160 {}
C {devices/lab_pin.sym} 620 160 0 1 {name=l32 lab=inn}
T {kickback capacitors: 6 ff from each input gate to ck return the charge that the channels draw at the rising edge, so both pairs decide near 0.55 V} -260 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Mpsl l=0.13u w=1.14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -200 0 1 {name=Mpql l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mnql l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=Mnsl l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -200 0 1 {name=Mpsr l=0.13u w=1.14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=Mpqr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 1 {name=Mnqr l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 120 0 1 {name=Mnsr l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l34 lab=vdda}
C {devices/lab_pin.sym} 1040 -230 0 0 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 1540 -230 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l38 lab=vdda}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 920 0 0 1 {name=l41 lab=vssa}
C {devices/lab_pin.sym} 920 120 0 1 {name=l42 lab=vssa}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l44 lab=vssa}
C {devices/lab_pin.sym} 920 150 0 1 {name=l45 lab=vssa}
C {devices/lab_pin.sym} 1540 150 0 0 {name=l46 lab=vssa}
N 920 -170 920 -120 {}
N 920 -120 920 -60 {}
N 920 -60 920 -30 {}
N 1040 -170 1040 -120 {}
N 1040 -120 920 -120 {}
N 920 30 920 90 {}
C {devices/lab_wire.sym} 920 90 0 0 {name=l47 lab=sl}
N 1540 -170 1540 -120 {}
N 1540 -120 1540 -60 {}
N 1540 -60 1540 -30 {}
N 1420 -170 1420 -120 {}
N 1420 -120 1540 -120 {}
N 1540 30 1540 90 {}
C {devices/lab_wire.sym} 1540 90 0 0 {name=l48 lab=sr}
N 1080 -200 1100 -100 {}
N 880 0 860 0 {}
N 860 0 860 -40 {}
N 860 -40 1100 -40 {}
N 1100 -40 1100 -100 {}
N 1100 -100 1340 -100 {}
N 1340 -100 1340 -160 {}
N 1340 -160 1600 -160 {}
N 1600 -160 1600 -60 {}
N 1600 -60 1540 -60 {}
N 1380 -200 1360 -200 {}
N 1360 -200 1360 -20 {}
N 1580 0 1600 0 {}
N 1600 0 1600 40 {}
N 1600 40 1360 40 {}
N 1360 40 1360 -20 {}
N 1360 -20 1140 -20 {}
N 1140 -20 1140 -60 {}
N 1140 -60 920 -60 {}
N 880 -200 820 -200 {}
N 820 -200 820 120 {}
N 820 120 880 120 {}
N 80 -80 40 -80 {}
N 40 -80 40 -260 {}
N 40 -260 700 -260 {}
N 700 -260 700 -200 {}
N 700 -200 820 -200 {}
N 1580 -200 1660 -200 {}
N 1660 -200 1660 120 {}
N 1660 120 1580 120 {}
N 440 -140 640 -140 {}
N 640 -140 640 -320 {}
N 640 -320 1660 -320 {}
N 1660 -320 1660 -200 {}
T {sr latch: nand pair, holds q and qb while ol and or are reset high} 800 -380 0 0 0.25 0.25 {}
T {ol and or drive the lower nmos, so their load does not depend on the stored state} 800 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=Mpir l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=Mnir l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 1 {name=Mfq l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=Mpil l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=Mnil l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 120 0 1 {name=Mfqb l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l50 lab=vdda}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l52 lab=vdda}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l56 lab=vssa}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l57 lab=vssa}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l58 lab=vssa}
C {devices/lab_pin.sym} 2480 150 0 0 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 2480 120 0 0 {name=l60 lab=vssa}
N 1880 -200 1860 -200 {}
N 1860 -200 1860 0 {}
N 1860 0 1880 0 {}
N 1660 -320 1860 -320 {}
N 1860 -320 1860 -200 {}
N 1920 -170 1920 -100 {}
N 1920 -100 1920 -30 {}
C {devices/lab_wire.sym} 1920 -100 0 0 {name=l61 lab=orb}
N 1920 -100 2140 -100 {}
N 2140 -100 2140 120 {}
N 2140 120 2120 120 {}
N 2280 -200 2260 -200 {}
N 2260 -200 2260 0 {}
N 2260 0 2280 0 {}
N 820 -200 820 -420 {}
N 820 -420 2260 -420 {}
N 2260 -420 2260 -200 {}
N 2320 -170 2320 -100 {}
N 2320 -100 2320 -30 {}
C {devices/lab_wire.sym} 2320 -100 0 0 {name=l62 lab=olb}
N 2320 -100 2540 -100 {}
N 2540 -100 2540 120 {}
N 2540 120 2520 120 {}
N 2080 90 2080 60 {}
N 2080 60 2040 60 {}
N 2040 60 2040 260 {}
N 2040 260 780 260 {}
N 780 260 780 -60 {}
N 780 -60 920 -60 {}
N 2480 90 2480 60 {}
N 2480 60 2440 60 {}
N 2440 60 2440 300 {}
N 2440 300 1640 300 {}
N 1640 300 1640 -60 {}
N 1640 -60 1600 -60 {}
T {or and ol through small inverters pull q and qb low without waiting for the other nand} 1800 -380 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1040 -120 0 1 {name=l63 lab=q}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l64 lab=qb}
