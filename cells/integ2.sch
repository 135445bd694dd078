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
C {devices/ipin.sym} -1700 -260 0 0 {name=p30 lab=en}
C {devices/iopin.sym} -1700 -240 0 0 {name=p18 lab=vdda}
C {devices/iopin.sym} -1700 -220 0 0 {name=p19 lab=vssa}
T {ports} -1700 -660 0 0 0.4 0.4 {}
T {first stage} 480 -30 0 0 0.4 0.4 {}
T {M1, M2 14/0.4: their gm sets the loop ugb with Cc, their area the offset} 480 20 0 0 0.25 0.25 {}
T {loads M3, M4 4/0.3 on the common-mode loop, M3f, M4f 2.7/0.3 from the replica} 480 45 0 0 0.25 0.25 {}
T {tail Mt 56/4 mirrors ib x7, long for output resistance; Mb 8/4 is the ib diode} 480 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M1 l=0.4u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 400 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 400 0 1 {name=M2 l=0.4u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 400 0 1 {name=l44 lab=vssa}
N 660 430 660 460 {}
N 660 460 700 460 {}
N 700 460 740 460 {}
N 740 460 740 430 {}
N 700 490 700 460 {}
C {devices/lab_wire.sym} 700 460 0 0 {name=l5 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 520 0 0 {name=Mt l=4u w=56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 520 0 1 {name=l8 lab=vssa}
C {devices/lab_pin.sym} 700 550 0 1 {name=l7 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 1 {name=Mb l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 520 0 0 {name=l4 lab=vssa}
C {devices/lab_pin.sym} 540 550 0 0 {name=l3 lab=vssa}
N 580 520 600 520 {}
N 600 520 660 520 {}
N 540 490 540 470 {}
N 540 470 600 470 {}
N 600 470 600 520 {}
C {devices/lab_pin.sym} 540 470 0 0 {name=l1 lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 660 260 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 260 0 0 {name=M3f l=0.3u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 560 260 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 260 0 1 {name=M4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 740 260 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 260 0 1 {name=M4f l=0.3u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 0 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 840 260 0 1 {name=l60 lab=vdda}
N 620 260 620 200 {}
N 620 200 700 200 {}
N 700 200 780 200 {}
N 780 200 780 260 {}
C {devices/lab_wire.sym} 700 200 0 0 {name=l46 lab=cmc}
N 520 260 520 160 {}
N 520 160 700 160 {}
N 700 160 880 160 {}
N 880 160 880 260 {}
C {devices/lab_wire.sym} 700 160 0 0 {name=l54 lab=pf}
N 660 290 660 330 {}
N 660 330 660 370 {}
N 560 290 560 330 {}
N 560 330 660 330 {}
N 480 330 560 330 {}
N 460 330 480 330 {}
N 400 330 460 330 {}
N 400 260 400 330 {}
C {devices/lab_wire.sym} 610 330 0 0 {name=l37 lab=dn}
N 740 290 740 330 {}
N 740 330 740 370 {}
N 840 290 840 330 {}
N 740 330 840 330 {}
N 840 330 920 330 {}
N 920 330 940 330 {}
N 940 330 1000 330 {}
N 1000 330 1000 260 {}
C {devices/lab_wire.sym} 790 330 0 0 {name=l41 lab=dp}
T {MPdn, MPdp 0.5/0.13: park dn, dp high in power-down} 380 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 260 0 0 {name=MPdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 230 0 0 {name=l911 lab=vdda}
C {devices/lab_pin.sym} 480 260 0 0 {name=l912 lab=vdda}
C {devices/lab_pin.sym} 440 260 0 1 {name=l910 lab=en}
N 480 290 480 330 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 260 0 1 {name=MPdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l915 lab=vdda}
C {devices/lab_pin.sym} 920 260 0 1 {name=l916 lab=vdda}
C {devices/lab_pin.sym} 960 260 0 0 {name=l914 lab=en}
N 920 290 920 330 {}
T {second stage and compensation} 200 680 0 0 0.4 0.4 {}
T {M5, M6 10/0.2 put the output pole past the ugb; loads Mln, Mlp 32/1 mirror nl x8} 200 730 0 0 0.25 0.25 {}
T {Rzn, Rzp 4.786 um rppd: zero past the ugb; Ccn, Ccp 13.112 um cap_cmim: Miller capacitors} 200 755 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 260 0 1 {name=M5 l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 0 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 360 260 0 1 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 480 0 1 {name=Mln l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 480 0 1 {name=l16 lab=vssa}
C {devices/lab_pin.sym} 360 510 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 400 480 0 0 {name=l14 lab=nl}
N 360 290 360 330 {}
N 360 330 360 450 {}
N 320 330 360 330 {}
N 280 330 320 330 {}
N 240 330 280 330 {}
C {devices/lab_pin.sym} 240 330 0 1 {name=l73 lab=on}
C {sg13g2_pr/cap_cpara.sym} 280 300 2 0 {name=Cwon model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l260 lab=vssa}
T {wire load} 180 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 260 0 0 {name=M6 l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 1040 260 0 0 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 480 0 0 {name=Mlp l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l12 lab=vssa}
C {devices/lab_pin.sym} 1040 510 0 0 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l10 lab=nl}
N 1040 290 1040 330 {}
N 1040 330 1040 450 {}
N 1040 330 1080 330 {}
N 1080 330 1120 330 {}
N 1120 330 1160 330 {}
C {devices/lab_pin.sym} 1160 330 0 0 {name=l77 lab=op}
C {sg13g2_pr/cap_cpara.sym} 1120 300 2 0 {name=Cwop model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l258 lab=vssa}
T {wire load} 1140 250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 460 480 0 0 {name=Rzn w=1u l=4.786u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 460 580 0 0 {name=Ccn model=cap_cmim w=13.112u l=13.112u m=1 spiceprefix=X}
N 460 330 460 450 {}
N 460 510 460 550 {}
C {devices/lab_wire.sym} 460 530 0 0 {name=l82 lab=zn}
N 460 610 460 640 {}
N 460 640 320 640 {}
N 320 640 320 330 {}
C {sg13g2_pr/rppd.sym} 940 480 0 0 {name=Rzp w=1u l=4.786u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 580 0 0 {name=Ccp model=cap_cmim w=13.112u l=13.112u m=1 spiceprefix=X}
N 940 330 940 450 {}
N 940 510 940 550 {}
C {devices/lab_wire.sym} 940 530 0 0 {name=l84 lab=zp}
N 940 610 940 640 {}
N 940 640 1080 640 {}
N 1080 640 1080 330 {}
T {input resistors and integrating capacitors} -1340 -110 0 0 0.4 0.4 {}
T {R1p, R1n 155.429 um rppd: input resistors; C0p, C0n 12.857 um cap_cmim: integrating capacitors} -1340 -60 0 0 0.25 0.25 {}
T {trim bank C1 to C4 (2.447, 3.483, 4.947, 7.018 um): about 1, 2, 4, 8 by area} -1340 -35 0 0 0.25 0.25 {}
T {trim switches} -1100 470 0 0 0.4 0.4 {}
T {bank switches scale with their bit, 0.5/1 to 4/8} -1100 520 0 0 0.25 0.25 {}
T {reset} -560 470 0 0 0.4 0.4 {}
T {MRpn, MRpp 2/0.13 and 4/0.13 short C0 in the reset} -560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -1300 300 0 0 {name=R1p w=1u l=155.429u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1300 270 0 1 {name=l113 lab=ip}
N -1300 330 -1300 400 {}
C {sg13g2_pr/cap_cmim.sym} -1200 300 2 0 {name=C0p model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
N -1200 330 -1200 400 {}
N -1200 270 -1200 200 {}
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
N -460 400 -360 400 {}
N -360 400 620 400 {}
C {devices/lab_wire.sym} 100 400 0 0 {name=l114 lab=vgp}
N -1200 200 -1060 200 {}
N -1060 200 -920 200 {}
N -920 200 -780 200 {}
N -780 200 -640 200 {}
N -640 200 -500 200 {}
N -500 200 -400 200 {}
N -400 200 -360 200 {}
C {devices/lab_pin.sym} -360 200 0 1 {name=l118 lab=fp}
C {sg13g2_pr/cap_cpara.sym} -400 170 2 0 {name=Cwfp model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} -400 140 0 0 {name=l266 lab=vssa}
T {wire load} -380 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -360 430 0 0 {name=Cwvgp model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} -360 460 0 0 {name=l262 lab=vssa}
T {wire load} -340 440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -1060 300 2 0 {name=C1p model=cap_cmim w=2.447u l=2.447u m=1 spiceprefix=X}
N -1060 270 -1060 200 {}
N -1060 330 -1060 340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 370 0 0 {name=MS0pn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1060 370 0 0 {name=l172 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 370 2 0 {name=MS0pp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1020 370 0 1 {name=l176 lab=vdda}
N -1060 340 -1020 340 {}
C {devices/lab_wire.sym} -1040 340 0 0 {name=l169 lab=bp0}
C {devices/lab_pin.sym} -1100 370 0 1 {name=l170 lab=trim0}
C {devices/lab_pin.sym} -980 370 0 0 {name=l174 lab=trimb0}
C {sg13g2_pr/cap_cmim.sym} -920 300 2 0 {name=C2p model=cap_cmim w=3.483u l=3.483u m=1 spiceprefix=X}
N -920 270 -920 200 {}
N -920 330 -920 340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 370 0 0 {name=MS1pn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -920 370 0 0 {name=l188 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 370 2 0 {name=MS1pp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 370 0 1 {name=l192 lab=vdda}
N -920 340 -880 340 {}
C {devices/lab_wire.sym} -900 340 0 0 {name=l185 lab=bp1}
C {devices/lab_pin.sym} -960 370 0 1 {name=l186 lab=trim1}
C {devices/lab_pin.sym} -840 370 0 0 {name=l190 lab=trimb1}
C {sg13g2_pr/cap_cmim.sym} -780 300 2 0 {name=C3p model=cap_cmim w=4.947u l=4.947u m=1 spiceprefix=X}
N -780 270 -780 200 {}
N -780 330 -780 340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 370 0 0 {name=MS2pn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 370 0 0 {name=l204 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 370 2 0 {name=MS2pp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -740 370 0 1 {name=l208 lab=vdda}
N -780 340 -740 340 {}
C {devices/lab_wire.sym} -760 340 0 0 {name=l201 lab=bp2}
C {devices/lab_pin.sym} -820 370 0 1 {name=l202 lab=trim2}
C {devices/lab_pin.sym} -700 370 0 0 {name=l206 lab=trimb2}
C {sg13g2_pr/cap_cmim.sym} -640 300 2 0 {name=C4p model=cap_cmim w=7.018u l=7.018u m=1 spiceprefix=X}
N -640 270 -640 200 {}
N -640 330 -640 340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 370 0 0 {name=MS3pn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -640 370 0 0 {name=l220 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 370 2 0 {name=MS3pp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -600 370 0 1 {name=l224 lab=vdda}
N -640 340 -600 340 {}
C {devices/lab_wire.sym} -620 340 0 0 {name=l217 lab=bp3}
C {devices/lab_pin.sym} -680 370 0 1 {name=l218 lab=trim3}
C {devices/lab_pin.sym} -560 370 0 0 {name=l222 lab=trimb3}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 370 0 0 {name=MRpn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -500 370 0 0 {name=l244 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 370 2 0 {name=MRpp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -460 370 0 1 {name=l248 lab=vdda}
N -500 200 -500 340 {}
N -500 340 -460 340 {}
C {devices/lab_pin.sym} -540 370 0 1 {name=l242 lab=rst}
C {devices/lab_pin.sym} -420 370 0 0 {name=l246 lab=rstb}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=R1n w=1u l=155.429u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l115 lab=in}
N 2100 330 2100 400 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 2 0 {name=C0n model=cap_cmim w=12.857u l=12.857u m=1 spiceprefix=X}
N 2000 330 2000 400 {}
N 2000 270 2000 200 {}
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
N 1300 400 1160 400 {}
N 1160 400 780 400 {}
C {devices/lab_wire.sym} 1240 400 0 0 {name=l116 lab=vgn}
N 2000 200 1860 200 {}
N 1860 200 1720 200 {}
N 1720 200 1580 200 {}
N 1580 200 1440 200 {}
N 1440 200 1300 200 {}
N 1300 200 1200 200 {}
N 1200 200 1160 200 {}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l120 lab=fn}
C {sg13g2_pr/cap_cpara.sym} 1200 170 2 0 {name=Cwfn model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1200 140 0 1 {name=l268 lab=vssa}
T {wire load} 1220 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1160 430 0 0 {name=Cwvgn model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1160 460 0 0 {name=l264 lab=vssa}
T {wire load} 1180 440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1860 300 2 0 {name=C1n model=cap_cmim w=2.447u l=2.447u m=1 spiceprefix=X}
N 1860 270 1860 200 {}
N 1860 330 1860 340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 370 0 0 {name=MS0nn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 370 0 0 {name=l180 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 370 2 0 {name=MS0np l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l184 lab=vdda}
N 1860 340 1900 340 {}
C {devices/lab_wire.sym} 1880 340 0 0 {name=l177 lab=bn0}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l178 lab=trim0}
C {devices/lab_pin.sym} 1940 370 0 0 {name=l182 lab=trimb0}
C {sg13g2_pr/cap_cmim.sym} 1720 300 2 0 {name=C2n model=cap_cmim w=3.483u l=3.483u m=1 spiceprefix=X}
N 1720 270 1720 200 {}
N 1720 330 1720 340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 370 0 0 {name=MS1nn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l196 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 370 2 0 {name=MS1np l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 370 0 1 {name=l200 lab=vdda}
N 1720 340 1760 340 {}
C {devices/lab_wire.sym} 1740 340 0 0 {name=l193 lab=bn1}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l194 lab=trim1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l198 lab=trimb1}
C {sg13g2_pr/cap_cmim.sym} 1580 300 2 0 {name=C3n model=cap_cmim w=4.947u l=4.947u m=1 spiceprefix=X}
N 1580 270 1580 200 {}
N 1580 330 1580 340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 370 0 0 {name=MS2nn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l212 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 370 2 0 {name=MS2np l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l216 lab=vdda}
N 1580 340 1620 340 {}
C {devices/lab_wire.sym} 1600 340 0 0 {name=l209 lab=bn2}
C {devices/lab_pin.sym} 1540 370 0 1 {name=l210 lab=trim2}
C {devices/lab_pin.sym} 1660 370 0 0 {name=l214 lab=trimb2}
C {sg13g2_pr/cap_cmim.sym} 1440 300 2 0 {name=C4n model=cap_cmim w=7.018u l=7.018u m=1 spiceprefix=X}
N 1440 270 1440 200 {}
N 1440 330 1440 340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 370 0 0 {name=MS3nn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l228 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 370 2 0 {name=MS3np l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l232 lab=vdda}
N 1440 340 1480 340 {}
C {devices/lab_wire.sym} 1460 340 0 0 {name=l225 lab=bn3}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l226 lab=trim3}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l230 lab=trimb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 370 0 0 {name=MRnn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l252 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 370 2 0 {name=MRnp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l256 lab=vdda}
N 1300 200 1300 340 {}
N 1300 340 1340 340 {}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l250 lab=rst}
C {devices/lab_pin.sym} 1380 370 0 0 {name=l254 lab=rstb}
T {common-mode feedback} 200 1260 0 0 0.4 0.4 {}
T {Rsp, Rsn 233.28 um rppd sense the output mean, Csp, Csn 5.72 um cap_cmim lead it} 200 1310 0 0 0.25 0.25 {}
T {pair Mc1, Mc2 4/0.4 on tail Mct 16/4 (ib x2), diode loads Mc3, Mc4 2/0.3; cmo goes out to cmc} 200 1335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=Mc1 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1000 0 1 {name=Mc2 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l104 lab=vssa}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l102 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1120 0 0 {name=Mct l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1120 0 1 {name=l28 lab=vssa}
C {devices/lab_pin.sym} 700 1150 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 660 1120 0 0 {name=l26 lab=ib}
N 660 1030 660 1060 {}
N 660 1060 700 1060 {}
N 700 1060 740 1060 {}
N 740 1060 740 1030 {}
N 700 1090 700 1060 {}
C {devices/lab_wire.sym} 700 1060 0 0 {name=l25 lab=ct}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 880 0 0 {name=Mc3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 850 0 0 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 660 880 0 0 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 880 0 1 {name=Mc4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 850 0 0 {name=l111 lab=vdda}
C {devices/lab_pin.sym} 740 880 0 1 {name=l112 lab=vdda}
N 660 910 660 930 {}
N 660 930 660 950 {}
N 660 950 660 970 {}
N 620 880 620 930 {}
N 620 930 660 930 {}
N 660 950 560 950 {}
C {devices/lab_pin.sym} 560 950 0 0 {name=l97 lab=cmo}
N 740 910 740 930 {}
N 740 930 740 950 {}
N 740 950 740 970 {}
N 780 880 780 930 {}
N 780 930 740 930 {}
C {devices/lab_wire.sym} 740 950 0 0 {name=l101 lab=cmd}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=Rsn w=1u l=233.28u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 420 900 2 0 {name=Csn model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
N 300 870 300 840 {}
N 420 870 420 840 {}
N 420 840 300 840 {}
C {devices/lab_pin.sym} 300 840 0 0 {name=l91 lab=on}
N 300 930 300 960 {}
N 300 960 300 1200 {}
N 420 930 420 960 {}
N 420 960 300 960 {}
C {sg13g2_pr/rppd.sym} 1100 900 0 0 {name=Rsp w=1u l=233.28u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 980 900 2 0 {name=Csp model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
N 1100 870 1100 840 {}
N 980 870 980 840 {}
N 980 840 1100 840 {}
C {devices/lab_pin.sym} 1100 840 0 1 {name=l89 lab=op}
N 1100 930 1100 960 {}
N 1100 960 1100 1200 {}
N 980 930 980 960 {}
N 980 960 1100 960 {}
N 300 1200 620 1200 {}
N 620 1200 1100 1200 {}
N 620 1200 620 1000 {}
C {devices/lab_wire.sym} 460 1200 0 0 {name=l90 lab=sns}
T {bias} 1300 660 0 0 0.4 0.4 {}
T {Mpb 8/4 mirrors ib into the diode Mpd 2/0.3; Mpl 2/0.3 copies it into the diode Mbl 4/1,} 1300 710 0 0 0.25 0.25 {}
T {the gate of the second-stage loads} 1300 735 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=Mpd l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=Mpb l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l32 lab=vssa}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l31 lab=vssa}
N 1380 800 1380 850 {}
N 1380 850 1420 850 {}
N 1420 830 1420 850 {}
N 1420 850 1420 870 {}
N 1420 850 1500 850 {}
N 1500 850 1500 800 {}
N 1500 800 1580 800 {}
C {devices/lab_wire.sym} 1460 850 0 0 {name=l29 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=Mpl l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=Mbl l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l20 lab=vssa}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l19 lab=vssa}
N 1580 900 1580 850 {}
N 1580 850 1620 850 {}
N 1620 830 1620 850 {}
N 1620 850 1620 870 {}
N 1620 850 1780 850 {}
N 1780 850 1780 870 {}
C {devices/lab_wire.sym} 1700 850 0 0 {name=l17 lab=nl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 900 0 0 {name=MPib l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l924 lab=vssa}
C {devices/lab_pin.sym} 1260 930 0 0 {name=l923 lab=vssa}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l922 lab=enb}
N 1260 870 1260 850 {}
N 1260 850 1340 850 {}
N 1340 850 1340 900 {}
N 1340 900 1380 900 {}
C {devices/lab_wire.sym} 1300 850 0 0 {name=l30 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 900 0 0 {name=MPnl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l920 lab=vssa}
C {devices/lab_pin.sym} 1780 930 0 0 {name=l919 lab=vssa}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l918 lab=enb}
T {MPib, MPnl 0.5/0.13: pull ib and nl low in power-down} 1220 980 0 0 0.25 0.25 {}
T {replica: Mr1, Mr2 1/0.4 share the tail and set pf through the diode Mpf 0.82/0.3} 1300 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1080 0 0 {name=Mpf l=0.3u w=0.82u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1050 0 0 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=Mr1 l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 1 {name=Mr2 l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l68 lab=vssa}
N 1480 1080 1480 1130 {}
N 1480 1130 1520 1130 {}
N 1520 1110 1520 1130 {}
N 1520 1130 1520 1150 {}
N 1460 1150 1520 1150 {}
N 1520 1150 1540 1150 {}
N 1460 1150 1460 1170 {}
N 1540 1150 1540 1170 {}
C {devices/lab_pin.sym} 1480 1080 0 1 {name=l70 lab=pf}
N 1460 1230 1460 1260 {}
N 1460 1260 1500 1260 {}
N 1500 1260 1540 1260 {}
N 1540 1260 1540 1230 {}
C {devices/lab_pin.sym} 1500 1260 0 0 {name=l63 lab=tail}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l62 lab=vgp}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l66 lab=vgn}
T {control inverters 1/0.13 over 0.5/0.13: trim, rst and en to their complements} -1300 1500 0 0 0.25 0.25 {}
T {power-down} -240 1780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 1600 0 0 {name=MIt0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 1570 0 0 {name=l143 lab=vdda}
C {devices/lab_pin.sym} -1180 1600 0 0 {name=l144 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 1700 0 0 {name=MIt0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 1700 0 0 {name=l140 lab=vssa}
C {devices/lab_pin.sym} -1180 1730 0 0 {name=l139 lab=vssa}
N -1180 1630 -1180 1650 {}
N -1180 1650 -1180 1670 {}
N -1220 1600 -1220 1650 {}
N -1220 1650 -1220 1700 {}
N -1220 1650 -1260 1650 {}
C {devices/lab_pin.sym} -1260 1650 0 0 {name=l138 lab=trim0}
N -1180 1650 -1140 1650 {}
C {devices/lab_pin.sym} -1140 1650 0 1 {name=l137 lab=trimb0}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 1600 0 0 {name=MIt1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 1570 0 0 {name=l151 lab=vdda}
C {devices/lab_pin.sym} -980 1600 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1700 0 0 {name=MIt1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 1700 0 0 {name=l148 lab=vssa}
C {devices/lab_pin.sym} -980 1730 0 0 {name=l147 lab=vssa}
N -980 1630 -980 1650 {}
N -980 1650 -980 1670 {}
N -1020 1600 -1020 1650 {}
N -1020 1650 -1020 1700 {}
N -1020 1650 -1060 1650 {}
C {devices/lab_pin.sym} -1060 1650 0 0 {name=l146 lab=trim1}
N -980 1650 -940 1650 {}
C {devices/lab_pin.sym} -940 1650 0 1 {name=l145 lab=trimb1}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1600 0 0 {name=MIt2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 1570 0 0 {name=l159 lab=vdda}
C {devices/lab_pin.sym} -780 1600 0 0 {name=l160 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1700 0 0 {name=MIt2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 1700 0 0 {name=l156 lab=vssa}
C {devices/lab_pin.sym} -780 1730 0 0 {name=l155 lab=vssa}
N -780 1630 -780 1650 {}
N -780 1650 -780 1670 {}
N -820 1600 -820 1650 {}
N -820 1650 -820 1700 {}
N -820 1650 -860 1650 {}
C {devices/lab_pin.sym} -860 1650 0 0 {name=l154 lab=trim2}
N -780 1650 -740 1650 {}
C {devices/lab_pin.sym} -740 1650 0 1 {name=l153 lab=trimb2}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1600 0 0 {name=MIt3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1570 0 0 {name=l167 lab=vdda}
C {devices/lab_pin.sym} -580 1600 0 0 {name=l168 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1700 0 0 {name=MIt3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1700 0 0 {name=l164 lab=vssa}
C {devices/lab_pin.sym} -580 1730 0 0 {name=l163 lab=vssa}
N -580 1630 -580 1650 {}
N -580 1650 -580 1670 {}
N -620 1600 -620 1650 {}
N -620 1650 -620 1700 {}
N -620 1650 -660 1650 {}
C {devices/lab_pin.sym} -660 1650 0 0 {name=l162 lab=trim3}
N -580 1650 -540 1650 {}
C {devices/lab_pin.sym} -540 1650 0 1 {name=l161 lab=trimb3}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1600 0 0 {name=MIrp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1570 0 0 {name=l239 lab=vdda}
C {devices/lab_pin.sym} -380 1600 0 0 {name=l240 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1700 0 0 {name=MIrn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1700 0 0 {name=l236 lab=vssa}
C {devices/lab_pin.sym} -380 1730 0 0 {name=l235 lab=vssa}
N -380 1630 -380 1650 {}
N -380 1650 -380 1670 {}
N -420 1600 -420 1650 {}
N -420 1650 -420 1700 {}
N -420 1650 -460 1650 {}
C {devices/lab_pin.sym} -460 1650 0 0 {name=l238 lab=rst}
N -380 1650 -340 1650 {}
C {devices/lab_pin.sym} -340 1650 0 1 {name=l237 lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1600 0 0 {name=MIep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 1570 0 0 {name=l907 lab=vdda}
C {devices/lab_pin.sym} -180 1600 0 0 {name=l908 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1700 0 0 {name=MIen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 1700 0 0 {name=l904 lab=vssa}
C {devices/lab_pin.sym} -180 1730 0 0 {name=l903 lab=vssa}
N -180 1630 -180 1650 {}
N -180 1650 -180 1670 {}
N -220 1600 -220 1650 {}
N -220 1650 -220 1700 {}
N -220 1650 -260 1650 {}
C {devices/lab_pin.sym} -260 1650 0 0 {name=l906 lab=en}
N -180 1650 -140 1650 {}
C {devices/lab_pin.sym} -140 1650 0 1 {name=l905 lab=enb}
