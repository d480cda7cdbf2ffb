v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signal path} 40 -240 0 0 0.4 0.4 {}
T {bias reference with start-up} 40 780 0 0 0.4 0.4 {}
T {replica bias lines} 780 780 0 0 0.4 0.4 {}
T {M7 gate line} 1640 780 0 0 0.4 0.4 {}
T {M8 gate line} 2140 780 0 0 0.4 0.4 {}
T {bias line bypass} 2480 780 0 0 0.4 0.4 {}
N 40 200 100 200 {}
N 100 200 300 200 {}
N 100 200 100 230 {}
N 100 290 100 310 {}
N 300 200 300 230 {}
N 300 290 300 580 {}
N 460 500 460 520 {}
N 300 580 460 580 {}
N 460 580 860 580 {}
N 900 580 910 580 {}
N 910 580 910 610 {}
N 910 610 900 610 {}
N 900 610 900 630 {}
N 900 530 900 550 {}
N 300 0 300 20 {}
N 500 0 500 20 {}
N 300 80 500 80 {}
N 500 80 940 80 {}
N 980 80 990 80 {}
N 990 80 990 150 {}
N 980 110 980 200 {}
N 980 -100 980 -80 {}
N 980 -20 980 -10 {}
N 980 -10 980 50 {}
N 980 -10 1180 -10 {}
N 1380 -30 1380 -10 {}
N 1180 50 1380 50 {}
N 1380 50 1520 50 {}
N 1560 20 1560 0 {}
N 1560 50 1570 50 {}
N 1570 50 1570 120 {}
N 1560 80 1560 240 {}
N 1560 240 1560 560 {}
N 1560 240 1680 240 {}
N 1380 510 1380 530 {}
N 1180 590 1380 590 {}
N 1380 590 1520 590 {}
N 1560 590 1570 590 {}
N 1570 590 1570 620 {}
N 1570 620 1560 620 {}
N 1560 620 1560 640 {}
N 1680 300 1820 300 {}
N 1820 300 1980 300 {}
N 2020 300 2030 300 {}
N 2030 300 2030 330 {}
N 2030 330 2020 330 {}
N 2020 330 2020 350 {}
N 1820 240 1820 300 {}
N 1820 160 1820 180 {}
N 1820 160 2020 160 {}
N 2020 160 2180 160 {}
N 2180 160 2320 160 {}
N 2020 270 2020 160 {}
N 2020 80 2030 80 {}
N 2030 80 2030 50 {}
N 2030 50 2020 50 {}
N 2020 50 2020 30 {}
N 2020 110 2020 160 {}
N 1960 80 1980 80 {}
N 2180 50 2180 70 {}
N 2180 130 2180 160 {}
N 170 880 180 880 {}
N 170 850 170 880 {}
N 170 850 180 850 {}
N 180 830 180 850 {}
N 320 880 330 880 {}
N 330 850 330 880 {}
N 320 850 330 850 {}
N 320 830 320 850 {}
N 220 880 250 880 {}
N 250 880 280 880 {}
N 250 880 250 940 {}
N 250 940 320 940 {}
N 320 910 320 940 {}
N 320 940 320 990 {}
N 170 1020 180 1020 {}
N 170 1020 170 1050 {}
N 170 1050 180 1050 {}
N 180 1050 180 1070 {}
N 320 1020 330 1020 {}
N 330 1020 330 1070 {}
N 220 1020 250 1020 {}
N 250 1020 280 1020 {}
N 250 960 250 1020 {}
N 180 960 250 960 {}
N 180 910 180 960 {}
N 180 960 180 990 {}
N 320 1050 320 1130 {}
N 320 1190 320 1210 {}
N 640 880 650 880 {}
N 650 850 650 880 {}
N 640 850 650 850 {}
N 640 830 640 850 {}
N 580 880 600 880 {}
N 640 1020 650 1020 {}
N 650 1020 650 1050 {}
N 640 1050 650 1050 {}
N 640 1050 640 1070 {}
N 580 1020 600 1020 {}
N 640 910 640 990 {}
N 420 950 440 950 {}
N 480 900 480 920 {}
N 480 980 480 1000 {}
N 480 950 490 950 {}
N 490 950 490 1020 {}
N 860 880 870 880 {}
N 870 880 870 850 {}
N 870 850 860 850 {}
N 860 850 860 830 {}
N 800 880 820 880 {}
N 860 910 860 950 {}
N 860 950 860 990 {}
N 860 950 800 950 {}
N 800 950 800 1020 {}
N 800 1020 820 1020 {}
N 860 1020 870 1020 {}
N 870 1020 870 1070 {}
N 860 1050 860 1130 {}
N 860 1190 860 1210 {}
N 1060 880 1070 880 {}
N 1070 880 1070 850 {}
N 1070 850 1060 850 {}
N 1060 850 1060 830 {}
N 1000 880 1020 880 {}
N 1060 910 1060 950 {}
N 1060 950 1060 990 {}
N 1060 950 1000 950 {}
N 1000 950 1000 1020 {}
N 1000 1020 1020 1020 {}
N 1060 1020 1070 1020 {}
N 1070 1020 1070 1050 {}
N 1070 1050 1060 1050 {}
N 1060 1050 1060 1070 {}
N 1260 880 1270 880 {}
N 1270 880 1270 850 {}
N 1270 850 1260 850 {}
N 1260 850 1260 830 {}
N 1200 880 1220 880 {}
N 1260 910 1260 950 {}
N 1260 950 1260 990 {}
N 1260 950 1200 950 {}
N 1200 950 1200 1020 {}
N 1200 1020 1220 1020 {}
N 1260 1020 1270 1020 {}
N 1270 1020 1270 1050 {}
N 1270 1050 1260 1050 {}
N 1260 1050 1260 1070 {}
N 1460 830 1460 860 {}
N 1460 920 1460 950 {}
N 1460 950 1460 990 {}
N 1400 1020 1420 1020 {}
N 1460 1020 1470 1020 {}
N 1470 1020 1470 1050 {}
N 1470 1050 1460 1050 {}
N 1460 1050 1460 1070 {}
N 1760 880 1770 880 {}
N 1770 880 1770 850 {}
N 1770 850 1760 850 {}
N 1760 850 1760 830 {}
N 1700 880 1720 880 {}
N 1700 880 1700 950 {}
N 1700 950 1760 950 {}
N 1760 910 1760 950 {}
N 1760 950 1760 990 {}
N 1700 1020 1720 1020 {}
N 1760 1020 1770 1020 {}
N 1770 1020 1770 1050 {}
N 1770 1050 1760 1050 {}
N 1760 1050 1760 1070 {}
N 1960 850 1960 870 {}
N 1960 930 1960 960 {}
N 1960 960 1960 980 {}
N 1940 960 1960 960 {}
N 1960 1040 1960 1060 {}
N 2560 860 2560 880 {}
N 2560 940 2560 960 {}
N 2760 860 2760 880 {}
N 2760 940 2760 960 {}
N 2960 860 2960 880 {}
N 2960 940 2960 960 {}
N 3160 860 3160 880 {}
N 3160 940 3160 960 {}
N 300 200 560 200 {}
N 560 200 980 200 {}
N 560 200 560 230 {}
N 560 290 560 460 {}
N 560 460 680 460 {}
N 680 460 860 460 {}
N 680 380 680 400 {}
N 900 460 910 460 {}
N 910 460 910 430 {}
N 910 430 900 430 {}
N 900 430 900 410 {}
N 900 490 900 530 {}
N 900 530 1060 530 {}
N 1060 530 1180 530 {}
N 1060 430 1060 450 {}
N 1060 510 1060 530 {}
N 2240 880 2250 880 {}
N 2250 880 2250 850 {}
N 2250 850 2240 850 {}
N 2240 850 2240 830 {}
N 2180 880 2200 880 {}
N 2180 880 2180 950 {}
N 2180 950 2240 950 {}
N 2240 910 2240 950 {}
N 2240 950 2240 990 {}
N 2180 1020 2200 1020 {}
N 2240 1020 2250 1020 {}
N 2250 1020 2250 1050 {}
N 2250 1050 2240 1050 {}
N 2240 1050 2240 1070 {}
N 3360 860 3360 880 {}
N 3360 940 3360 960 {}
C {devices/ipin.sym} 40 200 0 0 {name=pin lab=in}
C {devices/opin.sym} 2320 160 0 0 {name=pout lab=out}
C {devices/iopin.sym} 40 -160 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} 40 -120 0 0 {name=pvss lab=vss}
C {devices/lab_wire.sym} 520 200 0 0 {name=l1 sig_type=std_logic lab=in}
C {sg13g2_pr/rppd.sym} 100 260 0 0 {name=RB w=1e-6 l=1.04e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 100 310 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=C6 w=56.69e-6 l=56.69e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 550 0 0 {name=RG6 w=0.5e-6 l=19.415e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 460 500 0 0 {name=l3 sig_type=std_logic lab=vb6}
C {devices/lab_wire.sym} 380 580 0 0 {name=l4 sig_type=std_logic lab=g6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 880 580 0 0 {name=M6 w=6.48e-6 l=0.13e-6 ng=2 m=18 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 630 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1040 530 0 0 {name=l7 sig_type=std_logic lab=gb}
C {sg13g2_pr/cap_cmim.sym} 300 50 0 0 {name=C1 w=26.025e-6 l=26.025e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l8 sig_type=std_logic lab=gb}
C {sg13g2_pr/rppd.sym} 500 50 0 0 {name=RG1 w=0.5e-6 l=19.415e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=vb1}
C {devices/lab_wire.sym} 380 80 0 0 {name=l10 sig_type=std_logic lab=g1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 960 80 0 0 {name=M1 w=6.48e-6 l=0.13e-6 ng=2 m=2 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 990 150 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 980 -50 0 0 {name=R1 w=1e-6 l=2.33e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1080 -10 0 0 {name=l13 sig_type=std_logic lab=x}
C {sg13g2_pr/cap_cmim.sym} 1180 20 0 0 {name=C3 w=40.03e-6 l=40.03e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1380 20 0 0 {name=RG3 w=0.5e-6 l=19.415e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l14 sig_type=std_logic lab=vb3}
C {devices/lab_wire.sym} 1260 50 0 0 {name=l15 sig_type=std_logic lab=g3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1540 50 0 0 {name=M3 w=6.48e-6 l=0.13e-6 ng=2 m=4 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1570 120 2 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1620 240 0 0 {name=l18 sig_type=std_logic lab=z}
C {sg13g2_pr/cap_cmim.sym} 1180 560 0 0 {name=Cc w=39.865e-6 l=39.865e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1380 560 0 0 {name=RG2 w=0.5e-6 l=19.415e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l19 sig_type=std_logic lab=vb2}
C {devices/lab_wire.sym} 1260 590 0 0 {name=l20 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1540 590 0 0 {name=M2 w=6.48e-6 l=0.13e-6 ng=2 m=6 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 640 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 270 0 0 {name=Cz w=11.76e-6 l=11.76e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_wire.sym} 1900 300 0 0 {name=l22 sig_type=std_logic lab=zo}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 300 0 0 {name=M4 w=6.48e-6 l=0.13e-6 ng=2 m=12 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 210 0 0 {name=Rf w=2e-6 l=1.755e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 2000 80 0 0 {name=M7 w=4.675e-6 l=0.13e-6 ng=2 m=10 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 80 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 2180 100 0 0 {name=RL4 w=2e-6 l=1.98e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 2180 50 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 1 {name=MB3 w=55.35e-6 l=0.4e-6 ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 830 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=MB4 w=55.35e-6 l=0.4e-6 ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 250 940 0 0 {name=l29 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1020 0 1 {name=MB1 w=14.34e-6 l=1e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1070 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=MB2 w=57.36e-6 l=1e-6 ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 330 1070 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 960 0 0 {name=l32 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l33 sig_type=std_logic lab=nr}
C {sg13g2_pr/rppd.sym} 320 1160 0 0 {name=RREF w=1e-6 l=6.835e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 320 1210 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 880 0 0 {name=MS3 w=0.15e-6 l=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 830 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 880 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1020 0 0 {name=MS2 w=20e-6 l=1e-6 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1020 0 0 {name=l38 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 640 950 2 0 {name=l39 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 950 0 0 {name=MS1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 950 0 0 {name=l40 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 480 900 0 0 {name=l41 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l42 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 490 1020 2 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=MB7 w=249.63e-6 l=0.4e-6 ng=107 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 830 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 880 0 0 {name=l45 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1020 0 0 {name=MB8 w=6.48e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 950 2 0 {name=l46 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 870 1070 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l48 sig_type=std_logic lab=rbr}
C {sg13g2_pr/rppd.sym} 860 1160 0 0 {name=RBR w=1e-6 l=2.35e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 860 1210 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=MB5 w=256.315e-6 l=0.4e-6 ng=110 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l51 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1020 0 0 {name=MB6 w=6.48e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 950 2 0 {name=l52 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 880 0 0 {name=MB11 w=237.28e-6 l=0.4e-6 ng=102 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 830 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 880 0 0 {name=l55 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1020 0 0 {name=MB12 w=6.48e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 950 2 0 {name=l56 sig_type=std_logic lab=vb6}
C {devices/lab_pin.sym} 1260 1070 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1460 890 0 0 {name=RB3 w=1e-6 l=1.965e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 950 2 0 {name=l59 sig_type=std_logic lab=vb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1020 0 0 {name=MB13 w=14.34e-6 l=1e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1020 0 0 {name=l60 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1460 1070 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 880 0 0 {name=MB9 w=2.34e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 830 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 950 2 0 {name=l63 sig_type=std_logic lab=pc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1020 0 0 {name=MB10 w=25.795e-6 l=1e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1020 0 0 {name=l64 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1760 1070 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1960 900 0 0 {name=RFP w=0.5e-6 l=9.57e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1960 850 0 0 {name=l66 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1940 960 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1960 1010 0 0 {name=CFP w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1960 1060 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2560 910 0 0 {name=CF1 w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2560 860 0 0 {name=l69 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 2560 960 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2760 910 0 0 {name=CF2 w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2760 860 0 0 {name=l71 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 2760 960 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2960 910 0 0 {name=CF6 w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2960 860 0 0 {name=l73 sig_type=std_logic lab=vb6}
C {devices/lab_pin.sym} 2960 960 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3160 910 0 0 {name=CF3 w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 3160 860 0 0 {name=l75 sig_type=std_logic lab=vb3}
C {devices/lab_pin.sym} 3160 960 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 260 0 0 {name=C8 w=52.99e-6 l=52.99e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 680 430 0 0 {name=RG8 w=0.5e-6 l=19.415e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 680 380 0 0 {name=l77 sig_type=std_logic lab=vb8}
C {devices/lab_wire.sym} 620 460 0 0 {name=l78 sig_type=std_logic lab=g8}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 880 460 0 0 {name=M8 w=4.675e-6 l=0.13e-6 ng=2 m=10 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 410 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1060 480 0 0 {name=R6 w=3e-6 l=1.78e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 880 0 0 {name=MB14 w=2.34e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2240 830 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 950 2 0 {name=l82 sig_type=std_logic lab=vb8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 1020 0 0 {name=MB15 w=23.69e-6 l=1e-6 ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1020 0 0 {name=l83 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2240 1070 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3360 910 0 0 {name=CF8 w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 3360 860 0 0 {name=l85 sig_type=std_logic lab=vb8}
C {devices/lab_pin.sym} 3360 960 0 0 {name=l86 sig_type=std_logic lab=vdd}
