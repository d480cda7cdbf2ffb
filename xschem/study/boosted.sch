v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signal path} 40 -240 0 0 0.4 0.4 {}
T {bias reference with start-up} 40 620 0 0 0.4 0.4 {}
T {replica bias lines} 780 620 0 0 0.4 0.4 {}
T {M7 gate line} 1640 620 0 0 0.4 0.4 {}
T {bias line bypass} 2140 620 0 0 0.4 0.4 {}
N 40 200 100 200 {}
N 100 200 300 200 {}
N 300 200 720 200 {}
N 100 200 100 230 {}
N 100 290 100 310 {}
N 300 200 300 230 {}
N 300 290 300 420 {}
N 460 340 460 360 {}
N 300 420 460 420 {}
N 460 420 600 420 {}
N 640 420 650 420 {}
N 650 420 650 450 {}
N 650 450 640 450 {}
N 640 450 640 470 {}
N 640 270 640 290 {}
N 640 350 640 370 {}
N 640 370 640 390 {}
N 640 370 920 370 {}
N 300 0 300 20 {}
N 500 0 500 20 {}
N 300 80 500 80 {}
N 500 80 680 80 {}
N 720 80 730 80 {}
N 730 80 730 150 {}
N 720 110 720 200 {}
N 720 -100 720 -80 {}
N 720 -20 720 -10 {}
N 720 -10 720 50 {}
N 720 -10 920 -10 {}
N 1120 -30 1120 -10 {}
N 920 50 1120 50 {}
N 1120 50 1260 50 {}
N 1300 20 1300 0 {}
N 1300 50 1310 50 {}
N 1310 50 1310 120 {}
N 1300 80 1300 240 {}
N 1300 240 1300 400 {}
N 1300 240 1420 240 {}
N 1120 350 1120 370 {}
N 920 430 1120 430 {}
N 1120 430 1260 430 {}
N 1300 430 1310 430 {}
N 1310 430 1310 460 {}
N 1310 460 1300 460 {}
N 1300 460 1300 480 {}
N 1420 300 1560 300 {}
N 1560 300 1720 300 {}
N 1760 300 1770 300 {}
N 1770 300 1770 330 {}
N 1770 330 1760 330 {}
N 1760 330 1760 350 {}
N 1560 240 1560 300 {}
N 1560 160 1560 180 {}
N 1560 160 1760 160 {}
N 1760 160 1920 160 {}
N 1920 160 2060 160 {}
N 1760 270 1760 160 {}
N 1760 80 1770 80 {}
N 1770 80 1770 50 {}
N 1770 50 1760 50 {}
N 1760 50 1760 30 {}
N 1760 110 1760 160 {}
N 1700 80 1720 80 {}
N 1920 50 1920 70 {}
N 1920 130 1920 160 {}
N 170 720 180 720 {}
N 170 690 170 720 {}
N 170 690 180 690 {}
N 180 670 180 690 {}
N 320 720 330 720 {}
N 330 690 330 720 {}
N 320 690 330 690 {}
N 320 670 320 690 {}
N 220 720 250 720 {}
N 250 720 280 720 {}
N 250 720 250 780 {}
N 250 780 320 780 {}
N 320 750 320 780 {}
N 320 780 320 830 {}
N 170 860 180 860 {}
N 170 860 170 890 {}
N 170 890 180 890 {}
N 180 890 180 910 {}
N 320 860 330 860 {}
N 330 860 330 910 {}
N 220 860 250 860 {}
N 250 860 280 860 {}
N 250 800 250 860 {}
N 180 800 250 800 {}
N 180 750 180 800 {}
N 180 800 180 830 {}
N 320 890 320 970 {}
N 320 1030 320 1050 {}
N 640 720 650 720 {}
N 650 690 650 720 {}
N 640 690 650 690 {}
N 640 670 640 690 {}
N 580 720 600 720 {}
N 640 860 650 860 {}
N 650 860 650 890 {}
N 640 890 650 890 {}
N 640 890 640 910 {}
N 580 860 600 860 {}
N 640 750 640 830 {}
N 420 790 440 790 {}
N 480 740 480 760 {}
N 480 820 480 840 {}
N 480 790 490 790 {}
N 490 790 490 860 {}
N 860 720 870 720 {}
N 870 720 870 690 {}
N 870 690 860 690 {}
N 860 690 860 670 {}
N 800 720 820 720 {}
N 860 750 860 790 {}
N 860 790 860 830 {}
N 860 790 800 790 {}
N 800 790 800 860 {}
N 800 860 820 860 {}
N 860 860 870 860 {}
N 870 860 870 910 {}
N 860 890 860 970 {}
N 860 1030 860 1050 {}
N 1060 720 1070 720 {}
N 1070 720 1070 690 {}
N 1070 690 1060 690 {}
N 1060 690 1060 670 {}
N 1000 720 1020 720 {}
N 1060 750 1060 790 {}
N 1060 790 1060 830 {}
N 1060 790 1000 790 {}
N 1000 790 1000 860 {}
N 1000 860 1020 860 {}
N 1060 860 1070 860 {}
N 1070 860 1070 890 {}
N 1070 890 1060 890 {}
N 1060 890 1060 910 {}
N 1260 720 1270 720 {}
N 1270 720 1270 690 {}
N 1270 690 1260 690 {}
N 1260 690 1260 670 {}
N 1200 720 1220 720 {}
N 1260 750 1260 790 {}
N 1260 790 1260 830 {}
N 1260 790 1200 790 {}
N 1200 790 1200 860 {}
N 1200 860 1220 860 {}
N 1260 860 1270 860 {}
N 1270 860 1270 890 {}
N 1270 890 1260 890 {}
N 1260 890 1260 910 {}
N 1460 670 1460 700 {}
N 1460 760 1460 790 {}
N 1460 790 1460 830 {}
N 1400 860 1420 860 {}
N 1460 860 1470 860 {}
N 1470 860 1470 890 {}
N 1470 890 1460 890 {}
N 1460 890 1460 910 {}
N 1760 720 1770 720 {}
N 1770 720 1770 690 {}
N 1770 690 1760 690 {}
N 1760 690 1760 670 {}
N 1700 720 1720 720 {}
N 1700 720 1700 790 {}
N 1700 790 1760 790 {}
N 1760 750 1760 790 {}
N 1760 790 1760 830 {}
N 1700 860 1720 860 {}
N 1760 860 1770 860 {}
N 1770 860 1770 890 {}
N 1770 890 1760 890 {}
N 1760 890 1760 910 {}
N 1960 690 1960 710 {}
N 1960 770 1960 800 {}
N 1960 800 1960 820 {}
N 1940 800 1960 800 {}
N 1960 880 1960 900 {}
N 2220 700 2220 720 {}
N 2220 780 2220 800 {}
N 2420 700 2420 720 {}
N 2420 780 2420 800 {}
N 2620 700 2620 720 {}
N 2620 780 2620 800 {}
N 2820 700 2820 720 {}
N 2820 780 2820 800 {}
C {devices/ipin.sym} 40 200 0 0 {name=pin lab=in}
C {devices/opin.sym} 2060 160 0 0 {name=pout lab=out}
C {devices/iopin.sym} 40 -160 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} 40 -120 0 0 {name=pvss lab=vss}
C {devices/lab_wire.sym} 520 200 0 0 {name=l1 sig_type=std_logic lab=in}
C {sg13g2_pr/rppd.sym} 100 260 0 0 {name=RB w=1e-6 l=0.82e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 100 310 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=C6 w=54.005e-6 l=54.005e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 390 0 0 {name=RG6 w=0.5e-6 l=19.415e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 460 340 0 0 {name=l3 sig_type=std_logic lab=vb6}
C {devices/lab_wire.sym} 380 420 0 0 {name=l4 sig_type=std_logic lab=g6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 620 420 0 0 {name=M6 w=5.2e-6 l=0.13e-6 ng=2 m=25 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 470 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 640 320 0 0 {name=R6 w=3e-6 l=1.14e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 640 270 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 780 370 0 0 {name=l7 sig_type=std_logic lab=gb}
C {sg13g2_pr/cap_cmim.sym} 300 50 0 0 {name=C1 w=42.235e-6 l=42.235e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l8 sig_type=std_logic lab=gb}
C {sg13g2_pr/rppd.sym} 500 50 0 0 {name=RG1 w=0.5e-6 l=19.415e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=vb1}
C {devices/lab_wire.sym} 380 80 0 0 {name=l10 sig_type=std_logic lab=g1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 80 0 0 {name=M1 w=5.2e-6 l=0.1353e-6 ng=2 m=3 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 730 150 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 -50 0 0 {name=R1 w=1e-6 l=2.325e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 820 -10 0 0 {name=l13 sig_type=std_logic lab=x}
C {sg13g2_pr/cap_cmim.sym} 920 20 0 0 {name=C3 w=29.38e-6 l=29.38e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 20 0 0 {name=RG3 w=0.5e-6 l=19.415e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l14 sig_type=std_logic lab=vb3}
C {devices/lab_wire.sym} 1000 50 0 0 {name=l15 sig_type=std_logic lab=g3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1280 50 0 0 {name=M3 w=5.2e-6 l=0.13e-6 ng=2 m=4 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1310 120 2 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1360 240 0 0 {name=l18 sig_type=std_logic lab=z}
C {sg13g2_pr/cap_cmim.sym} 920 400 0 0 {name=Cc w=35.715e-6 l=35.715e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 400 0 0 {name=RG2 w=0.5e-6 l=19.415e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l19 sig_type=std_logic lab=vb2}
C {devices/lab_wire.sym} 1000 430 0 0 {name=l20 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1280 430 0 0 {name=M2 w=5.2e-6 l=0.13e-6 ng=2 m=10 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1420 270 0 0 {name=Cz w=10.46e-6 l=10.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_wire.sym} 1640 300 0 0 {name=l22 sig_type=std_logic lab=zo}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1740 300 0 0 {name=M4 w=5.2e-6 l=0.13e-6 ng=2 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 350 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 210 0 0 {name=Rf w=2e-6 l=2.145e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 1740 80 0 0 {name=M7 w=2.77e-6 l=0.14e-6 ng=2 m=24 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 80 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 1920 100 0 0 {name=RL4 w=2e-6 l=2.06e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1920 50 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 1 {name=MB3 w=55e-6 l=0.4e-6 ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 670 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 720 0 0 {name=MB4 w=55e-6 l=0.4e-6 ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 250 780 0 0 {name=l29 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 1 {name=MB1 w=15e-6 l=1e-6 ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 910 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=MB2 w=60e-6 l=1e-6 ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 330 910 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 800 0 0 {name=l32 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 940 0 0 {name=l33 sig_type=std_logic lab=nr}
C {sg13g2_pr/rppd.sym} 320 1000 0 0 {name=RREF w=1e-6 l=6.785e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 320 1050 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 720 0 0 {name=MS3 w=0.15e-6 l=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 670 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 720 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 860 0 0 {name=MS2 w=20e-6 l=1e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 910 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 860 0 0 {name=l38 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 640 790 2 0 {name=l39 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 790 0 0 {name=MS1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 790 0 0 {name=l40 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 480 740 0 0 {name=l41 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 480 840 0 0 {name=l42 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 490 860 2 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 720 0 0 {name=MB7 w=104.5e-6 l=0.4e-6 ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 670 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 720 0 0 {name=l45 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 860 0 0 {name=MB8 w=2.6e-6 l=0.1353e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 790 2 0 {name=l46 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 870 910 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 940 0 0 {name=l48 sig_type=std_logic lab=rbr}
C {sg13g2_pr/rppd.sym} 860 1000 0 0 {name=RBR w=1e-6 l=6.29e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 860 1050 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=MB5 w=80.545e-6 l=0.4e-6 ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 720 0 0 {name=l51 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 860 0 0 {name=MB6 w=2.6e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 790 2 0 {name=l52 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 720 0 0 {name=MB11 w=92.18e-6 l=0.4e-6 ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 670 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l55 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 860 0 0 {name=MB12 w=2.6e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 790 2 0 {name=l56 sig_type=std_logic lab=vb6}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1460 730 0 0 {name=RB3 w=1e-6 l=3.575e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1460 670 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 790 2 0 {name=l59 sig_type=std_logic lab=vb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 860 0 0 {name=MB13 w=15e-6 l=1e-6 ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 860 0 0 {name=l60 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1460 910 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 720 0 0 {name=MB9 w=1.385e-6 l=0.14e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 670 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 790 2 0 {name=l63 sig_type=std_logic lab=pc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 860 0 0 {name=MB10 w=13.33e-6 l=1e-6 ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 860 0 0 {name=l64 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1760 910 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1960 740 0 0 {name=RFP w=0.5e-6 l=9.57e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1960 690 0 0 {name=l66 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1940 800 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1960 850 0 0 {name=CFP w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1960 900 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2220 750 0 0 {name=CF1 w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l69 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2420 750 0 0 {name=CF2 w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l71 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2620 750 0 0 {name=CF6 w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2620 700 0 0 {name=l73 sig_type=std_logic lab=vb6}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2820 750 0 0 {name=CF3 w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2820 700 0 0 {name=l75 sig_type=std_logic lab=vb3}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l76 sig_type=std_logic lab=vss}
