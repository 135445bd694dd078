v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {enable logic} -20 200 0 0 0.3 0.3 {}
T {constant-gm core, about 5 uA a branch, gm of the 4u/2u device follows 1/rc} -20 470 0 0 0.3 0.3 {}
T {start-up: st stays high until the core sinks through ms3} -20 770 0 0 0.3 0.3 {}
T {ib1, ib2: 10 uA each into the integrator bias diodes} -20 1070 0 0 0.3 0.3 {}
T {replica amplifier, 20 uA tail; a 12u pair so that the fast-charge tail boost can flow} -20 1370 0 0 0.3 0.3 {}
T {replica: four dac source units into rrep = 26.25k (w = 1u, same width as r1)} -20 1670 0 0 0.3 0.3 {}
T {the amplifier holds vrep = vref, so iu = vref / (4 rrep)} -20 1700 0 0 0.3 0.3 {}
T {riso separates the replica gate rpi from the dac line dbp, no dc current} -20 1730 0 0 0.3 0.3 {}
T {dbn generator: twelve source units into twelve sink units (cascoded diode)} -20 1970 0 0 0.3 0.3 {}
T {twelve units for the gm that settles the dbn line, the last line up after power-down at ss and 85 C} -20 2000 0 0 0.3 0.3 {}
T {cascode lines: dbpc about dbp - 0.2 V, dbnc about dbn + 0.25 V} -20 2270 0 0 0.3 0.3 {}
T {line parking when bias_en or dac_en is low} -20 2570 0 0 0.3 0.3 {}
T {ib1 and ib2 to vssa in power-down, so every wake starts from the same state} 1180 2570 0 0 0.3 0.3 {}
T {fast charge: amplifier tail boost and a dbn preset of four sink units} -20 2870 0 0 0.3 0.3 {}
T {the preset current comes from the core, so it is only close (within 15%), and the dbn diode finishes} -20 2900 0 0 0.3 0.3 {}
T {wire load: lines across the core to both dacs, the ladder and the integrators} -20 3170 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=bias_en}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 280 300 0 0 {name=l6 lab=bias_en}
C {devices/lab_pin.sym} 320 330 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 320 300 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MN1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 580 300 0 0 {name=l10 lab=bias_en}
C {devices/lab_pin.sym} 620 330 0 0 {name=l11 lab=doff}
C {devices/lab_pin.sym} 620 300 0 0 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MN2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 880 300 0 0 {name=l14 lab=dac_en}
C {devices/lab_pin.sym} 920 330 0 0 {name=l15 lab=doff}
C {devices/lab_pin.sym} 920 300 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l17 lab=doff}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l18 lab=bias_en}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l19 lab=dx}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l21 lab=dx}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l22 lab=dac_en}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MI2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l26 lab=doff}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l27 lab=don}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l29 lab=don}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l30 lab=doff}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MI3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l34 lab=fast_charge}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l35 lab=fcb}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l37 lab=fcb}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l38 lab=fast_charge}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=nb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MC2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 280 600 0 0 {name=l46 lab=nb}
C {devices/lab_pin.sym} 320 630 0 0 {name=l47 lab=rs}
C {devices/lab_pin.sym} 320 600 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Rcore w=1e-6 l=75e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l49 lab=rs}
C {devices/lab_pin.sym} 600 630 0 0 {name=l50 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MC3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 880 600 0 0 {name=l52 lab=pb}
C {devices/lab_pin.sym} 920 630 0 0 {name=l53 lab=pb}
C {devices/lab_pin.sym} 920 600 0 0 {name=l54 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MC4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l56 lab=pb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l58 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l60 lab=bias_en}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l61 lab=pb}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l62 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l63 lab=nb}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l64 lab=enb}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l65 lab=vssa}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l66 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l67 lab=pb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l68 lab=st}
C {devices/lab_pin.sym} 20 930 0 0 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 20 900 0 0 {name=l70 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MS2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 280 900 0 0 {name=l72 lab=enb}
C {devices/lab_pin.sym} 320 930 0 0 {name=l73 lab=st}
C {devices/lab_pin.sym} 320 900 0 0 {name=l74 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MS3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l75 lab=st}
C {devices/lab_pin.sym} 580 900 0 0 {name=l76 lab=nb}
C {devices/lab_pin.sym} 620 930 0 0 {name=l77 lab=vssa}
C {devices/lab_pin.sym} 620 900 0 0 {name=l78 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l79 lab=st}
C {devices/lab_pin.sym} 880 900 0 0 {name=l80 lab=enb}
C {devices/lab_pin.sym} 920 930 0 0 {name=l81 lab=vssa}
C {devices/lab_pin.sym} 920 900 0 0 {name=l82 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MO1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l83 lab=vdda}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l84 lab=pb}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l85 lab=ib1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l86 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MO2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l87 lab=vdda}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l88 lab=pb}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l89 lab=ib2}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l90 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MAT l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l91 lab=tail}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l92 lab=nb}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l93 lab=vssa}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l94 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MA1 l=3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l95 lab=a1}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l96 lab=vrep}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l97 lab=tail}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l98 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MA2 l=3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l99 lab=rpo}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l100 lab=vref}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l101 lab=tail}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MA3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l104 lab=a1}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l105 lab=a1}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l106 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MA4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l108 lab=a1}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l109 lab=rpo}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l110 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MR1 l=6u w=16u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l111 lab=vdda}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l112 lab=rpi}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l113 lab=r1}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l114 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MR2 l=0.5u w=5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l115 lab=r1}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l116 lab=dbpc}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l117 lab=r2}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l118 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MR3 l=0.13u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l119 lab=r2}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l120 lab=vssa}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l121 lab=vrep}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l122 lab=vdda}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=Rrep w=1e-6 l=101.9e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l123 lab=vrep}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l124 lab=vssa}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=Riso w=2e-6 l=3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l125 lab=rpi}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l126 lab=dbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MD1 l=6u w=16u ng=2 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l127 lab=vdda}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l128 lab=rpi}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l129 lab=d1}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l130 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MD2 l=0.5u w=5u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l131 lab=d1}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l132 lab=dbpc}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l133 lab=d2}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l134 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MD3 l=0.13u w=2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l135 lab=d2}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l136 lab=vssa}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l137 lab=dbn}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l138 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MD4 l=0.13u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l139 lab=dbn}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l140 lab=vdda}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l141 lab=d3}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l142 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MD5 l=0.5u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l143 lab=d3}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l144 lab=dbnc}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l145 lab=d4}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l146 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MD6 l=20u w=5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l147 lab=d4}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l148 lab=dbn}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l149 lab=vssa}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l150 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MB1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l151 lab=vdda}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l152 lab=dbpc}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l153 lab=dbpc}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l154 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l155 lab=dbpc}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l156 lab=nb}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l157 lab=vssa}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l158 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MB3 l=3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l159 lab=vdda}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l160 lab=rpi}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l161 lab=dbnc}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l162 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MB4 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l163 lab=dbnc}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l164 lab=dbnc}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l165 lab=vssa}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l166 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l167 lab=vdda}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l168 lab=don}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l169 lab=dbp}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l170 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2700 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2670 0 0 {name=l171 lab=vdda}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l172 lab=don}
C {devices/lab_pin.sym} 320 2730 0 0 {name=l173 lab=dbpc}
C {devices/lab_pin.sym} 320 2700 0 0 {name=l174 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2670 0 0 {name=l175 lab=dbnc}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l176 lab=doff}
C {devices/lab_pin.sym} 620 2730 0 0 {name=l177 lab=vssa}
C {devices/lab_pin.sym} 620 2700 0 0 {name=l178 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2700 0 0 {name=MK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2670 0 0 {name=l179 lab=dbn}
C {devices/lab_pin.sym} 880 2700 0 0 {name=l180 lab=doff}
C {devices/lab_pin.sym} 920 2730 0 0 {name=l181 lab=vssa}
C {devices/lab_pin.sym} 920 2700 0 0 {name=l182 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MF3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l183 lab=tail}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l184 lab=fast_charge}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l185 lab=f3}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l186 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=MF4 l=0.5u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l187 lab=f3}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l188 lab=nb}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l189 lab=vssa}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l190 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MF5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 0 0 {name=l191 lab=f5}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l192 lab=fast_charge}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l193 lab=vssa}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l194 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3000 0 0 {name=MF6 l=20u w=20u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2970 0 0 {name=l195 lab=dbn}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l196 lab=dbn}
C {devices/lab_pin.sym} 920 3030 0 0 {name=l197 lab=f5}
C {devices/lab_pin.sym} 920 3000 0 0 {name=l198 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MF7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l199 lab=vdda}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l200 lab=fcb}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l201 lab=f7}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l202 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=MF8 l=0.5u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2970 0 0 {name=l203 lab=f7}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l204 lab=pb}
C {devices/lab_pin.sym} 1520 3030 0 0 {name=l205 lab=dbn}
C {devices/lab_pin.sym} 1520 3000 0 0 {name=l206 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=lMK5d lab=ib1}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=lMK5g lab=enb}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=lMK5s lab=vssa}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=lMK5b lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2700 0 0 {name=MK6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2670 0 0 {name=lMK6d lab=ib2}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=lMK6g lab=enb}
C {devices/lab_pin.sym} 1520 2730 0 0 {name=lMK6s lab=vssa}
C {devices/lab_pin.sym} 1520 2700 0 0 {name=lMK6b lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=Cwdbp model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 0 3270 0 0 {name=lCwdbpa lab=dbp}
C {devices/lab_pin.sym} 0 3330 0 0 {name=lCwdbpb lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 120 3300 0 0 {name=Cwdbpc model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 120 3270 0 0 {name=lCwdbpca lab=dbpc}
C {devices/lab_pin.sym} 120 3330 0 0 {name=lCwdbpcb lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 240 3300 0 0 {name=Cwdbnc model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 240 3270 0 0 {name=lCwdbnca lab=dbnc}
C {devices/lab_pin.sym} 240 3330 0 0 {name=lCwdbncb lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 360 3300 0 0 {name=Cwdbn model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 360 3270 0 0 {name=lCwdbna lab=dbn}
C {devices/lab_pin.sym} 360 3330 0 0 {name=lCwdbnb lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 480 3300 0 0 {name=Cwib1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 480 3270 0 0 {name=lCwib1a lab=ib1}
C {devices/lab_pin.sym} 480 3330 0 0 {name=lCwib1b lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 3300 0 0 {name=Cwib2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 600 3270 0 0 {name=lCwib2a lab=ib2}
C {devices/lab_pin.sym} 600 3330 0 0 {name=lCwib2b lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 720 3300 0 0 {name=Cwvref model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 720 3270 0 0 {name=lCwvrefa lab=vref}
C {devices/lab_pin.sym} 720 3330 0 0 {name=lCwvrefb lab=vssa}
