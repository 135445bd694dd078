v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {10 uA = 1.75 dac units, mirrored from the dac lines} 200 -360 0 0 0.3 0.3 {}
T {source and sink keep the dac unit length so the ratio holds over corners} 200 -330 0 0 0.3 0.3 {}
T {sink 8u, not 8.75u: its drain sits 0.15 V above the dac sink and draws more} 200 -300 0 0 0.3 0.3 {}
T {rseg = 2.44k, 0.855 of 4 rrep / (21 x 1.75), the threshold scale of the loop refit} 200 -270 0 0 0.3 0.3 {}
T {vref takes the difference between source and sink} 200 -240 0 0 0.3 0.3 {}
T {each gate pair sees 14k (string and ri) and 10 fF, as qp and qn do per pair of their seven gates,} 200 -210 0 0 0.3 0.3 {}
T {so the kickback moves both pairs of a comparator to one common mode} 200 -180 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} 0 -260 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} 0 -240 0 0 {name=p4 lab=dbp}
C {devices/iopin.sym} 0 -220 0 0 {name=p5 lab=dbn}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=tp3}
C {devices/iopin.sym} 0 -180 0 0 {name=p7 lab=tp2}
C {devices/iopin.sym} 0 -160 0 0 {name=p8 lab=tp1}
C {devices/iopin.sym} 0 -140 0 0 {name=p9 lab=t0}
C {devices/iopin.sym} 0 -120 0 0 {name=p10 lab=tm1}
C {devices/iopin.sym} 0 -100 0 0 {name=p11 lab=tm2}
C {devices/iopin.sym} 0 -80 0 0 {name=p12 lab=tm3}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP1 l=6u w=27.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l2 lab=dbp}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l3 lab=s3p}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1 l=20u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l5 lab=s3m}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=dbn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 320 200 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=s3p}
C {devices/lab_pin.sym} 500 30 0 0 {name=l10 lab=s2p}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R2 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l11 lab=s2p}
C {devices/lab_pin.sym} 560 30 0 0 {name=l12 lab=s1p}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=R3 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=s1p}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=vref}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=R4 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l15 lab=vref}
C {devices/lab_pin.sym} 680 30 0 0 {name=l16 lab=s1m}
C {sg13g2_pr/rppd.sym} 740 0 0 0 {name=R5 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l17 lab=s1m}
C {devices/lab_pin.sym} 740 30 0 0 {name=l18 lab=s2m}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R6 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l19 lab=s2m}
C {devices/lab_pin.sym} 800 30 0 0 {name=l20 lab=s3m}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=RI1 w=1e-6 l=25.71e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l21 lab=s3p}
C {devices/lab_pin.sym} 500 230 0 0 {name=l22 lab=tp3}
C {sg13g2_pr/rppd.sym} 560 200 0 0 {name=RI2 w=1e-6 l=35.21e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 170 0 0 {name=l23 lab=s2p}
C {devices/lab_pin.sym} 560 230 0 0 {name=l24 lab=tp2}
C {sg13g2_pr/rppd.sym} 620 200 0 0 {name=RI3 w=1e-6 l=44.72e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 lab=s1p}
C {devices/lab_pin.sym} 620 230 0 0 {name=l26 lab=tp1}
C {sg13g2_pr/rppd.sym} 680 200 0 0 {name=RI4 w=1e-6 l=54.22e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 680 170 0 0 {name=l27 lab=vref}
C {devices/lab_pin.sym} 680 230 0 0 {name=l28 lab=t0}
C {sg13g2_pr/rppd.sym} 740 200 0 0 {name=RI5 w=1e-6 l=44.72e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 170 0 0 {name=l29 lab=s1m}
C {devices/lab_pin.sym} 740 230 0 0 {name=l30 lab=tm1}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RI6 w=1e-6 l=35.21e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l31 lab=s2m}
C {devices/lab_pin.sym} 800 230 0 0 {name=l32 lab=tm2}
C {sg13g2_pr/rppd.sym} 860 200 0 0 {name=RI7 w=1e-6 l=25.71e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 170 0 0 {name=l33 lab=s3m}
C {devices/lab_pin.sym} 860 230 0 0 {name=l34 lab=tm3}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l35 lab=s3p}
C {devices/lab_pin.sym} 900 30 0 0 {name=l36 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 960 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l37 lab=s2p}
C {devices/lab_pin.sym} 960 30 0 0 {name=l38 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1020 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l39 lab=s1p}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1080 0 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l41 lab=s1m}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l42 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1140 0 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l43 lab=s2m}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l45 lab=s3m}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l46 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=CI1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l47 lab=tp3}
C {devices/lab_pin.sym} 900 230 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 960 200 0 0 {name=CI2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l49 lab=tp2}
C {devices/lab_pin.sym} 960 230 0 0 {name=l50 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1020 200 0 0 {name=CI3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l51 lab=tp1}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l52 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1080 200 0 0 {name=CI4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l53 lab=t0}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l54 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1140 200 0 0 {name=CI5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1140 170 0 0 {name=l55 lab=tm1}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l56 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CI6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l57 lab=tm2}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l58 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1260 200 0 0 {name=CI7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l59 lab=tm3}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l60 lab=vssa}
