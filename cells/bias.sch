v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=bias_en}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=fast_charge}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=dac_en}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=ib1}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=ib2}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=dbp}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=dbpc}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=dbnc}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=dbn}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=rpo}
C {devices/iopin.sym} -400 -340 0 0 {name=p14 lab=rpi}
T {enable logic} -20 200 0 0 0.3 0.3 {}
T {minimum gates, static lines} -20 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 20 460 0 1 {name=l8 lab=vssa}
N -20 300 -20 380 {}
N -20 380 -20 460 {}
N -120 380 -20 380 {}
C {devices/lab_pin.sym} -120 380 0 0 {name=l2 lab=bias_en}
N 20 330 20 380 {}
N 20 380 20 430 {}
N 20 380 100 380 {}
C {devices/lab_pin.sym} 100 380 0 1 {name=l3 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MN1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 320 300 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=MN2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 480 300 0 1 {name=l16 lab=vdda}
C {devices/lab_pin.sym} 440 300 0 0 {name=l14 lab=dac_en}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 460 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 560 0 0 {name=MN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 590 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 320 560 0 1 {name=l24 lab=vssa}
N 200 560 280 560 {}
C {devices/lab_pin.sym} 200 560 0 0 {name=l22 lab=dac_en}
N 240 300 280 300 {}
N 240 300 240 380 {}
N 240 380 240 460 {}
N 240 460 280 460 {}
N 200 380 240 380 {}
C {devices/lab_pin.sym} 200 380 0 0 {name=l10 lab=bias_en}
N 320 330 320 380 {}
N 320 380 320 430 {}
N 480 330 480 380 {}
N 320 380 480 380 {}
N 480 380 580 380 {}
C {devices/lab_wire.sym} 530 380 0 0 {name=l11 lab=doff}
N 320 490 320 530 {}
C {devices/lab_wire.sym} 320 510 0 0 {name=l19 lab=dx}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MI2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 620 300 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 620 460 0 1 {name=l32 lab=vssa}
N 580 300 580 380 {}
N 580 380 580 460 {}
N 620 330 620 380 {}
N 620 380 620 430 {}
N 620 380 700 380 {}
C {devices/lab_pin.sym} 700 380 0 1 {name=l27 lab=don}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MI3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 460 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 1020 460 0 1 {name=l40 lab=vssa}
N 980 300 980 380 {}
N 980 380 980 460 {}
N 880 380 980 380 {}
C {devices/lab_pin.sym} 880 380 0 0 {name=l34 lab=fast_charge}
N 1020 330 1020 380 {}
N 1020 380 1020 430 {}
N 1020 380 1100 380 {}
C {devices/lab_pin.sym} 1100 380 0 1 {name=l35 lab=fcb}
T {constant-gm core, about 5 uA a branch, gm of the 4u/2u device follows 1/rc} -160 630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 760 0 1 {name=MC3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 730 0 0 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 280 760 0 0 {name=l54 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 760 0 0 {name=MC4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 1 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 420 760 0 1 {name=l58 lab=vdda}
N 320 760 350 760 {}
N 350 760 380 760 {}
N 350 760 350 820 {}
N 280 790 280 820 {}
N 280 820 350 820 {}
N 280 820 280 890 {}
N 350 700 350 760 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 920 0 1 {name=MC2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 920 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 950 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 420 920 0 1 {name=l44 lab=vssa}
N 420 790 420 860 {}
N 420 860 420 890 {}
N 320 920 350 920 {}
N 350 920 380 920 {}
N 350 920 350 860 {}
N 350 860 420 860 {}
N 420 860 520 860 {}
C {devices/lab_wire.sym} 470 860 0 0 {name=l41 lab=nb}
C {sg13g2_pr/rppd.sym} 280 1010 0 0 {name=Rcore w=1e-6 l=75e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l50 lab=vssa}
N 280 950 280 980 {}
C {devices/lab_wire.sym} 280 965 0 0 {name=l47 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 760 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 730 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 180 760 0 1 {name=l62 lab=vdda}
C {devices/lab_pin.sym} 140 760 0 0 {name=l60 lab=bias_en}
N 180 790 180 820 {}
N 180 820 280 820 {}
C {devices/lab_wire.sym} 230 820 0 0 {name=l45 lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 920 0 1 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 950 0 0 {name=l65 lab=vssa}
C {devices/lab_pin.sym} 520 920 0 0 {name=l66 lab=vssa}
C {devices/lab_pin.sym} 560 920 0 1 {name=l64 lab=enb}
N 520 860 520 890 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 920 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 950 0 1 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 180 920 0 1 {name=l70 lab=vssa}
N 180 820 180 890 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=MS2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 1 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 20 820 0 1 {name=l74 lab=vdda}
C {devices/lab_pin.sym} -20 820 0 0 {name=l72 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MS3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l77 lab=vssa}
C {devices/lab_pin.sym} 20 960 0 1 {name=l78 lab=vssa}
C {devices/lab_pin.sym} -20 960 0 0 {name=l76 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 960 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 990 0 1 {name=l81 lab=vssa}
C {devices/lab_pin.sym} -120 960 0 1 {name=l82 lab=vssa}
C {devices/lab_pin.sym} -160 960 0 0 {name=l80 lab=enb}
N 20 850 20 890 {}
N 20 890 20 930 {}
N -120 930 -120 890 {}
N -120 890 20 890 {}
N 20 890 100 890 {}
N 100 890 100 920 {}
N 100 920 140 920 {}
C {devices/lab_wire.sym} 60 890 0 0 {name=l67 lab=st}
T {start-up: st stays high until the core sinks through ms3} -200 1080 0 0 0.3 0.3 {}
T {MC3, MC4 8/2: equal mirror; Rcore 75 um rppd sets the branch current with MC2} -200 1110 0 0 0.25 0.25 {}
T {MCP, MCN 1/0.13 hold pb high and nb low while off; MS2 0.5/4 a weak pull-up, MS4 holds st low while off} -200 1135 0 0 0.25 0.25 {}
T {ib1, ib2: 10 uA each into the integrator bias diodes} 680 630 0 0 0.3 0.3 {}
T {MO1, MO2 16/2, twice MC3} 680 660 0 0 0.25 0.25 {}
N 350 700 680 700 {}
N 680 700 840 700 {}
N 680 700 680 760 {}
N 680 760 700 760 {}
N 840 700 840 760 {}
N 840 760 860 760 {}
C {devices/lab_wire.sym} 520 700 0 0 {name=l52 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 760 0 0 {name=MO1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 730 0 1 {name=l83 lab=vdda}
C {devices/lab_pin.sym} 740 760 0 1 {name=l86 lab=vdda}
N 740 790 740 830 {}
N 740 830 740 890 {}
N 740 830 780 830 {}
C {devices/lab_wire.sym} 740 810 0 0 {name=l85 lab=ib1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 920 0 0 {name=MK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 920 0 0 {name=lMK5g lab=enb}
C {devices/lab_pin.sym} 740 950 0 1 {name=lMK5s lab=vssa}
C {devices/lab_pin.sym} 740 920 0 1 {name=lMK5b lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 780 860 0 0 {name=Cwib1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 780 890 0 1 {name=lCwib1b lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 760 0 0 {name=MO2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 730 0 1 {name=l87 lab=vdda}
C {devices/lab_pin.sym} 900 760 0 1 {name=l90 lab=vdda}
N 900 790 900 830 {}
N 900 830 900 890 {}
N 900 830 940 830 {}
C {devices/lab_wire.sym} 900 810 0 0 {name=l89 lab=ib2}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 920 0 0 {name=MK6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 920 0 0 {name=lMK6g lab=enb}
C {devices/lab_pin.sym} 900 950 0 1 {name=lMK6s lab=vssa}
C {devices/lab_pin.sym} 900 920 0 1 {name=lMK6b lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 940 860 0 0 {name=Cwib2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 940 890 0 1 {name=lCwib2b lab=vssa}
T {ib1 and ib2 to vssa in power-down, so every wake starts from the same state} 680 1000 0 0 0.3 0.3 {}
T {wire load} 960 840 0 0 0.25 0.25 {}
T {replica amplifier, 20 uA tail; a 12u pair so that the fast-charge tail boost can flow} -200 1200 0 0 0.3 0.3 {}
T {MAT 16/2 is four times MC1; mirror loads MA3, MA4 8/1} -200 1230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1300 0 1 {name=MA3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l106 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MA4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l110 lab=vdda}
N 360 1300 380 1300 {}
N 380 1300 400 1300 {}
N 380 1300 380 1360 {}
N 320 1330 320 1360 {}
N 320 1360 380 1360 {}
N 320 1360 320 1430 {}
C {devices/lab_wire.sym} 320 1395 0 0 {name=l95 lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1460 0 0 {name=MA1 l=3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1460 0 1 {name=l98 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1460 0 1 {name=MA2 l=3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1460 0 0 {name=l102 lab=vssa}
N 440 1330 440 1380 {}
N 440 1380 440 1430 {}
N 440 1380 560 1380 {}
C {devices/lab_pin.sym} 560 1380 0 1 {name=l99 lab=rpo}
N 320 1490 320 1520 {}
N 320 1520 380 1520 {}
N 380 1520 440 1520 {}
N 440 1520 440 1490 {}
N 380 1520 380 1550 {}
C {devices/lab_wire.sym} 410 1520 0 0 {name=l91 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1580 0 0 {name=MAT l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1580 0 0 {name=l92 lab=nb}
C {devices/lab_pin.sym} 380 1610 0 1 {name=l93 lab=vssa}
C {devices/lab_pin.sym} 380 1580 0 1 {name=l94 lab=vssa}
N 480 1460 520 1460 {}
N 520 1460 560 1460 {}
C {devices/lab_pin.sym} 560 1460 0 1 {name=l100 lab=vref}
C {sg13g2_pr/cap_cpara.sym} 520 1490 0 0 {name=Cwvref model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 520 1520 0 1 {name=lCwvrefb lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1300 0 0 {name=MR1 l=6u w=16u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 1270 0 1 {name=l111 lab=vdda}
C {devices/lab_pin.sym} -100 1300 0 1 {name=l114 lab=vdda}
C {devices/lab_pin.sym} -140 1300 0 0 {name=l112 lab=rpi}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1400 0 0 {name=MR2 l=0.5u w=5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 1400 0 1 {name=l118 lab=vdda}
C {devices/lab_pin.sym} -140 1400 0 0 {name=l116 lab=dbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1500 0 0 {name=MR3 l=0.13u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 1500 0 1 {name=l122 lab=vdda}
C {devices/lab_pin.sym} -140 1500 0 0 {name=l120 lab=vssa}
N -100 1330 -100 1370 {}
C {devices/lab_wire.sym} -100 1350 0 0 {name=l113 lab=r1}
N -100 1430 -100 1470 {}
C {devices/lab_wire.sym} -100 1450 0 0 {name=l117 lab=r2}
N -100 1530 -100 1550 {}
N -100 1550 -100 1570 {}
N -100 1550 200 1550 {}
N 200 1550 200 1460 {}
N 200 1460 280 1460 {}
C {devices/lab_wire.sym} 60 1550 0 0 {name=l121 lab=vrep}
C {sg13g2_pr/rppd.sym} -100 1600 0 0 {name=Rrep w=1e-6 l=101.9e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 1630 0 0 {name=l124 lab=vssa}
T {replica: four dac source units into rrep = 26.25k (w = 1u, same width as r1)} -200 1680 0 0 0.3 0.3 {}
T {the amplifier holds vrep = vref, so iu = vref / (4 rrep)} -200 1710 0 0 0.3 0.3 {}
T {riso separates the replica gate rpi from the dac line dbp, no dc current} -200 1740 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 640 1460 0 0 {name=Riso w=2e-6 l=3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 1430 0 1 {name=l125 lab=rpi}
N 640 1490 640 1520 {}
N 640 1520 820 1520 {}
N 820 1520 880 1520 {}
C {devices/lab_wire.sym} 720 1520 0 0 {name=l126 lab=dbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1460 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l167 lab=vdda}
C {devices/lab_pin.sym} 820 1460 0 1 {name=l170 lab=vdda}
C {devices/lab_pin.sym} 780 1460 0 0 {name=l168 lab=don}
N 820 1490 820 1520 {}
C {sg13g2_pr/cap_cpara.sym} 880 1550 0 0 {name=Cwdbp model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 880 1580 0 1 {name=lCwdbpb lab=vssa}
T {dbn generator: twelve source units into twelve sink units (cascoded diode)} 1000 1880 0 0 0.3 0.3 {}
T {twelve units for the gm that settles the dbn line, the last line up after power-down at ss and 85 C} 1000 1910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MD1 l=6u w=16u ng=2 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l127 lab=vdda}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l130 lab=vdda}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l128 lab=rpi}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=MD2 l=0.5u w=5u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l134 lab=vdda}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l132 lab=dbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1500 0 0 {name=MD3 l=0.13u w=2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l138 lab=vdda}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l136 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=MD4 l=0.13u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l142 lab=vssa}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l140 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1700 0 0 {name=MD5 l=0.5u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1700 0 1 {name=l146 lab=vssa}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l144 lab=dbnc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1800 0 1 {name=MD6 l=20u w=5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1830 0 0 {name=l149 lab=vssa}
C {devices/lab_pin.sym} 1120 1800 0 0 {name=l150 lab=vssa}
N 1120 1330 1120 1370 {}
C {devices/lab_wire.sym} 1120 1350 0 0 {name=l129 lab=d1}
N 1120 1430 1120 1470 {}
C {devices/lab_wire.sym} 1120 1450 0 0 {name=l133 lab=d2}
N 1120 1530 1120 1550 {}
N 1120 1550 1120 1570 {}
N 1120 1630 1120 1670 {}
C {devices/lab_wire.sym} 1120 1650 0 0 {name=l141 lab=d3}
N 1120 1730 1120 1770 {}
C {devices/lab_wire.sym} 1120 1750 0 0 {name=l145 lab=d4}
N 1120 1550 1200 1550 {}
N 1200 1550 1200 1800 {}
N 1200 1800 1160 1800 {}
N 1200 1550 1300 1550 {}
N 1300 1550 1380 1550 {}
C {devices/lab_wire.sym} 1250 1550 0 0 {name=l137 lab=dbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1620 0 0 {name=MK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1650 0 1 {name=l181 lab=vssa}
C {devices/lab_pin.sym} 1300 1620 0 1 {name=l182 lab=vssa}
C {devices/lab_pin.sym} 1260 1620 0 0 {name=l180 lab=doff}
N 1300 1550 1300 1590 {}
C {sg13g2_pr/cap_cpara.sym} 1380 1580 0 0 {name=Cwdbn model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 1380 1610 0 1 {name=lCwdbnb lab=vssa}
T {cascode lines: dbpc about dbp - 0.2 V, dbnc about dbn + 0.25 V} 1300 1180 0 0 0.3 0.3 {}
T {MB2 4/2 mirrors the core into the long diode MB1 1/2; MB3 8/3 from rpi into the long diode MB4 0.5/5} 1300 1210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1300 0 1 {name=MB1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l151 lab=vdda}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l154 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1420 0 1 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1450 0 0 {name=l157 lab=vssa}
C {devices/lab_pin.sym} 1320 1420 0 0 {name=l158 lab=vssa}
C {devices/lab_pin.sym} 1360 1420 0 1 {name=l156 lab=nb}
N 1360 1300 1360 1360 {}
N 1320 1330 1320 1360 {}
N 1320 1360 1320 1390 {}
N 1320 1360 1360 1360 {}
N 1360 1360 1460 1360 {}
N 1460 1360 1540 1360 {}
C {devices/lab_wire.sym} 1410 1360 0 0 {name=l153 lab=dbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1300 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l171 lab=vdda}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l174 lab=vdda}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l172 lab=don}
N 1460 1330 1460 1360 {}
C {sg13g2_pr/cap_cpara.sym} 1540 1390 0 0 {name=Cwdbpc model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 1540 1420 0 1 {name=lCwdbpcb lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1300 0 0 {name=MB3 l=3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 1270 0 1 {name=l159 lab=vdda}
C {devices/lab_pin.sym} 1680 1300 0 1 {name=l162 lab=vdda}
C {devices/lab_pin.sym} 1640 1300 0 0 {name=l160 lab=rpi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1420 0 1 {name=MB4 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 1450 0 0 {name=l165 lab=vssa}
C {devices/lab_pin.sym} 1680 1420 0 0 {name=l166 lab=vssa}
N 1680 1330 1680 1360 {}
N 1680 1360 1680 1390 {}
N 1720 1420 1720 1360 {}
N 1680 1360 1720 1360 {}
N 1720 1360 1820 1360 {}
N 1820 1360 1900 1360 {}
C {devices/lab_wire.sym} 1770 1360 0 0 {name=l161 lab=dbnc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1420 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1450 0 1 {name=l177 lab=vssa}
C {devices/lab_pin.sym} 1820 1420 0 1 {name=l178 lab=vssa}
C {devices/lab_pin.sym} 1780 1420 0 0 {name=l176 lab=doff}
N 1820 1360 1820 1390 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1390 0 0 {name=Cwdbnc model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 1900 1420 0 1 {name=lCwdbncb lab=vssa}
T {line parking when bias_en or dac_en is low} 1300 1490 0 0 0.3 0.3 {}
T {park switches MK1 to MK6 1/0.13} 1300 1520 0 0 0.25 0.25 {}
T {wire load: lines across the core to both dacs, the ladder and the integrators} 1300 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MF3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l184 lab=fast_charge}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l186 lab=vssa}
N 20 2070 20 2040 {}
C {devices/lab_pin.sym} 20 2040 0 1 {name=l183 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MF4 l=0.5u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l188 lab=nb}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l189 lab=vssa}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l190 lab=vssa}
N 20 2130 20 2170 {}
C {devices/lab_wire.sym} 20 2150 0 0 {name=l185 lab=f3}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=MF7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l199 lab=vdda}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l202 lab=vdda}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l200 lab=fcb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MF8 l=0.5u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2100 0 1 {name=l206 lab=vdda}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l204 lab=pb}
N 320 2030 320 2070 {}
C {devices/lab_wire.sym} 320 2050 0 0 {name=l201 lab=f7}
N 320 2130 320 2160 {}
N 320 2160 320 2190 {}
N 280 2220 250 2220 {}
N 250 2220 250 2160 {}
N 250 2160 320 2160 {}
N 320 2160 420 2160 {}
C {devices/lab_pin.sym} 420 2160 0 1 {name=l205 lab=dbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2220 0 0 {name=MF6 l=20u w=20u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2220 0 1 {name=l198 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2320 0 0 {name=MF5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2320 0 0 {name=l192 lab=fast_charge}
C {devices/lab_pin.sym} 320 2350 0 1 {name=l193 lab=vssa}
C {devices/lab_pin.sym} 320 2320 0 1 {name=l194 lab=vssa}
N 320 2250 320 2290 {}
C {devices/lab_wire.sym} 320 2270 0 0 {name=l191 lab=f5}
T {fast charge: amplifier tail boost and a dbn preset of four sink units} -200 2420 0 0 0.3 0.3 {}
T {the preset current comes from the core, so it is only close (within 15%), and the dbn diode finishes} -200 2450 0 0 0.3 0.3 {}
T {MF4 40/0.5 behind MF3 4/0.13 adds tail current, MF8 14/0.5 takes it from pb, MF6 20/20 is four sink units} -200 2480 0 0 0.25 0.25 {}
