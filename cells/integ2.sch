v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias} -200 190 0 0 0.4 0.4 {}
T {first stage} -200 390 0 0 0.4 0.4 {}
T {second stage and compensation} -200 590 0 0 0.4 0.4 {}
T {common-mode feedback} -200 790 0 0 0.4 0.4 {}
T {input resistors and integrating capacitors} -200 990 0 0 0.4 0.4 {}
T {trim switches} -200 1190 0 0 0.4 0.4 {}
T {reset and test bus} -200 1390 0 0 0.4 0.4 {}
T {wire load} -200 1590 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=op}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=fp}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=fn}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vgp}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vgn}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=cmo}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=cmc}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=vcm}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=ib}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=trim0}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=trim1}
C {devices/ipin.sym} -400 -120 0 0 {name=p15 lab=trim2}
C {devices/ipin.sym} -400 -100 0 0 {name=p16 lab=trim3}
C {devices/ipin.sym} -400 -80 0 0 {name=p17 lab=rst}
C {devices/ipin.sym} -400 -60 0 0 {name=p30 lab=en}
C {devices/iopin.sym} -400 -40 0 0 {name=p18 lab=vdda}
C {devices/iopin.sym} -400 -20 0 0 {name=p19 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mb l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 200 0 1 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=Mt l=4u w=56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 170 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 140 200 0 1 {name=l6 lab=ib}
C {devices/lab_pin.sym} 180 230 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 180 200 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=Mlp l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 0 {name=l9 lab=op}
C {devices/lab_pin.sym} 300 200 0 1 {name=l10 lab=nl}
C {devices/lab_pin.sym} 340 230 0 0 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 340 200 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=Mln l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l13 lab=on}
C {devices/lab_pin.sym} 460 200 0 1 {name=l14 lab=nl}
C {devices/lab_pin.sym} 500 230 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 500 200 0 0 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=Mbl l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 0 {name=l17 lab=nl}
C {devices/lab_pin.sym} 620 200 0 1 {name=l18 lab=nl}
C {devices/lab_pin.sym} 660 230 0 0 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 660 200 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Mpl l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l21 lab=nl}
C {devices/lab_pin.sym} 780 200 0 1 {name=l22 lab=pb}
C {devices/lab_pin.sym} 820 170 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 820 200 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=Mct l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 0 {name=l25 lab=ct}
C {devices/lab_pin.sym} 940 200 0 1 {name=l26 lab=ib}
C {devices/lab_pin.sym} 980 230 0 0 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 980 200 0 0 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=Mpb l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 170 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l30 lab=ib}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=Mpd l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l34 lab=pb}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.4u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l37 lab=dn}
C {devices/lab_pin.sym} -20 400 0 1 {name=l38 lab=vgp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 20 400 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 400 0 0 {name=M2 l=0.4u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 370 0 0 {name=l41 lab=dp}
C {devices/lab_pin.sym} 140 400 0 1 {name=l42 lab=vgn}
C {devices/lab_pin.sym} 180 430 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 180 400 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 430 0 0 {name=l45 lab=dn}
C {devices/lab_pin.sym} 300 400 0 1 {name=l46 lab=cmc}
C {devices/lab_pin.sym} 340 370 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 340 400 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=M4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 430 0 0 {name=l49 lab=dp}
C {devices/lab_pin.sym} 460 400 0 1 {name=l50 lab=cmc}
C {devices/lab_pin.sym} 500 370 0 0 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 500 400 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=M3f l=0.3u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 430 0 0 {name=l53 lab=dn}
C {devices/lab_pin.sym} 620 400 0 1 {name=l54 lab=pf}
C {devices/lab_pin.sym} 660 370 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 660 400 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M4f l=0.3u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l57 lab=dp}
C {devices/lab_pin.sym} 780 400 0 1 {name=l58 lab=pf}
C {devices/lab_pin.sym} 820 370 0 0 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=Mr1 l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 0 {name=l61 lab=pf}
C {devices/lab_pin.sym} 940 400 0 1 {name=l62 lab=vgp}
C {devices/lab_pin.sym} 980 430 0 0 {name=l63 lab=tail}
C {devices/lab_pin.sym} 980 400 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=Mr2 l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 370 0 0 {name=l65 lab=pf}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l66 lab=vgn}
C {devices/lab_pin.sym} 1140 430 0 0 {name=l67 lab=tail}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=Mpf l=0.3u w=0.82u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l69 lab=pf}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l70 lab=pf}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M5 l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 lab=on}
C {devices/lab_pin.sym} -20 600 0 1 {name=l74 lab=dn}
C {devices/lab_pin.sym} 20 570 0 0 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=M6 l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 630 0 0 {name=l77 lab=op}
C {devices/lab_pin.sym} 140 600 0 1 {name=l78 lab=dp}
C {devices/lab_pin.sym} 180 570 0 0 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 180 600 0 0 {name=l80 lab=vdda}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=Rzn w=1u l=4.786u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l81 lab=dn}
C {devices/lab_pin.sym} 320 630 0 0 {name=l82 lab=zn}
C {sg13g2_pr/rppd.sym} 440 600 0 0 {name=Rzp w=1u l=4.786u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 440 570 0 0 {name=l83 lab=dp}
C {devices/lab_pin.sym} 440 630 0 0 {name=l84 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 560 600 0 0 {name=Ccn model=cap_cmim w=13.112u l=13.112u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 570 0 0 {name=l85 lab=zn}
C {devices/lab_pin.sym} 560 630 0 0 {name=l86 lab=on}
C {sg13g2_pr/cap_cmim.sym} 680 600 0 0 {name=Ccp model=cap_cmim w=13.112u l=13.112u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 570 0 0 {name=l87 lab=zp}
C {devices/lab_pin.sym} 680 630 0 0 {name=l88 lab=op}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rsp w=1u l=233.28u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l89 lab=op}
C {devices/lab_pin.sym} 0 830 0 0 {name=l90 lab=sns}
C {sg13g2_pr/rppd.sym} 120 800 0 0 {name=Rsn w=1u l=233.28u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 770 0 0 {name=l91 lab=on}
C {devices/lab_pin.sym} 120 830 0 0 {name=l92 lab=sns}
C {sg13g2_pr/cap_cmim.sym} 240 800 0 0 {name=Csp model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 770 0 0 {name=l93 lab=sns}
C {devices/lab_pin.sym} 240 830 0 0 {name=l94 lab=op}
C {sg13g2_pr/cap_cmim.sym} 360 800 0 0 {name=Csn model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 770 0 0 {name=l95 lab=sns}
C {devices/lab_pin.sym} 360 830 0 0 {name=l96 lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=Mc1 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l97 lab=cmo}
C {devices/lab_pin.sym} 460 800 0 1 {name=l98 lab=sns}
C {devices/lab_pin.sym} 500 830 0 0 {name=l99 lab=ct}
C {devices/lab_pin.sym} 500 800 0 0 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=Mc2 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 0 {name=l101 lab=cmd}
C {devices/lab_pin.sym} 620 800 0 1 {name=l102 lab=vcm}
C {devices/lab_pin.sym} 660 830 0 0 {name=l103 lab=ct}
C {devices/lab_pin.sym} 660 800 0 0 {name=l104 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=Mc3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l105 lab=cmo}
C {devices/lab_pin.sym} 780 800 0 1 {name=l106 lab=cmo}
C {devices/lab_pin.sym} 820 770 0 0 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 820 800 0 0 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=Mc4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 830 0 0 {name=l109 lab=cmd}
C {devices/lab_pin.sym} 940 800 0 1 {name=l110 lab=cmd}
C {devices/lab_pin.sym} 980 770 0 0 {name=l111 lab=vdda}
C {devices/lab_pin.sym} 980 800 0 0 {name=l112 lab=vdda}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R1p w=1u l=155.429u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l113 lab=ip}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l114 lab=vgp}
C {sg13g2_pr/rppd.sym} 120 1000 0 0 {name=R1n w=1u l=155.429u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 970 0 0 {name=l115 lab=in}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l116 lab=vgn}
C {sg13g2_pr/cap_cmim.sym} 240 1000 0 0 {name=C0p model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 970 0 0 {name=l117 lab=vgp}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l118 lab=fp}
C {sg13g2_pr/cap_cmim.sym} 360 1000 0 0 {name=C0n model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 970 0 0 {name=l119 lab=vgn}
C {devices/lab_pin.sym} 360 1030 0 0 {name=l120 lab=fn}
C {sg13g2_pr/cap_cmim.sym} 480 1000 0 0 {name=C1p model=cap_cmim w=2.447u l=2.447u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 0 {name=l121 lab=bp0}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l122 lab=fp}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C1n model=cap_cmim w=2.447u l=2.447u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=l123 lab=bn0}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l124 lab=fn}
C {sg13g2_pr/cap_cmim.sym} 720 1000 0 0 {name=C2p model=cap_cmim w=3.483u l=3.483u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l125 lab=bp1}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l126 lab=fp}
C {sg13g2_pr/cap_cmim.sym} 840 1000 0 0 {name=C2n model=cap_cmim w=3.483u l=3.483u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 970 0 0 {name=l127 lab=bn1}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l128 lab=fn}
C {sg13g2_pr/cap_cmim.sym} 960 1000 0 0 {name=C3p model=cap_cmim w=4.947u l=4.947u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 970 0 0 {name=l129 lab=bp2}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l130 lab=fp}
C {sg13g2_pr/cap_cmim.sym} 1080 1000 0 0 {name=C3n model=cap_cmim w=4.947u l=4.947u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 970 0 0 {name=l131 lab=bn2}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l132 lab=fn}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C4p model=cap_cmim w=7.018u l=7.018u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l133 lab=bp3}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l134 lab=fp}
C {sg13g2_pr/cap_cmim.sym} 1320 1000 0 0 {name=C4n model=cap_cmim w=7.018u l=7.018u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l135 lab=bn3}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l136 lab=fn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MIt0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l137 lab=trimb0}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l138 lab=trim0}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l139 lab=vssa}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1200 0 0 {name=MIt0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l141 lab=trimb0}
C {devices/lab_pin.sym} 140 1200 0 1 {name=l142 lab=trim0}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l143 lab=vdda}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l144 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MIt1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 0 {name=l145 lab=trimb1}
C {devices/lab_pin.sym} 300 1200 0 1 {name=l146 lab=trim1}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l147 lab=vssa}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l148 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=MIt1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l149 lab=trimb1}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l150 lab=trim1}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l151 lab=vdda}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MIt2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l153 lab=trimb2}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l154 lab=trim2}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l155 lab=vssa}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MIt2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l157 lab=trimb2}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l158 lab=trim2}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l159 lab=vdda}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l160 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MIt3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l161 lab=trimb3}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l162 lab=trim3}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l163 lab=vssa}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l164 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1200 0 0 {name=MIt3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1230 0 0 {name=l165 lab=trimb3}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l166 lab=trim3}
C {devices/lab_pin.sym} 1140 1170 0 0 {name=l167 lab=vdda}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l168 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=MS0pn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l169 lab=bp0}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l170 lab=trim0}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l171 lab=vgp}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l172 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MS0pp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l173 lab=bp0}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l174 lab=trimb0}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l175 lab=vgp}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l176 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MS0nn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l177 lab=bn0}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l178 lab=trim0}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l179 lab=vgn}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l180 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=MS0np l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1230 0 0 {name=l181 lab=bn0}
C {devices/lab_pin.sym} 1740 1200 0 1 {name=l182 lab=trimb0}
C {devices/lab_pin.sym} 1780 1170 0 0 {name=l183 lab=vgn}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l184 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1200 0 0 {name=MS1pn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1170 0 0 {name=l185 lab=bp1}
C {devices/lab_pin.sym} 1900 1200 0 1 {name=l186 lab=trim1}
C {devices/lab_pin.sym} 1940 1230 0 0 {name=l187 lab=vgp}
C {devices/lab_pin.sym} 1940 1200 0 0 {name=l188 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1200 0 0 {name=MS1pp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l189 lab=bp1}
C {devices/lab_pin.sym} 2060 1200 0 1 {name=l190 lab=trimb1}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l191 lab=vgp}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l192 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1200 0 0 {name=MS1nn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1170 0 0 {name=l193 lab=bn1}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l194 lab=trim1}
C {devices/lab_pin.sym} 2260 1230 0 0 {name=l195 lab=vgn}
C {devices/lab_pin.sym} 2260 1200 0 0 {name=l196 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MS1np l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l197 lab=bn1}
C {devices/lab_pin.sym} 2380 1200 0 1 {name=l198 lab=trimb1}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l199 lab=vgn}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l200 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1200 0 0 {name=MS2pn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1170 0 0 {name=l201 lab=bp2}
C {devices/lab_pin.sym} 2540 1200 0 1 {name=l202 lab=trim2}
C {devices/lab_pin.sym} 2580 1230 0 0 {name=l203 lab=vgp}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l204 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1200 0 0 {name=MS2pp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 1230 0 0 {name=l205 lab=bp2}
C {devices/lab_pin.sym} 2700 1200 0 1 {name=l206 lab=trimb2}
C {devices/lab_pin.sym} 2740 1170 0 0 {name=l207 lab=vgp}
C {devices/lab_pin.sym} 2740 1200 0 0 {name=l208 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1200 0 0 {name=MS2nn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1170 0 0 {name=l209 lab=bn2}
C {devices/lab_pin.sym} 2860 1200 0 1 {name=l210 lab=trim2}
C {devices/lab_pin.sym} 2900 1230 0 0 {name=l211 lab=vgn}
C {devices/lab_pin.sym} 2900 1200 0 0 {name=l212 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 1200 0 0 {name=MS2np l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3060 1230 0 0 {name=l213 lab=bn2}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l214 lab=trimb2}
C {devices/lab_pin.sym} 3060 1170 0 0 {name=l215 lab=vgn}
C {devices/lab_pin.sym} 3060 1200 0 0 {name=l216 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=MS3pn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 1170 0 0 {name=l217 lab=bp3}
C {devices/lab_pin.sym} 3180 1200 0 1 {name=l218 lab=trim3}
C {devices/lab_pin.sym} 3220 1230 0 0 {name=l219 lab=vgp}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l220 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1200 0 0 {name=MS3pp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 1230 0 0 {name=l221 lab=bp3}
C {devices/lab_pin.sym} 3340 1200 0 1 {name=l222 lab=trimb3}
C {devices/lab_pin.sym} 3380 1170 0 0 {name=l223 lab=vgp}
C {devices/lab_pin.sym} 3380 1200 0 0 {name=l224 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 1200 0 0 {name=MS3nn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3540 1170 0 0 {name=l225 lab=bn3}
C {devices/lab_pin.sym} 3500 1200 0 1 {name=l226 lab=trim3}
C {devices/lab_pin.sym} 3540 1230 0 0 {name=l227 lab=vgn}
C {devices/lab_pin.sym} 3540 1200 0 0 {name=l228 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1200 0 0 {name=MS3np l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3700 1230 0 0 {name=l229 lab=bn3}
C {devices/lab_pin.sym} 3660 1200 0 1 {name=l230 lab=trimb3}
C {devices/lab_pin.sym} 3700 1170 0 0 {name=l231 lab=vgn}
C {devices/lab_pin.sym} 3700 1200 0 0 {name=l232 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MIrn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l233 lab=rstb}
C {devices/lab_pin.sym} -20 1400 0 1 {name=l234 lab=rst}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l235 lab=vssa}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l236 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1400 0 0 {name=MIrp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1430 0 0 {name=l237 lab=rstb}
C {devices/lab_pin.sym} 140 1400 0 1 {name=l238 lab=rst}
C {devices/lab_pin.sym} 180 1370 0 0 {name=l239 lab=vdda}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l240 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1400 0 0 {name=MRpn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 0 {name=l241 lab=fp}
C {devices/lab_pin.sym} 300 1400 0 1 {name=l242 lab=rst}
C {devices/lab_pin.sym} 340 1430 0 0 {name=l243 lab=vgp}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l244 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1400 0 0 {name=MRpp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l245 lab=fp}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l246 lab=rstb}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l247 lab=vgp}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l248 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=MRnn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1370 0 0 {name=l249 lab=fn}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l250 lab=rst}
C {devices/lab_pin.sym} 660 1430 0 0 {name=l251 lab=vgn}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l252 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MRnp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l253 lab=fn}
C {devices/lab_pin.sym} 780 1400 0 1 {name=l254 lab=rstb}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l255 lab=vgn}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l256 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=Cwop model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l257 lab=op}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l258 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 120 1600 0 0 {name=Cwon model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 120 1570 0 0 {name=l259 lab=on}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l260 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 240 1600 0 0 {name=Cwvgp model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 240 1570 0 0 {name=l261 lab=vgp}
C {devices/lab_pin.sym} 240 1630 0 0 {name=l262 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 360 1600 0 0 {name=Cwvgn model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 360 1570 0 0 {name=l263 lab=vgn}
C {devices/lab_pin.sym} 360 1630 0 0 {name=l264 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 480 1600 0 0 {name=Cwfp model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l265 lab=fp}
C {devices/lab_pin.sym} 480 1630 0 0 {name=l266 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=Cwfn model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l267 lab=fn}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l268 lab=vssa}
T {power-down} -200 1790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MIen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l901 lab=enb}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l902 lab=en}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l903 lab=vssa}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l904 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1800 0 0 {name=MIep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1830 0 0 {name=l905 lab=enb}
C {devices/lab_pin.sym} 140 1800 0 1 {name=l906 lab=en}
C {devices/lab_pin.sym} 180 1770 0 0 {name=l907 lab=vdda}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l908 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=MPdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1830 0 0 {name=l909 lab=dn}
C {devices/lab_pin.sym} 300 1800 0 1 {name=l910 lab=en}
C {devices/lab_pin.sym} 340 1770 0 0 {name=l911 lab=vdda}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l912 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1800 0 0 {name=MPdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l913 lab=dp}
C {devices/lab_pin.sym} 460 1800 0 1 {name=l914 lab=en}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l915 lab=vdda}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l916 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1800 0 0 {name=MPnl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1770 0 0 {name=l917 lab=nl}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l918 lab=enb}
C {devices/lab_pin.sym} 660 1830 0 0 {name=l919 lab=vssa}
C {devices/lab_pin.sym} 660 1800 0 0 {name=l920 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MPib l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l921 lab=ib}
C {devices/lab_pin.sym} 780 1800 0 1 {name=l922 lab=enb}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l923 lab=vssa}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l924 lab=vssa}
