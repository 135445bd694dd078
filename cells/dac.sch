v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {unit i: t high sinks iu from outp and sources iu into outn} -400 -760 0 0 0.3 0.3 {}
T {iu = 5.714 uA, same gate lines as the replica in bias} -400 -730 0 0 0.3 0.3 {}
T {source 16u/6u and sink 5u/20u: about 100 um2 each for 0.2% unit sigma} -400 -700 0 0 0.3 0.3 {}
T {long pmos source in moderate inversion, 0.18 V vds at slow (1.08 V, 0.6 V out)} -400 -670 0 0 0.3 0.3 {}
T {small cascode and switches keep the switched node fast (0.3 ns settling at slow)} -400 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=dbp}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=dbpc}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=dbnc}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=dbn}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=t1}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=t2}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=t3}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=t4}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=t5}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=t6}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=t7}
C {devices/iopin.sym} -400 -340 0 0 {name=p14 lab=tb1}
C {devices/iopin.sym} -400 -320 0 0 {name=p15 lab=tb2}
C {devices/iopin.sym} -400 -300 0 0 {name=p16 lab=tb3}
C {devices/iopin.sym} -400 -280 0 0 {name=p17 lab=tb4}
C {devices/iopin.sym} -400 -260 0 0 {name=p18 lab=tb5}
C {devices/iopin.sym} -400 -240 0 0 {name=p19 lab=tb6}
C {devices/iopin.sym} -400 -220 0 0 {name=p20 lab=tb7}
C {devices/iopin.sym} 3500 480 0 0 {name=p21 lab=outp}
C {devices/iopin.sym} 3500 520 0 0 {name=p22 lab=outn}
T {source, 100 um2 for matching} -400 -10 0 0 0.25 0.25 {}
T {cascode, small for speed} -400 190 0 0 0.25 0.25 {}
T {switches, minimum length} -400 490 0 0 0.25 0.25 {}
T {cascode, small for speed} -400 790 0 0 0.25 0.25 {}
T {sink, 100 um2 for matching} -400 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS1 l=6u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1_1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1_2 lab=dbp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1_4 lab=vdda}
N 20 30 20 170 {}
C {devices/lab_wire.sym} 20 100 0 0 {name=l1_3 lab=ps1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPC1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1_6 lab=dbpc}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1_8 lab=vdda}
N 20 230 20 300 {}
N 20 300 20 370 {}
N 20 300 220 300 {}
N 220 300 220 370 {}
C {devices/lab_wire.sym} 120 300 0 0 {name=l1_7 lab=pc1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 1 {name=MPN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 400 0 0 {name=l1_16 lab=vdda}
N -20 400 -20 600 {}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1_10 lab=t1}
N 260 400 260 600 {}
C {devices/lab_pin.sym} 260 400 0 1 {name=l1_14 lab=tb1}
N 20 430 20 480 {}
N 20 480 20 570 {}
N 220 430 220 520 {}
N 220 520 220 570 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 1 {name=MNN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 600 0 0 {name=l1_24 lab=vssa}
N 20 630 20 700 {}
N 20 700 20 770 {}
N 220 630 220 700 {}
N 220 700 20 700 {}
C {devices/lab_wire.sym} 120 700 0 0 {name=l1_19 lab=nc1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNC1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1_26 lab=dbnc}
C {devices/lab_pin.sym} 20 800 0 1 {name=l1_28 lab=vssa}
N 20 830 20 970 {}
C {devices/lab_wire.sym} 20 900 0 0 {name=l1_27 lab=ns1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNS1 l=20u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l1_30 lab=dbn}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l1_31 lab=vssa}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l1_32 lab=vssa}
N 20 480 520 480 {}
N 220 520 720 520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPS2 l=6u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l2_1 lab=vdda}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=dbp}
C {devices/lab_pin.sym} 520 0 0 1 {name=l2_4 lab=vdda}
N 520 30 520 170 {}
C {devices/lab_wire.sym} 520 100 0 0 {name=l2_3 lab=ps2}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MPC2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=l2_6 lab=dbpc}
C {devices/lab_pin.sym} 520 200 0 1 {name=l2_8 lab=vdda}
N 520 230 520 300 {}
N 520 300 520 370 {}
N 520 300 720 300 {}
N 720 300 720 370 {}
C {devices/lab_wire.sym} 620 300 0 0 {name=l2_7 lab=pc2}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MPP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 400 0 1 {name=l2_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 400 0 1 {name=MPN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 400 0 0 {name=l2_16 lab=vdda}
N 480 400 480 600 {}
C {devices/lab_pin.sym} 480 400 0 0 {name=l2_10 lab=t2}
N 760 400 760 600 {}
C {devices/lab_pin.sym} 760 400 0 1 {name=l2_14 lab=tb2}
N 520 430 520 480 {}
N 520 480 520 570 {}
N 720 430 720 520 {}
N 720 520 720 570 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MNP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 600 0 1 {name=l2_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 600 0 1 {name=MNN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 600 0 0 {name=l2_24 lab=vssa}
N 520 630 520 700 {}
N 520 700 520 770 {}
N 720 630 720 700 {}
N 720 700 520 700 {}
C {devices/lab_wire.sym} 620 700 0 0 {name=l2_19 lab=nc2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MNC2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 800 0 0 {name=l2_26 lab=dbnc}
C {devices/lab_pin.sym} 520 800 0 1 {name=l2_28 lab=vssa}
N 520 830 520 970 {}
C {devices/lab_wire.sym} 520 900 0 0 {name=l2_27 lab=ns2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MNS2 l=20u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l2_30 lab=dbn}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l2_31 lab=vssa}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l2_32 lab=vssa}
N 520 480 1020 480 {}
N 720 520 1220 520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPS3 l=6u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l3_1 lab=vdda}
C {devices/lab_pin.sym} 980 0 0 0 {name=l3_2 lab=dbp}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l3_4 lab=vdda}
N 1020 30 1020 170 {}
C {devices/lab_wire.sym} 1020 100 0 0 {name=l3_3 lab=ps3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPC3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l3_6 lab=dbpc}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l3_8 lab=vdda}
N 1020 230 1020 300 {}
N 1020 300 1020 370 {}
N 1020 300 1220 300 {}
N 1220 300 1220 370 {}
C {devices/lab_wire.sym} 1120 300 0 0 {name=l3_7 lab=pc3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l3_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 1 {name=MPN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l3_16 lab=vdda}
N 980 400 980 600 {}
C {devices/lab_pin.sym} 980 400 0 0 {name=l3_10 lab=t3}
N 1260 400 1260 600 {}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l3_14 lab=tb3}
N 1020 430 1020 480 {}
N 1020 480 1020 570 {}
N 1220 430 1220 520 {}
N 1220 520 1220 570 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MNP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l3_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 1 {name=MNN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l3_24 lab=vssa}
N 1020 630 1020 700 {}
N 1020 700 1020 770 {}
N 1220 630 1220 700 {}
N 1220 700 1020 700 {}
C {devices/lab_wire.sym} 1120 700 0 0 {name=l3_19 lab=nc3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNC3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 800 0 0 {name=l3_26 lab=dbnc}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l3_28 lab=vssa}
N 1020 830 1020 970 {}
C {devices/lab_wire.sym} 1020 900 0 0 {name=l3_27 lab=ns3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MNS3 l=20u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l3_30 lab=dbn}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l3_31 lab=vssa}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l3_32 lab=vssa}
N 1020 480 1520 480 {}
N 1220 520 1720 520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPS4 l=6u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l4_1 lab=vdda}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l4_2 lab=dbp}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l4_4 lab=vdda}
N 1520 30 1520 170 {}
C {devices/lab_wire.sym} 1520 100 0 0 {name=l4_3 lab=ps4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPC4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l4_6 lab=dbpc}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l4_8 lab=vdda}
N 1520 230 1520 300 {}
N 1520 300 1520 370 {}
N 1520 300 1720 300 {}
N 1720 300 1720 370 {}
C {devices/lab_wire.sym} 1620 300 0 0 {name=l4_7 lab=pc4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l4_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 400 0 1 {name=MPN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l4_16 lab=vdda}
N 1480 400 1480 600 {}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l4_10 lab=t4}
N 1760 400 1760 600 {}
C {devices/lab_pin.sym} 1760 400 0 1 {name=l4_14 lab=tb4}
N 1520 430 1520 480 {}
N 1520 480 1520 570 {}
N 1720 430 1720 520 {}
N 1720 520 1720 570 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l4_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 600 0 1 {name=MNN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l4_24 lab=vssa}
N 1520 630 1520 700 {}
N 1520 700 1520 770 {}
N 1720 630 1720 700 {}
N 1720 700 1520 700 {}
C {devices/lab_wire.sym} 1620 700 0 0 {name=l4_19 lab=nc4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MNC4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l4_26 lab=dbnc}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l4_28 lab=vssa}
N 1520 830 1520 970 {}
C {devices/lab_wire.sym} 1520 900 0 0 {name=l4_27 lab=ns4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNS4 l=20u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l4_30 lab=dbn}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l4_31 lab=vssa}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l4_32 lab=vssa}
N 1520 480 2020 480 {}
N 1720 520 2220 520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPS5 l=6u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l5_1 lab=vdda}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l5_2 lab=dbp}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l5_4 lab=vdda}
N 2020 30 2020 170 {}
C {devices/lab_wire.sym} 2020 100 0 0 {name=l5_3 lab=ps5}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPC5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l5_6 lab=dbpc}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l5_8 lab=vdda}
N 2020 230 2020 300 {}
N 2020 300 2020 370 {}
N 2020 300 2220 300 {}
N 2220 300 2220 370 {}
C {devices/lab_wire.sym} 2120 300 0 0 {name=l5_7 lab=pc5}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l5_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 400 0 1 {name=MPN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l5_16 lab=vdda}
N 1980 400 1980 600 {}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l5_10 lab=t5}
N 2260 400 2260 600 {}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l5_14 lab=tb5}
N 2020 430 2020 480 {}
N 2020 480 2020 570 {}
N 2220 430 2220 520 {}
N 2220 520 2220 570 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l5_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 600 0 1 {name=MNN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l5_24 lab=vssa}
N 2020 630 2020 700 {}
N 2020 700 2020 770 {}
N 2220 630 2220 700 {}
N 2220 700 2020 700 {}
C {devices/lab_wire.sym} 2120 700 0 0 {name=l5_19 lab=nc5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNC5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l5_26 lab=dbnc}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l5_28 lab=vssa}
N 2020 830 2020 970 {}
C {devices/lab_wire.sym} 2020 900 0 0 {name=l5_27 lab=ns5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNS5 l=20u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l5_30 lab=dbn}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l5_31 lab=vssa}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l5_32 lab=vssa}
N 2020 480 2520 480 {}
N 2220 520 2720 520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MPS6 l=6u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l6_1 lab=vdda}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l6_2 lab=dbp}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l6_4 lab=vdda}
N 2520 30 2520 170 {}
C {devices/lab_wire.sym} 2520 100 0 0 {name=l6_3 lab=ps6}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=MPC6 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l6_6 lab=dbpc}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l6_8 lab=vdda}
N 2520 230 2520 300 {}
N 2520 300 2520 370 {}
N 2520 300 2720 300 {}
N 2720 300 2720 370 {}
C {devices/lab_wire.sym} 2620 300 0 0 {name=l6_7 lab=pc6}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MPP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l6_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 400 0 1 {name=MPN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l6_16 lab=vdda}
N 2480 400 2480 600 {}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l6_10 lab=t6}
N 2760 400 2760 600 {}
C {devices/lab_pin.sym} 2760 400 0 1 {name=l6_14 lab=tb6}
N 2520 430 2520 480 {}
N 2520 480 2520 570 {}
N 2720 430 2720 520 {}
N 2720 520 2720 570 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MNP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l6_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 600 0 1 {name=MNN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l6_24 lab=vssa}
N 2520 630 2520 700 {}
N 2520 700 2520 770 {}
N 2720 630 2720 700 {}
N 2720 700 2520 700 {}
C {devices/lab_wire.sym} 2620 700 0 0 {name=l6_19 lab=nc6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 800 0 0 {name=MNC6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l6_26 lab=dbnc}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l6_28 lab=vssa}
N 2520 830 2520 970 {}
C {devices/lab_wire.sym} 2520 900 0 0 {name=l6_27 lab=ns6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MNS6 l=20u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l6_30 lab=dbn}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l6_31 lab=vssa}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l6_32 lab=vssa}
N 2520 480 3020 480 {}
N 2720 520 3220 520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPS7 l=6u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l7_1 lab=vdda}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l7_2 lab=dbp}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l7_4 lab=vdda}
N 3020 30 3020 170 {}
C {devices/lab_wire.sym} 3020 100 0 0 {name=l7_3 lab=ps7}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MPC7 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l7_6 lab=dbpc}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l7_8 lab=vdda}
N 3020 230 3020 300 {}
N 3020 300 3020 370 {}
N 3020 300 3220 300 {}
N 3220 300 3220 370 {}
C {devices/lab_wire.sym} 3120 300 0 0 {name=l7_7 lab=pc7}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MPP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l7_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 400 0 1 {name=MPN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l7_16 lab=vdda}
N 2980 400 2980 600 {}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l7_10 lab=t7}
N 3260 400 3260 600 {}
C {devices/lab_pin.sym} 3260 400 0 1 {name=l7_14 lab=tb7}
N 3020 430 3020 480 {}
N 3020 480 3020 570 {}
N 3220 430 3220 520 {}
N 3220 520 3220 570 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MNP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l7_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 600 0 1 {name=MNN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l7_24 lab=vssa}
N 3020 630 3020 700 {}
N 3020 700 3020 770 {}
N 3220 630 3220 700 {}
N 3220 700 3020 700 {}
C {devices/lab_wire.sym} 3120 700 0 0 {name=l7_19 lab=nc7}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MNC7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l7_26 lab=dbnc}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l7_28 lab=vssa}
N 3020 830 3020 970 {}
C {devices/lab_wire.sym} 3020 900 0 0 {name=l7_27 lab=ns7}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=MNS7 l=20u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l7_30 lab=dbn}
C {devices/lab_pin.sym} 3020 1030 0 1 {name=l7_31 lab=vssa}
C {devices/lab_pin.sym} 3020 1000 0 1 {name=l7_32 lab=vssa}
N 3020 480 3360 480 {}
N 3360 480 3500 480 {}
N 3220 520 3400 520 {}
N 3400 520 3500 520 {}
C {sg13g2_pr/cap_cpara.sym} 3360 450 2 0 {name=Cwoutp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3360 420 0 0 {name=lwoutpb lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3400 550 0 0 {name=Cwoutn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3400 580 0 0 {name=lwoutnb lab=vssa}
T {wire load: output bus across the seven units} 3300 620 0 0 0.25 0.25 {}
