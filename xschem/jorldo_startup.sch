v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up one-shot and C2} -800 -520 0 0 0.5 0.5 {}
T {rppd for its low TC, 483 kohm} 40 -110 0 0 0.2 0.2 {}
T {10 pF, RC 4.9 us} 40 110 0 0 0.2 0.2 {}
T {empties 10 pF in about 10 ns} 240 140 0 0 0.2 0.2 {}
T {long channels keep the crowbar current low on the slow ramp} 460 -160 0 0 0.2 0.2 {}
T {C2, 40 pF, holds set below the boot-limited ramp of vout} 1040 280 0 0 0.2 0.2 {}
T {hv, since the floating plate follows set} 1240 440 0 0 0.2 0.2 {}
T {shorts C2 while boot is low, so C2 does not load set; hv, because an lv switch with its gate on
vlogic and its body on ground sits exactly at the rating, and bootb rings 28 mV over vlogic at fast_hot} 1440 440 0 0 0.2 0.2 {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=vlogic}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=gnd}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=en}
C {opin.sym} -800 -280 0 0 {name=p4 lab=boot}
C {iopin.sym} -800 -240 0 0 {name=p5 lab=set}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -300 0 0 {name=x1 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} -440 -300 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} -360 -300 0 1 {name=l2 sig_type=std_logic lab=enb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -300 0 0 {name=x2 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} -240 -300 0 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} -160 -300 0 1 {name=l4 sig_type=std_logic lab=charge}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=0.5e-6 l=940e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l5 sig_type=std_logic lab=charge}
C {lab_pin.sym} 0 -70 0 1 {name=l6 sig_type=std_logic lab=rc}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l7 sig_type=std_logic lab=rc}
C {lab_pin.sym} 0 130 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l9 sig_type=std_logic lab=rc}
C {lab_pin.sym} 180 100 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 130 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 220 100 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M2 l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 380 -100 0 0 {name=l14 sig_type=std_logic lab=rc}
C {lab_pin.sym} 420 -70 0 1 {name=l15 sig_type=std_logic lab=arm}
C {lab_pin.sym} 420 -100 0 1 {name=l16 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l17 sig_type=std_logic lab=arm}
C {lab_pin.sym} 380 100 0 0 {name=l18 sig_type=std_logic lab=rc}
C {lab_pin.sym} 420 130 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 100 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 0 0 0 {name=x3 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 660 0 0 0 {name=l21 sig_type=std_logic lab=arm}
C {lab_pin.sym} 740 0 0 1 {name=l22 sig_type=std_logic lab=timeout}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 0 0 0 {name=x4 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 940 -20 0 0 {name=l23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 940 20 0 0 {name=l24 sig_type=std_logic lab=timeout}
C {lab_pin.sym} 1060 0 0 1 {name=l25 sig_type=std_logic lab=pulse}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1300 0 0 0 {name=x5 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1260 0 0 0 {name=l26 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1340 0 0 1 {name=l27 sig_type=std_logic lab=boot}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C2 model=cap_cmim w=163e-6 l=163e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l28 sig_type=std_logic lab=set}
C {lab_pin.sym} 1000 330 0 1 {name=l29 sig_type=std_logic lab=plate}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M4 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l30 sig_type=std_logic lab=plate}
C {lab_pin.sym} 1180 400 0 0 {name=l31 sig_type=std_logic lab=boot}
C {lab_pin.sym} 1220 430 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 400 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l34 sig_type=std_logic lab=plate}
C {lab_pin.sym} 1380 400 0 0 {name=l40 sig_type=std_logic lab=bootb}
C {lab_pin.sym} 1420 430 0 1 {name=l35 sig_type=std_logic lab=set}
C {lab_pin.sym} 1420 400 0 1 {name=l41 sig_type=std_logic lab=gnd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 150 0 0 {name=x6 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1260 150 0 0 {name=l42 sig_type=std_logic lab=boot}
C {lab_pin.sym} 1340 150 0 1 {name=l43 sig_type=std_logic lab=bootb}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l36 sig_type=std_logic lab=rc}
C {lab_pin.sym} 600 330 0 1 {name=l37 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l38 sig_type=std_logic lab=plate}
C {lab_pin.sym} 1600 430 0 1 {name=l39 sig_type=std_logic lab=gnd}
T {50 fF on bootb, so the inverter's own output rings less over vlogic when boot rises} 1640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 240 0 0 {name=C5 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l40 sig_type=std_logic lab=bootb}
C {lab_pin.sym} 1600 270 0 1 {name=l41 sig_type=std_logic lab=gnd}
