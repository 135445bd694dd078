v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {unit i: t high sinks iu from outp and sources iu into outn} -400 -760 0 0 0.3 0.3 {}
T {iu = 3.84 uA from the dac lines, 0.67 of the dac unit, from the loop refit} -400 -730 0 0 0.3 0.3 {}
T {sink keeps the 20u length of the dac unit so the ratio holds over corners} -20 -120 0 0 0.3 0.3 {}
T {small devices, errors are noise-shaped} -20 -90 0 0 0.3 0.3 {}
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
C {devices/iopin.sym} -400 -200 0 0 {name=p21 lab=outp}
C {devices/iopin.sym} -400 -180 0 0 {name=p22 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS1 l=3u w=5.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1_1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1_2 lab=dbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1_3 lab=ps1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l1_4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPC1 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1_5 lab=ps1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1_6 lab=dbpc}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1_7 lab=pc1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l1_8 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1_9 lab=pc1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1_10 lab=t1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l1_11 lab=outp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l1_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l1_13 lab=pc1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l1_14 lab=tb1}
C {devices/lab_pin.sym} 220 430 0 0 {name=l1_15 lab=outn}
C {devices/lab_pin.sym} 220 400 0 0 {name=l1_16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l1_17 lab=outp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1_18 lab=t1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l1_19 lab=nc1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l1_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l1_21 lab=outn}
C {devices/lab_pin.sym} 180 600 0 0 {name=l1_22 lab=tb1}
C {devices/lab_pin.sym} 220 630 0 0 {name=l1_23 lab=nc1}
C {devices/lab_pin.sym} 220 600 0 0 {name=l1_24 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNC1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l1_25 lab=nc1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1_26 lab=dbnc}
C {devices/lab_pin.sym} 20 830 0 0 {name=l1_27 lab=ns1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l1_28 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNS1 l=20u w=3.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l1_29 lab=ns1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l1_30 lab=dbn}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l1_31 lab=vssa}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l1_32 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPS2 l=3u w=5.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l2_1 lab=vdda}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2_2 lab=dbp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l2_3 lab=ps2}
C {devices/lab_pin.sym} 520 0 0 0 {name=l2_4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MPC2 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l2_5 lab=ps2}
C {devices/lab_pin.sym} 480 200 0 0 {name=l2_6 lab=dbpc}
C {devices/lab_pin.sym} 520 230 0 0 {name=l2_7 lab=pc2}
C {devices/lab_pin.sym} 520 200 0 0 {name=l2_8 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MPP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l2_9 lab=pc2}
C {devices/lab_pin.sym} 480 400 0 0 {name=l2_10 lab=t2}
C {devices/lab_pin.sym} 520 430 0 0 {name=l2_11 lab=outp}
C {devices/lab_pin.sym} 520 400 0 0 {name=l2_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l2_13 lab=pc2}
C {devices/lab_pin.sym} 680 400 0 0 {name=l2_14 lab=tb2}
C {devices/lab_pin.sym} 720 430 0 0 {name=l2_15 lab=outn}
C {devices/lab_pin.sym} 720 400 0 0 {name=l2_16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l2_17 lab=outp}
C {devices/lab_pin.sym} 480 600 0 0 {name=l2_18 lab=t2}
C {devices/lab_pin.sym} 520 630 0 0 {name=l2_19 lab=nc2}
C {devices/lab_pin.sym} 520 600 0 0 {name=l2_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MNN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l2_21 lab=outn}
C {devices/lab_pin.sym} 680 600 0 0 {name=l2_22 lab=tb2}
C {devices/lab_pin.sym} 720 630 0 0 {name=l2_23 lab=nc2}
C {devices/lab_pin.sym} 720 600 0 0 {name=l2_24 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MNC2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l2_25 lab=nc2}
C {devices/lab_pin.sym} 480 800 0 0 {name=l2_26 lab=dbnc}
C {devices/lab_pin.sym} 520 830 0 0 {name=l2_27 lab=ns2}
C {devices/lab_pin.sym} 520 800 0 0 {name=l2_28 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MNS2 l=20u w=3.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l2_29 lab=ns2}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l2_30 lab=dbn}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l2_31 lab=vssa}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l2_32 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPS3 l=3u w=5.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l3_1 lab=vdda}
C {devices/lab_pin.sym} 980 0 0 0 {name=l3_2 lab=dbp}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l3_3 lab=ps3}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l3_4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPC3 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l3_5 lab=ps3}
C {devices/lab_pin.sym} 980 200 0 0 {name=l3_6 lab=dbpc}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l3_7 lab=pc3}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l3_8 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l3_9 lab=pc3}
C {devices/lab_pin.sym} 980 400 0 0 {name=l3_10 lab=t3}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l3_11 lab=outp}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l3_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l3_13 lab=pc3}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l3_14 lab=tb3}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l3_15 lab=outn}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l3_16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MNP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l3_17 lab=outp}
C {devices/lab_pin.sym} 980 600 0 0 {name=l3_18 lab=t3}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l3_19 lab=nc3}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l3_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l3_21 lab=outn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l3_22 lab=tb3}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l3_23 lab=nc3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l3_24 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNC3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l3_25 lab=nc3}
C {devices/lab_pin.sym} 980 800 0 0 {name=l3_26 lab=dbnc}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l3_27 lab=ns3}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l3_28 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MNS3 l=20u w=3.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l3_29 lab=ns3}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l3_30 lab=dbn}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l3_31 lab=vssa}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l3_32 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPS4 l=3u w=5.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l4_1 lab=vdda}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l4_2 lab=dbp}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l4_3 lab=ps4}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l4_4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPC4 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l4_5 lab=ps4}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l4_6 lab=dbpc}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l4_7 lab=pc4}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l4_8 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l4_9 lab=pc4}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l4_10 lab=t4}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l4_11 lab=outp}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l4_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MPN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l4_13 lab=pc4}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l4_14 lab=tb4}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l4_15 lab=outn}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l4_16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l4_17 lab=outp}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l4_18 lab=t4}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l4_19 lab=nc4}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l4_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MNN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l4_21 lab=outn}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l4_22 lab=tb4}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l4_23 lab=nc4}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l4_24 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MNC4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l4_25 lab=nc4}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l4_26 lab=dbnc}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l4_27 lab=ns4}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l4_28 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNS4 l=20u w=3.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l4_29 lab=ns4}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l4_30 lab=dbn}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l4_31 lab=vssa}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l4_32 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPS5 l=3u w=5.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l5_1 lab=vdda}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l5_2 lab=dbp}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l5_3 lab=ps5}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l5_4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPC5 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l5_5 lab=ps5}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l5_6 lab=dbpc}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l5_7 lab=pc5}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l5_8 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l5_9 lab=pc5}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l5_10 lab=t5}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l5_11 lab=outp}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l5_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MPN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l5_13 lab=pc5}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l5_14 lab=tb5}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l5_15 lab=outn}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l5_16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l5_17 lab=outp}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l5_18 lab=t5}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l5_19 lab=nc5}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l5_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MNN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l5_21 lab=outn}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l5_22 lab=tb5}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l5_23 lab=nc5}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l5_24 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNC5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l5_25 lab=nc5}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l5_26 lab=dbnc}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l5_27 lab=ns5}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l5_28 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNS5 l=20u w=3.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l5_29 lab=ns5}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l5_30 lab=dbn}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l5_31 lab=vssa}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l5_32 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MPS6 l=3u w=5.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l6_1 lab=vdda}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l6_2 lab=dbp}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l6_3 lab=ps6}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l6_4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=MPC6 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l6_5 lab=ps6}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l6_6 lab=dbpc}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l6_7 lab=pc6}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l6_8 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MPP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l6_9 lab=pc6}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l6_10 lab=t6}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l6_11 lab=outp}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l6_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MPN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l6_13 lab=pc6}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l6_14 lab=tb6}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l6_15 lab=outn}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l6_16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MNP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l6_17 lab=outp}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l6_18 lab=t6}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l6_19 lab=nc6}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l6_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MNN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l6_21 lab=outn}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l6_22 lab=tb6}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l6_23 lab=nc6}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l6_24 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 800 0 0 {name=MNC6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l6_25 lab=nc6}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l6_26 lab=dbnc}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l6_27 lab=ns6}
C {devices/lab_pin.sym} 2520 800 0 0 {name=l6_28 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MNS6 l=20u w=3.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 0 {name=l6_29 lab=ns6}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l6_30 lab=dbn}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l6_31 lab=vssa}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l6_32 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPS7 l=3u w=5.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l7_1 lab=vdda}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l7_2 lab=dbp}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l7_3 lab=ps7}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l7_4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MPC7 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l7_5 lab=ps7}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l7_6 lab=dbpc}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l7_7 lab=pc7}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l7_8 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MPP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l7_9 lab=pc7}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l7_10 lab=t7}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l7_11 lab=outp}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l7_12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 400 0 0 {name=MPN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l7_13 lab=pc7}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l7_14 lab=tb7}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l7_15 lab=outn}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l7_16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MNP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l7_17 lab=outp}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l7_18 lab=t7}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l7_19 lab=nc7}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l7_20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MNN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l7_21 lab=outn}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l7_22 lab=tb7}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l7_23 lab=nc7}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l7_24 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MNC7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 0 {name=l7_25 lab=nc7}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l7_26 lab=dbnc}
C {devices/lab_pin.sym} 3020 830 0 0 {name=l7_27 lab=ns7}
C {devices/lab_pin.sym} 3020 800 0 0 {name=l7_28 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=MNS7 l=20u w=3.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 970 0 0 {name=l7_29 lab=ns7}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l7_30 lab=dbn}
C {devices/lab_pin.sym} 3020 1030 0 0 {name=l7_31 lab=vssa}
C {devices/lab_pin.sym} 3020 1000 0 0 {name=l7_32 lab=vssa}
