v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signal path} 40 -440 0 0 0.4 0.4 {}
T {bias reference with start-up} 40 480 0 0 0.4 0.4 {}
T {replica bias} 780 480 0 0 0.4 0.4 {}
T {M5 and M7 gate line} 1180 480 0 0 0.4 0.4 {}
T {gate line filters} 1440 480 0 0 0.4 0.4 {}
N 40 160 120 160 {}
N 120 160 280 160 {}
N 120 160 120 190 {}
N 120 250 120 270 {}
N 280 90 280 160 {}
N 220 60 240 60 {}
N 280 60 290 60 {}
N 290 60 290 130 {}
N 280 -130 280 -110 {}
N 280 -50 280 -10 {}
N 280 -10 280 30 {}
N 280 -10 440 -10 {}
N 280 160 440 160 {}
N 440 50 440 100 {}
N 440 100 640 100 {}
N 640 100 780 100 {}
N 640 -30 640 -10 {}
N 640 50 640 100 {}
N 820 100 830 100 {}
N 830 100 830 130 {}
N 820 130 830 130 {}
N 820 130 820 150 {}
N 440 220 440 290 {}
N 440 290 640 290 {}
N 640 290 980 290 {}
N 640 140 640 160 {}
N 640 220 640 290 {}
N 1020 290 1030 290 {}
N 1030 290 1030 320 {}
N 1020 320 1030 320 {}
N 1020 320 1020 340 {}
N 820 -60 820 70 {}
N 820 -60 1020 -60 {}
N 1020 -60 1180 -60 {}
N 1020 -60 1020 260 {}
N 1020 -200 1030 -200 {}
N 1030 -230 1030 -200 {}
N 1020 -230 1030 -230 {}
N 1020 -250 1020 -230 {}
N 960 -200 980 -200 {}
N 1020 -170 1020 -60 {}
N 1420 60 1430 60 {}
N 1430 60 1430 90 {}
N 1420 90 1430 90 {}
N 1420 90 1420 110 {}
N 1180 -60 1180 60 {}
N 1180 60 1380 60 {}
N 1180 -130 1180 -60 {}
N 1180 -300 1180 -190 {}
N 1180 -300 1740 -300 {}
N 1740 -300 1740 -60 {}
N 1420 -200 1430 -200 {}
N 1430 -230 1430 -200 {}
N 1420 -230 1430 -230 {}
N 1420 -250 1420 -230 {}
N 1360 -200 1380 -200 {}
N 1420 -170 1420 -60 {}
N 1420 -60 1420 30 {}
N 1580 -250 1580 -230 {}
N 1580 -170 1580 -60 {}
N 1420 -60 1580 -60 {}
N 1580 -60 1740 -60 {}
N 1740 -60 1820 -60 {}
N 170 580 180 580 {}
N 170 550 170 580 {}
N 170 550 180 550 {}
N 180 530 180 550 {}
N 320 580 330 580 {}
N 330 550 330 580 {}
N 320 550 330 550 {}
N 320 530 320 550 {}
N 220 580 250 580 {}
N 250 580 280 580 {}
N 250 580 250 640 {}
N 250 640 320 640 {}
N 320 610 320 640 {}
N 320 640 320 690 {}
N 170 720 180 720 {}
N 170 720 170 750 {}
N 170 750 180 750 {}
N 180 750 180 770 {}
N 320 720 330 720 {}
N 330 720 330 770 {}
N 220 720 250 720 {}
N 250 720 280 720 {}
N 250 660 250 720 {}
N 180 660 250 660 {}
N 180 610 180 660 {}
N 180 660 180 690 {}
N 320 750 320 830 {}
N 320 890 320 910 {}
N 640 580 650 580 {}
N 650 550 650 580 {}
N 640 550 650 550 {}
N 640 530 640 550 {}
N 580 580 600 580 {}
N 640 720 650 720 {}
N 650 720 650 750 {}
N 640 750 650 750 {}
N 640 750 640 770 {}
N 580 720 600 720 {}
N 640 610 640 690 {}
N 420 650 440 650 {}
N 480 600 480 620 {}
N 480 680 480 700 {}
N 480 650 490 650 {}
N 490 650 490 720 {}
N 860 580 870 580 {}
N 870 550 870 580 {}
N 860 550 870 550 {}
N 860 530 860 550 {}
N 800 580 820 580 {}
N 860 720 870 720 {}
N 870 720 870 750 {}
N 860 750 870 750 {}
N 860 750 860 770 {}
N 860 610 860 650 {}
N 860 650 860 690 {}
N 800 650 860 650 {}
N 800 650 800 720 {}
N 800 720 820 720 {}
N 1060 580 1070 580 {}
N 1070 550 1070 580 {}
N 1060 550 1070 550 {}
N 1060 530 1060 550 {}
N 1000 580 1020 580 {}
N 1060 720 1070 720 {}
N 1070 720 1070 770 {}
N 1060 610 1060 650 {}
N 1060 650 1060 690 {}
N 1000 650 1060 650 {}
N 1000 650 1000 720 {}
N 1000 720 1020 720 {}
N 1060 750 1060 830 {}
N 1060 890 1060 910 {}
N 1500 550 1500 570 {}
N 1500 630 1500 660 {}
N 1500 660 1500 680 {}
N 1480 660 1500 660 {}
N 1500 740 1500 760 {}
N 1700 550 1700 570 {}
N 1700 630 1700 660 {}
N 1700 660 1700 680 {}
N 1680 660 1700 660 {}
N 1700 740 1700 760 {}
N 1900 550 1900 570 {}
N 1900 630 1900 660 {}
N 1900 660 1900 680 {}
N 1880 660 1900 660 {}
N 1900 740 1900 760 {}
N 1260 530 1260 550 {}
N 1260 550 1270 550 {}
N 1270 550 1270 580 {}
N 1260 580 1270 580 {}
N 1200 580 1220 580 {}
N 1200 580 1200 650 {}
N 1200 650 1260 650 {}
N 1260 610 1260 650 {}
N 1260 650 1260 690 {}
N 1200 720 1220 720 {}
N 1260 720 1270 720 {}
N 1270 720 1270 750 {}
N 1260 750 1270 750 {}
N 1260 750 1260 770 {}
C {devices/ipin.sym} 40 160 0 0 {name=pin lab=in}
C {devices/opin.sym} 1820 -60 0 0 {name=pout lab=out}
C {devices/iopin.sym} 40 -300 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} 40 -260 0 0 {name=pvss lab=vss}
C {sg13g2_pr/rppd.sym} 120 220 0 0 {name=RB w=4e-6 l=1.58e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 120 270 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 260 60 0 0 {name=M1 w=10e-6 l=0.13e-6 ng=2 m=6 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 60 0 0 {name=l2 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 290 130 2 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 280 -80 0 0 {name=R1 w=2e-6 l=1.505e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 440 20 0 0 {name=C3 w=18.205e-6 l=18.205e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 190 0 0 {name=Cc w=25.765e-6 l=25.765e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_wire.sym} 360 -10 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=g3}
C {sg13g2_pr/rppd.sym} 640 20 0 0 {name=RG3 w=0.5e-6 l=19.415e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l7 sig_type=std_logic lab=vb2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 100 0 0 {name=M3 w=10e-6 l=0.13e-6 ng=2 m=2 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 760 290 0 0 {name=l9 sig_type=std_logic lab=g2}
C {sg13g2_pr/rppd.sym} 640 190 0 0 {name=RG2 w=0.5e-6 l=19.415e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 640 140 0 0 {name=l10 sig_type=std_logic lab=vb2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 290 0 0 {name=M2 w=10e-6 l=0.13e-6 ng=2 m=13 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 920 -60 0 0 {name=l12 sig_type=std_logic lab=z}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 1000 -200 0 0 {name=M5 w=10e-6 l=0.2e-6 ng=2 m=13 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 60 0 0 {name=M4 w=10e-6 l=0.13e-6 ng=2 m=13 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1180 -160 0 0 {name=Rf w=2e-6 l=1.21e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 1400 -200 0 0 {name=M7 w=10e-6 l=0.2e-6 ng=2 m=2 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -200 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 1580 -200 0 0 {name=RL4 w=2e-6 l=1.665e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 1 {name=MB3 w=55e-6 l=0.4e-6 ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 530 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 580 0 0 {name=MB4 w=55e-6 l=0.4e-6 ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 250 640 0 0 {name=l21 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 1 {name=MB1 w=15e-6 l=1e-6 ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 770 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=MB2 w=60e-6 l=1e-6 ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 330 770 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 660 0 0 {name=l24 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 800 0 0 {name=l25 sig_type=std_logic lab=nr}
C {sg13g2_pr/rppd.sym} 320 860 0 0 {name=RREF w=1e-6 l=6.785e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 320 910 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 580 0 0 {name=MS3 w=0.15e-6 l=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 530 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 580 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 720 0 0 {name=MS2 w=20e-6 l=1e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 770 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 720 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 640 650 2 0 {name=l31 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 650 0 0 {name=MS1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 650 0 0 {name=l32 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 480 600 0 0 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 480 700 0 0 {name=l34 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 490 720 2 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 580 0 0 {name=MB5 w=125e-6 l=0.4e-6 ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 530 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 580 0 0 {name=l37 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=MB6 w=5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 650 2 0 {name=l39 sig_type=std_logic lab=vb2r}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 580 0 0 {name=MB7 w=120e-6 l=0.4e-6 ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 530 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 580 0 0 {name=l41 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=MB8 w=5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 770 2 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 650 2 0 {name=l43 sig_type=std_logic lab=vb1r}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l44 sig_type=std_logic lab=rbr}
C {sg13g2_pr/rppd.sym} 1060 860 0 0 {name=RBR w=1e-6 l=5.61e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RFP w=0.5e-6 l=9.57e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l46 sig_type=std_logic lab=pc}
C {sg13g2_pr/cap_cmim.sym} 1500 710 0 0 {name=CFP w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1500 760 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1700 600 0 0 {name=RF2 w=0.5e-6 l=9.57e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l49 sig_type=std_logic lab=vb2r}
C {sg13g2_pr/cap_cmim.sym} 1700 710 0 0 {name=CF2 w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l50 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 1700 760 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1900 600 0 0 {name=RF1 w=0.5e-6 l=9.57e-6 b=0 m=1 model=rppd body=vss spiceprefix=X text_size_3=0}
C {devices/lab_pin.sym} 1900 550 0 0 {name=l52 sig_type=std_logic lab=vb1r}
C {sg13g2_pr/cap_cmim.sym} 1900 710 0 0 {name=CF1 w=36.46e-6 l=36.46e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1880 660 0 0 {name=l53 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1900 760 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 580 0 0 {name=MB9 w=5e-6 l=0.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 530 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 650 2 0 {name=l56 sig_type=std_logic lab=pc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 720 0 0 {name=MB10 w=40e-6 l=1e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l57 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1260 770 0 0 {name=l58 sig_type=std_logic lab=vss}
