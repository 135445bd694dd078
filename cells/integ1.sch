v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1700 -600 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -1700 -580 0 0 {name=p2 lab=in}
C {devices/opin.sym} -1700 -560 0 0 {name=p3 lab=op}
C {devices/opin.sym} -1700 -540 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -1700 -520 0 0 {name=p5 lab=fp}
C {devices/iopin.sym} -1700 -500 0 0 {name=p6 lab=fn}
C {devices/iopin.sym} -1700 -480 0 0 {name=p7 lab=vgp}
C {devices/iopin.sym} -1700 -460 0 0 {name=p8 lab=vgn}
C {devices/opin.sym} -1700 -440 0 0 {name=p9 lab=cmo}
C {devices/ipin.sym} -1700 -420 0 0 {name=p10 lab=cmc}
C {devices/ipin.sym} -1700 -400 0 0 {name=p11 lab=vcm}
C {devices/iopin.sym} -1700 -380 0 0 {name=p12 lab=ib}
C {devices/ipin.sym} -1700 -360 0 0 {name=p13 lab=trim0}
C {devices/ipin.sym} -1700 -340 0 0 {name=p14 lab=trim1}
C {devices/ipin.sym} -1700 -320 0 0 {name=p15 lab=trim2}
C {devices/ipin.sym} -1700 -300 0 0 {name=p16 lab=trim3}
C {devices/ipin.sym} -1700 -280 0 0 {name=p17 lab=rst}
C {devices/ipin.sym} -1700 -260 0 0 {name=p18 lab=tsel}
C {devices/iopin.sym} -1700 -240 0 0 {name=p19 lab=atp}
C {devices/iopin.sym} -1700 -220 0 0 {name=p20 lab=atn}
C {devices/ipin.sym} -1700 -200 0 0 {name=p30 lab=en}
C {devices/iopin.sym} -1700 -180 0 0 {name=p21 lab=vdda}
C {devices/iopin.sym} -1700 -160 0 0 {name=p22 lab=vssa}
T {ports} -1700 -660 0 0 0.4 0.4 {}
T {first stage: M1, M2 32/0.4, drawn as the input quad, set the loop UGB with Cc and the offset by their area;} 480 60 0 0 0.3 0.3 {}
T {loads M3, M4 on the common-mode loop, M3f, M4f from the replica; tail Mt 136/4 mirrors ib x17, long for output resistance} 480 85 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M1 l=0.4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 400 0 0 {name=l1 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 400 0 1 {name=M2 l=0.4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 400 0 1 {name=l2 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 520 0 0 {name=Mt l=4u w=136u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 520 0 0 {name=l3 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 1 {name=Mb l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 1 {name=l4 lab=vssa}
N 660 430 660 460 {}
N 660 460 700 460 {}
N 700 460 740 460 {}
N 740 460 740 430 {}
N 700 490 700 460 {}
C {devices/lab_wire.sym} 700 460 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 700 550 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} 540 550 0 0 {name=l7 lab=vssa}
N 580 520 600 520 {}
N 600 520 660 520 {}
N 540 490 540 470 {}
N 540 470 600 470 {}
N 600 470 600 520 {}
C {devices/lab_pin.sym} 540 470 0 1 {name=l8 lab=ib}
T {Mb 8/4: ib diode} 440 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M3 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 260 0 0 {name=l9 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 260 0 0 {name=M3f l=0.3u w=7.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 260 0 0 {name=l10 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 260 0 1 {name=M4 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 260 0 1 {name=l11 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 260 0 1 {name=M4f l=0.3u w=7.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 260 0 1 {name=l12 lab=vdda}
C {devices/lab_pin.sym} 660 230 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 560 230 0 0 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 740 230 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 840 230 0 0 {name=l16 lab=vdda}
C {devices/lab_pin.sym} 620 260 0 1 {name=l17 lab=cmc}
C {devices/lab_pin.sym} 780 260 0 0 {name=l18 lab=cmc}
C {devices/lab_pin.sym} 520 260 0 1 {name=l19 lab=pf}
C {devices/lab_pin.sym} 880 260 0 0 {name=l20 lab=pf}
N 660 370 660 330 {}
N 660 330 660 290 {}
N 740 370 740 330 {}
N 740 330 740 290 {}
N 560 290 560 330 {}
N 560 330 660 330 {}
N 840 290 840 330 {}
N 840 330 740 330 {}
C {devices/lab_wire.sym} 660 350 0 0 {name=l21 lab=dn}
C {devices/lab_wire.sym} 740 350 0 0 {name=l22 lab=dp}
T {second stage: M5, M6 24/0.2 put the output pole past the UGB; loads Mln, Mlp 68/1 mirror nl x17} 160 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 260 0 1 {name=M5 l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 260 0 1 {name=l23 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 480 0 1 {name=Mln l=1u w=68u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 480 0 1 {name=l24 lab=vssa}
C {devices/lab_pin.sym} 360 230 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 360 510 0 0 {name=l26 lab=vssa}
C {devices/lab_pin.sym} 400 480 0 0 {name=l27 lab=nl}
N 400 260 400 330 {}
N 400 330 480 330 {}
N 480 330 520 330 {}
N 520 330 560 330 {}
N 360 290 360 330 {}
N 360 330 360 450 {}
N 360 330 320 330 {}
N 320 330 240 330 {}
C {devices/lab_pin.sym} 240 330 0 1 {name=l28 lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 260 0 0 {name=M6 l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 260 0 0 {name=l29 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 480 0 0 {name=Mlp l=1u w=68u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 1040 510 0 0 {name=l32 lab=vssa}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l33 lab=nl}
N 1000 260 1000 330 {}
N 1000 330 920 330 {}
N 920 330 880 330 {}
N 880 330 840 330 {}
N 1040 290 1040 330 {}
N 1040 330 1040 450 {}
N 1040 330 1080 330 {}
N 1080 330 1160 330 {}
C {devices/lab_pin.sym} 1160 330 0 0 {name=l34 lab=op}
T {Rzn, Rzp 2.8 um rppd: zero past the UGB with the extracted output load} 200 700 0 0 0.3 0.3 {}
T {Ccn, Ccp 14.78 um cap_cmim (330 fF): Miller capacitors} 200 725 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=Rzn w=1u l=2.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 520 580 0 0 {name=Ccn model=cap_cmim w=14.78u l=14.78u m=1 spiceprefix=X}
N 520 450 520 330 {}
N 520 510 520 550 {}
C {devices/lab_wire.sym} 520 530 0 0 {name=l35 lab=zn}
N 520 610 520 640 {}
N 520 640 320 640 {}
N 320 640 320 330 {}
C {sg13g2_pr/rppd.sym} 880 480 0 0 {name=Rzp w=1u l=2.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 880 580 0 0 {name=Ccp model=cap_cmim w=14.78u l=14.78u m=1 spiceprefix=X}
N 880 450 880 330 {}
N 880 510 880 550 {}
C {devices/lab_wire.sym} 880 530 0 0 {name=l36 lab=zp}
N 880 610 880 640 {}
N 880 640 1080 640 {}
N 1080 640 1080 330 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 260 0 0 {name=MPdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 260 0 0 {name=l37 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 260 0 1 {name=MPdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 260 0 1 {name=l38 lab=vdda}
C {devices/lab_pin.sym} 480 230 0 0 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 920 230 0 0 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 440 260 0 1 {name=l41 lab=en}
C {devices/lab_pin.sym} 960 260 0 0 {name=l42 lab=en}
N 480 290 480 330 {}
N 920 290 920 330 {}
T {MPdn, MPdp 0.5/0.13: park dn, dp high in power-down} 380 150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -1300 70 0 0 {name=R1p1 w=1u l=9.46u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1300 170 0 0 {name=R1p2 w=1u l=9.46u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1300 270 0 0 {name=R1p3 w=1u l=9.46u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1300 370 0 0 {name=R1p4 w=1u l=9.46u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1300 40 0 1 {name=l43 lab=ip}
N -1300 100 -1300 140 {}
C {devices/lab_wire.sym} -1300 120 0 0 {name=l44 lab=rp1}
N -1300 200 -1300 240 {}
C {devices/lab_wire.sym} -1300 220 0 0 {name=l45 lab=rp2}
N -1300 300 -1300 340 {}
C {devices/lab_wire.sym} -1300 320 0 0 {name=l46 lab=rp3}
N -1300 400 -1200 400 {}
N -1200 400 -1060 400 {}
N -1060 400 -1020 400 {}
N -1020 400 -920 400 {}
N -920 400 -880 400 {}
N -880 400 -780 400 {}
N -780 400 -740 400 {}
N -740 400 -640 400 {}
N -640 400 -600 400 {}
N -600 400 -500 400 {}
N -500 400 -460 400 {}
N -460 400 620 400 {}
C {devices/lab_wire.sym} 560 400 0 0 {name=l47 lab=vgp}
N -1200 200 -1060 200 {}
N -1060 200 -920 200 {}
N -920 200 -780 200 {}
N -780 200 -640 200 {}
N -640 200 -500 200 {}
N -500 200 -360 200 {}
C {devices/lab_pin.sym} -360 200 0 0 {name=l48 lab=fp}
C {sg13g2_pr/cap_cmim.sym} -1200 300 0 0 {name=C0p model=cap_cmim w=3.48u l=3.48u m=24 spiceprefix=X}
N -1200 270 -1200 200 {}
N -1200 330 -1200 400 {}
C {sg13g2_pr/cap_cmim.sym} -1060 300 0 0 {name=C1p model=cap_cmim w=3.48u l=3.48u m=1 spiceprefix=X}
N -1060 270 -1060 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 370 0 0 {name=MS0pn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1060 370 0 0 {name=l49 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 370 2 0 {name=MS0pp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1020 370 0 1 {name=l50 lab=vdda}
N -1060 330 -1060 340 {}
N -1060 340 -1020 340 {}
C {devices/lab_wire.sym} -1040 340 0 0 {name=l51 lab=bp0}
C {devices/lab_pin.sym} -1100 370 0 1 {name=l52 lab=trim0}
C {devices/lab_pin.sym} -980 370 0 0 {name=l53 lab=trimb0}
C {sg13g2_pr/cap_cmim.sym} -920 300 0 0 {name=C2p model=cap_cmim w=3.48u l=3.48u m=2 spiceprefix=X}
N -920 270 -920 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 370 0 0 {name=MS1pn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -920 370 0 0 {name=l54 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 370 2 0 {name=MS1pp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 370 0 1 {name=l55 lab=vdda}
N -920 330 -920 340 {}
N -920 340 -880 340 {}
C {devices/lab_wire.sym} -900 340 0 0 {name=l56 lab=bp1}
C {devices/lab_pin.sym} -960 370 0 1 {name=l57 lab=trim1}
C {devices/lab_pin.sym} -840 370 0 0 {name=l58 lab=trimb1}
C {sg13g2_pr/cap_cmim.sym} -780 300 0 0 {name=C3p model=cap_cmim w=3.48u l=3.48u m=4 spiceprefix=X}
N -780 270 -780 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 370 0 0 {name=MS2pn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 370 0 0 {name=l59 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 370 2 0 {name=MS2pp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -740 370 0 1 {name=l60 lab=vdda}
N -780 330 -780 340 {}
N -780 340 -740 340 {}
C {devices/lab_wire.sym} -760 340 0 0 {name=l61 lab=bp2}
C {devices/lab_pin.sym} -820 370 0 1 {name=l62 lab=trim2}
C {devices/lab_pin.sym} -700 370 0 0 {name=l63 lab=trimb2}
C {sg13g2_pr/cap_cmim.sym} -640 300 0 0 {name=C4p model=cap_cmim w=3.48u l=3.48u m=8 spiceprefix=X}
N -640 270 -640 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 370 0 0 {name=MS3pn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -640 370 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 370 2 0 {name=MS3pp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -600 370 0 1 {name=l65 lab=vdda}
N -640 330 -640 340 {}
N -640 340 -600 340 {}
C {devices/lab_wire.sym} -620 340 0 0 {name=l66 lab=bp3}
C {devices/lab_pin.sym} -680 370 0 1 {name=l67 lab=trim3}
C {devices/lab_pin.sym} -560 370 0 0 {name=l68 lab=trimb3}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 370 0 0 {name=MRpn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -500 370 0 0 {name=l69 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 370 2 0 {name=MRpp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -460 370 0 1 {name=l70 lab=vdda}
N -500 200 -500 340 {}
N -500 340 -460 340 {}
C {devices/lab_pin.sym} -540 370 0 1 {name=l71 lab=rst}
C {devices/lab_pin.sym} -420 370 0 0 {name=l72 lab=rstb}
C {sg13g2_pr/rppd.sym} 2100 70 0 0 {name=R1n1 w=1u l=9.46u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 170 0 0 {name=R1n2 w=1u l=9.46u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 270 0 0 {name=R1n3 w=1u l=9.46u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 370 0 0 {name=R1n4 w=1u l=9.46u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 40 0 1 {name=l73 lab=in}
N 2100 100 2100 140 {}
C {devices/lab_wire.sym} 2100 120 0 0 {name=l74 lab=rn1}
N 2100 200 2100 240 {}
C {devices/lab_wire.sym} 2100 220 0 0 {name=l75 lab=rn2}
N 2100 300 2100 340 {}
C {devices/lab_wire.sym} 2100 320 0 0 {name=l76 lab=rn3}
N 2100 400 2000 400 {}
N 2000 400 1900 400 {}
N 1900 400 1860 400 {}
N 1860 400 1760 400 {}
N 1760 400 1720 400 {}
N 1720 400 1620 400 {}
N 1620 400 1580 400 {}
N 1580 400 1480 400 {}
N 1480 400 1440 400 {}
N 1440 400 1340 400 {}
N 1340 400 1300 400 {}
N 1300 400 780 400 {}
C {devices/lab_wire.sym} 840 400 0 0 {name=l77 lab=vgn}
N 2000 200 1860 200 {}
N 1860 200 1720 200 {}
N 1720 200 1580 200 {}
N 1580 200 1440 200 {}
N 1440 200 1300 200 {}
N 1300 200 1160 200 {}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l78 lab=fn}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C0n model=cap_cmim w=3.48u l=3.48u m=24 spiceprefix=X}
N 2000 270 2000 200 {}
N 2000 330 2000 400 {}
C {sg13g2_pr/cap_cmim.sym} 1860 300 0 0 {name=C1n model=cap_cmim w=3.48u l=3.48u m=1 spiceprefix=X}
N 1860 270 1860 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 370 0 0 {name=MS0nn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 370 0 0 {name=l79 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 370 2 0 {name=MS0np l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l80 lab=vdda}
N 1860 330 1860 340 {}
N 1860 340 1900 340 {}
C {devices/lab_wire.sym} 1880 340 0 0 {name=l81 lab=bn0}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l82 lab=trim0}
C {devices/lab_pin.sym} 1940 370 0 0 {name=l83 lab=trimb0}
C {sg13g2_pr/cap_cmim.sym} 1720 300 0 0 {name=C2n model=cap_cmim w=3.48u l=3.48u m=2 spiceprefix=X}
N 1720 270 1720 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 370 0 0 {name=MS1nn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 370 2 0 {name=MS1np l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 370 0 1 {name=l85 lab=vdda}
N 1720 330 1720 340 {}
N 1720 340 1760 340 {}
C {devices/lab_wire.sym} 1740 340 0 0 {name=l86 lab=bn1}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l87 lab=trim1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l88 lab=trimb1}
C {sg13g2_pr/cap_cmim.sym} 1580 300 0 0 {name=C3n model=cap_cmim w=3.48u l=3.48u m=4 spiceprefix=X}
N 1580 270 1580 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 370 0 0 {name=MS2nn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l89 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 370 2 0 {name=MS2np l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l90 lab=vdda}
N 1580 330 1580 340 {}
N 1580 340 1620 340 {}
C {devices/lab_wire.sym} 1600 340 0 0 {name=l91 lab=bn2}
C {devices/lab_pin.sym} 1540 370 0 1 {name=l92 lab=trim2}
C {devices/lab_pin.sym} 1660 370 0 0 {name=l93 lab=trimb2}
C {sg13g2_pr/cap_cmim.sym} 1440 300 0 0 {name=C4n model=cap_cmim w=3.48u l=3.48u m=8 spiceprefix=X}
N 1440 270 1440 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 370 0 0 {name=MS3nn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l94 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 370 2 0 {name=MS3np l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l95 lab=vdda}
N 1440 330 1440 340 {}
N 1440 340 1480 340 {}
C {devices/lab_wire.sym} 1460 340 0 0 {name=l96 lab=bn3}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l97 lab=trim3}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l98 lab=trimb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 370 0 0 {name=MRnn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l99 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 370 2 0 {name=MRnp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l100 lab=vdda}
N 1300 200 1300 340 {}
N 1300 340 1340 340 {}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l101 lab=rst}
C {devices/lab_pin.sym} 1380 370 0 0 {name=l102 lab=rstb}
T {R1p, R1n: four 9.46 um rppd segments each, 10 kohm, interleaved in the layout} -1340 -60 0 0 0.3 0.3 {}
T {C0: 24 units of 3.48 um, because the drawn array's wiring (Cwfpvg, Cwfnvg) adds about 48 fF; C1 to C4: 1, 2, 4, 8 units, 0.03 C_nom a code} -1340 -35 0 0 0.3 0.3 {}
T {bank switches scale with their bit; reset gates MR 4/0.13 and 8/0.13 discharge C1 in the reset} -1340 -10 0 0 0.3 0.3 {}
T {common-mode feedback: Rsp, Rsn eight 19.19 um rppd (40 kohm) sense the output mean, Csp, Csn 8.11 um} 200 800 0 0 0.3 0.3 {}
T {lead it; pair Mc1, Mc2 8/0.4 on tail Mct 32/4 (ib x4), diode loads Mc3, Mc4 4/0.3; cmo goes out to cmc} 200 825 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=Mc1 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l103 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1000 0 1 {name=Mc2 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l104 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1120 0 0 {name=Mct l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1120 0 0 {name=l105 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 880 0 0 {name=Mc3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 880 0 0 {name=l106 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 880 0 1 {name=Mc4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 880 0 1 {name=l107 lab=vdda}
N 660 1030 660 1060 {}
N 660 1060 700 1060 {}
N 700 1060 740 1060 {}
N 740 1060 740 1030 {}
N 700 1090 700 1060 {}
C {devices/lab_wire.sym} 700 1060 0 0 {name=l108 lab=ct}
C {devices/lab_pin.sym} 700 1150 0 0 {name=l109 lab=vssa}
C {devices/lab_pin.sym} 660 1120 0 1 {name=l110 lab=ib}
C {devices/lab_pin.sym} 660 850 0 0 {name=l111 lab=vdda}
C {devices/lab_pin.sym} 740 850 0 0 {name=l112 lab=vdda}
N 660 910 660 930 {}
N 660 930 660 950 {}
N 660 950 660 970 {}
N 740 910 740 930 {}
N 740 930 740 970 {}
N 620 880 620 930 {}
N 620 930 660 930 {}
N 780 880 780 930 {}
N 780 930 740 930 {}
N 660 950 560 950 {}
C {devices/lab_pin.sym} 560 950 0 1 {name=l113 lab=cmo}
C {devices/lab_wire.sym} 740 950 0 0 {name=l114 lab=cmd}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l115 lab=vcm}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=Rsn1 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 980 0 0 {name=Rsn2 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 1060 0 0 {name=Rsn3 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 1140 0 0 {name=Rsn4 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 1220 0 0 {name=Rsn5 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=Rsn6 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 1380 0 0 {name=Rsn7 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 1460 0 0 {name=Rsn8 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 870 0 1 {name=l116 lab=on}
N 300 930 300 950 {}
C {devices/lab_wire.sym} 300 940 0 0 {name=l117 lab=sn1}
N 300 1010 300 1030 {}
C {devices/lab_wire.sym} 300 1020 0 0 {name=l118 lab=sn2}
N 300 1090 300 1110 {}
C {devices/lab_wire.sym} 300 1100 0 0 {name=l119 lab=sn3}
N 300 1170 300 1190 {}
C {devices/lab_wire.sym} 300 1180 0 0 {name=l120 lab=sn4}
N 300 1250 300 1270 {}
C {devices/lab_wire.sym} 300 1260 0 0 {name=l121 lab=sn5}
N 300 1330 300 1350 {}
C {devices/lab_wire.sym} 300 1340 0 0 {name=l122 lab=sn6}
N 300 1410 300 1430 {}
C {devices/lab_wire.sym} 300 1420 0 0 {name=l123 lab=sn7}
N 300 1490 300 1560 {}
C {sg13g2_pr/rppd.sym} 1100 900 0 0 {name=Rsp1 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 980 0 0 {name=Rsp2 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 1060 0 0 {name=Rsp3 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 1140 0 0 {name=Rsp4 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 1220 0 0 {name=Rsp5 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 1300 0 0 {name=Rsp6 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 1380 0 0 {name=Rsp7 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 1460 0 0 {name=Rsp8 w=1u l=19.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l124 lab=op}
N 1100 930 1100 950 {}
C {devices/lab_wire.sym} 1100 940 0 0 {name=l125 lab=sp1}
N 1100 1010 1100 1030 {}
C {devices/lab_wire.sym} 1100 1020 0 0 {name=l126 lab=sp2}
N 1100 1090 1100 1110 {}
C {devices/lab_wire.sym} 1100 1100 0 0 {name=l127 lab=sp3}
N 1100 1170 1100 1190 {}
C {devices/lab_wire.sym} 1100 1180 0 0 {name=l128 lab=sp4}
N 1100 1250 1100 1270 {}
C {devices/lab_wire.sym} 1100 1260 0 0 {name=l129 lab=sp5}
N 1100 1330 1100 1350 {}
C {devices/lab_wire.sym} 1100 1340 0 0 {name=l130 lab=sp6}
N 1100 1410 1100 1430 {}
C {devices/lab_wire.sym} 1100 1420 0 0 {name=l131 lab=sp7}
N 1100 1490 1100 1560 {}
N 300 1560 620 1560 {}
N 620 1560 1100 1560 {}
N 620 1560 620 1340 {}
N 620 1340 620 1000 {}
C {devices/lab_wire.sym} 620 1300 0 0 {name=l132 lab=sns}
C {sg13g2_pr/cap_cmim.sym} 440 1400 0 0 {name=Csn model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 1400 0 0 {name=Csp model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
N 440 1430 440 1520 {}
N 960 1430 960 1520 {}
N 440 1370 440 1340 {}
N 440 1340 620 1340 {}
N 960 1370 960 1340 {}
N 960 1340 620 1340 {}
C {devices/lab_pin.sym} 440 1520 0 1 {name=l133 lab=on}
C {devices/lab_pin.sym} 960 1520 0 0 {name=l134 lab=op}
T {bias legs: Mpb 8/4 mirrors ib into the diode Mpd; Mpl 2/0.3 copies it into the diode Mbl} 1300 700 0 0 0.3 0.3 {}
T {(4/1), the gate of the second-stage loads} 1300 725 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=Mpd l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l135 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=Mpb l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l136 lab=vssa}
N 1380 800 1380 850 {}
N 1380 850 1420 850 {}
N 1420 830 1420 850 {}
N 1420 850 1420 870 {}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l137 lab=vdda}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l138 lab=vssa}
C {devices/lab_pin.sym} 1380 900 0 1 {name=l139 lab=ib}
C {devices/lab_pin.sym} 1380 800 0 1 {name=l140 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=Mpl l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l141 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=Mbl l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l142 lab=vssa}
N 1580 900 1580 850 {}
N 1580 850 1620 850 {}
N 1620 830 1620 850 {}
N 1620 850 1620 870 {}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l143 lab=vdda}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l144 lab=vssa}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l145 lab=pb}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l146 lab=nl}
T {replica: Mr1, Mr2 2/0.4 share the tail and set pf through the diode Mpf 1.57/0.3} 1300 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1080 0 0 {name=Mpf l=0.3u w=1.57u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l147 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=Mr1 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l148 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 1 {name=Mr2 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l149 lab=vssa}
N 1480 1080 1480 1130 {}
N 1480 1130 1520 1130 {}
N 1520 1110 1520 1130 {}
N 1520 1130 1520 1150 {}
N 1520 1150 1460 1150 {}
N 1460 1150 1460 1170 {}
N 1520 1150 1540 1150 {}
N 1540 1150 1540 1170 {}
C {devices/lab_pin.sym} 1520 1050 0 0 {name=l150 lab=vdda}
C {devices/lab_pin.sym} 1480 1080 0 1 {name=l151 lab=pf}
N 1460 1230 1460 1260 {}
N 1460 1260 1500 1260 {}
N 1500 1260 1540 1260 {}
N 1540 1260 1540 1230 {}
C {devices/lab_pin.sym} 1500 1260 0 0 {name=l152 lab=tail}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l153 lab=vgp}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l154 lab=vgn}
T {MPnl, MPib 0.5/0.13: pull nl and ib low in power-down} 1300 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1420 0 0 {name=MPnl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1420 0 0 {name=l155 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1420 0 0 {name=MPib l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1420 0 0 {name=l156 lab=vssa}
C {devices/lab_pin.sym} 1420 1390 0 0 {name=l157 lab=nl}
C {devices/lab_pin.sym} 1420 1450 0 0 {name=l158 lab=vssa}
C {devices/lab_pin.sym} 1380 1420 0 1 {name=l159 lab=enb}
C {devices/lab_pin.sym} 1620 1390 0 0 {name=l160 lab=ib}
C {devices/lab_pin.sym} 1620 1450 0 0 {name=l161 lab=vssa}
C {devices/lab_pin.sym} 1580 1420 0 1 {name=l162 lab=enb}
T {test bus: MTp, MTn 2/0.13 and 4/0.13 put the outputs on atp, atn while tsel is high} 1300 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1620 0 0 {name=MTpn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1620 0 0 {name=l163 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1620 2 0 {name=MTpp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1620 0 1 {name=l164 lab=vdda}
N 1420 1590 1440 1590 {}
N 1440 1590 1460 1590 {}
N 1420 1650 1440 1650 {}
N 1440 1650 1460 1650 {}
C {devices/lab_pin.sym} 1440 1590 0 0 {name=l165 lab=op}
C {devices/lab_pin.sym} 1440 1650 0 0 {name=l166 lab=atp}
C {devices/lab_pin.sym} 1380 1620 0 1 {name=l167 lab=tsel}
C {devices/lab_pin.sym} 1500 1620 0 0 {name=l168 lab=tselb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1620 0 0 {name=MTnn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 1620 0 0 {name=l169 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 1620 2 0 {name=MTnp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1620 0 1 {name=l170 lab=vdda}
N 1660 1590 1680 1590 {}
N 1680 1590 1700 1590 {}
N 1660 1650 1680 1650 {}
N 1680 1650 1700 1650 {}
C {devices/lab_pin.sym} 1680 1590 0 0 {name=l171 lab=on}
C {devices/lab_pin.sym} 1680 1650 0 0 {name=l172 lab=atn}
C {devices/lab_pin.sym} 1620 1620 0 1 {name=l173 lab=tsel}
C {devices/lab_pin.sym} 1740 1620 0 0 {name=l174 lab=tselb}
T {control inverters 1/0.13 over 0.5/0.13: trim, rst, tsel and en to their complements} -1300 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 1600 0 0 {name=MIt0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 1600 0 0 {name=l175 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 1700 0 0 {name=MIt0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 1700 0 0 {name=l176 lab=vssa}
C {devices/lab_pin.sym} -1180 1570 0 0 {name=l177 lab=vdda}
C {devices/lab_pin.sym} -1180 1730 0 0 {name=l178 lab=vssa}
N -1180 1630 -1180 1650 {}
N -1180 1650 -1180 1670 {}
N -1220 1600 -1220 1650 {}
N -1220 1650 -1220 1700 {}
N -1220 1650 -1260 1650 {}
C {devices/lab_pin.sym} -1260 1650 0 1 {name=l179 lab=trim0}
N -1180 1650 -1140 1650 {}
C {devices/lab_pin.sym} -1140 1650 0 0 {name=l180 lab=trimb0}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 1600 0 0 {name=MIt1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 1600 0 0 {name=l181 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1700 0 0 {name=MIt1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 1700 0 0 {name=l182 lab=vssa}
C {devices/lab_pin.sym} -980 1570 0 0 {name=l183 lab=vdda}
C {devices/lab_pin.sym} -980 1730 0 0 {name=l184 lab=vssa}
N -980 1630 -980 1650 {}
N -980 1650 -980 1670 {}
N -1020 1600 -1020 1650 {}
N -1020 1650 -1020 1700 {}
N -1020 1650 -1060 1650 {}
C {devices/lab_pin.sym} -1060 1650 0 1 {name=l185 lab=trim1}
N -980 1650 -940 1650 {}
C {devices/lab_pin.sym} -940 1650 0 0 {name=l186 lab=trimb1}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1600 0 0 {name=MIt2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 1600 0 0 {name=l187 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1700 0 0 {name=MIt2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 1700 0 0 {name=l188 lab=vssa}
C {devices/lab_pin.sym} -780 1570 0 0 {name=l189 lab=vdda}
C {devices/lab_pin.sym} -780 1730 0 0 {name=l190 lab=vssa}
N -780 1630 -780 1650 {}
N -780 1650 -780 1670 {}
N -820 1600 -820 1650 {}
N -820 1650 -820 1700 {}
N -820 1650 -860 1650 {}
C {devices/lab_pin.sym} -860 1650 0 1 {name=l191 lab=trim2}
N -780 1650 -740 1650 {}
C {devices/lab_pin.sym} -740 1650 0 0 {name=l192 lab=trimb2}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1600 0 0 {name=MIt3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1600 0 0 {name=l193 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1700 0 0 {name=MIt3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1700 0 0 {name=l194 lab=vssa}
C {devices/lab_pin.sym} -580 1570 0 0 {name=l195 lab=vdda}
C {devices/lab_pin.sym} -580 1730 0 0 {name=l196 lab=vssa}
N -580 1630 -580 1650 {}
N -580 1650 -580 1670 {}
N -620 1600 -620 1650 {}
N -620 1650 -620 1700 {}
N -620 1650 -660 1650 {}
C {devices/lab_pin.sym} -660 1650 0 1 {name=l197 lab=trim3}
N -580 1650 -540 1650 {}
C {devices/lab_pin.sym} -540 1650 0 0 {name=l198 lab=trimb3}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1600 0 0 {name=MIrp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1600 0 0 {name=l199 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1700 0 0 {name=MIrn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1700 0 0 {name=l200 lab=vssa}
C {devices/lab_pin.sym} -380 1570 0 0 {name=l201 lab=vdda}
C {devices/lab_pin.sym} -380 1730 0 0 {name=l202 lab=vssa}
N -380 1630 -380 1650 {}
N -380 1650 -380 1670 {}
N -420 1600 -420 1650 {}
N -420 1650 -420 1700 {}
N -420 1650 -460 1650 {}
C {devices/lab_pin.sym} -460 1650 0 1 {name=l203 lab=rst}
N -380 1650 -340 1650 {}
C {devices/lab_pin.sym} -340 1650 0 0 {name=l204 lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1600 0 0 {name=MIsp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 1600 0 0 {name=l205 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1700 0 0 {name=MIsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 1700 0 0 {name=l206 lab=vssa}
C {devices/lab_pin.sym} -180 1570 0 0 {name=l207 lab=vdda}
C {devices/lab_pin.sym} -180 1730 0 0 {name=l208 lab=vssa}
N -180 1630 -180 1650 {}
N -180 1650 -180 1670 {}
N -220 1600 -220 1650 {}
N -220 1650 -220 1700 {}
N -220 1650 -260 1650 {}
C {devices/lab_pin.sym} -260 1650 0 1 {name=l209 lab=tsel}
N -180 1650 -140 1650 {}
C {devices/lab_pin.sym} -140 1650 0 0 {name=l210 lab=tselb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MIep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l211 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MIen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l212 lab=vssa}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l213 lab=vdda}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l214 lab=vssa}
N 20 1630 20 1650 {}
N 20 1650 20 1670 {}
N -20 1600 -20 1650 {}
N -20 1650 -20 1700 {}
N -20 1650 -60 1650 {}
C {devices/lab_pin.sym} -60 1650 0 1 {name=l215 lab=en}
N 20 1650 60 1650 {}
C {devices/lab_pin.sym} 60 1650 0 0 {name=l216 lab=enb}
C {sg13g2_pr/cap_cpara.sym} -260 300 0 0 {name=Cwfpvg model=cparasitic C=48f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} -260 270 0 1 {name=l301 lab=fp}
C {devices/lab_pin.sym} -260 330 0 1 {name=l302 lab=vgp}
C {sg13g2_pr/cap_cpara.sym} -180 300 0 0 {name=Cwfp model=cparasitic C=13f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} -180 270 0 1 {name=l303 lab=fp}
C {devices/lab_pin.sym} -180 330 0 1 {name=l304 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} -100 300 0 0 {name=Cwvgp model=cparasitic C=24f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} -100 270 0 1 {name=l305 lab=vgp}
C {devices/lab_pin.sym} -100 330 0 1 {name=l306 lab=vssa}
T {wire load of the drawn array, from its extraction, left out of LVS} -280 380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2220 300 0 0 {name=Cwfnvg model=cparasitic C=48f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l307 lab=fn}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l308 lab=vgn}
C {sg13g2_pr/cap_cpara.sym} 2300 300 0 0 {name=Cwfn model=cparasitic C=13f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2300 270 0 0 {name=l309 lab=fn}
C {devices/lab_pin.sym} 2300 330 0 0 {name=l310 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2380 300 0 0 {name=Cwvgn model=cparasitic C=24f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2380 270 0 0 {name=l311 lab=vgn}
C {devices/lab_pin.sym} 2380 330 0 0 {name=l312 lab=vssa}
T {wire load of the drawn array, from its extraction, left out of LVS} 2200 380 0 0 0.25 0.25 {}
