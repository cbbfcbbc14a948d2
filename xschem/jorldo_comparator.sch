v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -800 -720 0 0 0.5 0.5 {}
T {latch input pair, 9.6 um2 a device, driven by the preamplifier} -420 250 0 0 0.2 0.2 {}
T {tail, hv so that edges on cmp_en meet no lv pair, about 70 to 140 uA over the rail} 60 440 0 0 0.2 0.2 {}
T {The tail stays on while cmp_en is high, so the pair's gate charge does not move at the strobe.} -220 480 0 0 0.2 0.2 {}
T {This keeps kickback into the VREF side small during the decision.} -220 505 0 0 0.2 0.2 {}
T {latch NMOS, small so the pair keeps control, 0.4 of their offset reaches the input} 260 -10 0 0 0.2 0.2 {}
T {latch PMOS} 260 -210 0 0 0.2 0.2 {}
T {reset, minimum length} 460 -210 0 0 0.2 0.2 {}
T {buffers give both latch nodes the same load} 940 -160 0 0 0.2 0.2 {}
T {cmp_en low forces q low and holds the clock off} 1200 180 0 0 0.2 0.2 {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=vlogic}
C {ipin.sym} -800 -560 0 0 {name=p2 lab=gnd}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=inn}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=strobe}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=cmp_en}
C {opin.sym} -800 -360 0 0 {name=p7 lab=dout}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M1 l=1.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} -220 200 0 0 {name=l2 sig_type=std_logic lab=an}
C {lab_pin.sym} -180 230 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 200 0 1 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=1.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=xn}
C {lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M0 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=cmp_en}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l13 sig_type=std_logic lab=lm}
C {lab_pin.sym} -220 0 0 0 {name=l14 sig_type=std_logic lab=lp}
C {lab_pin.sym} -180 30 0 1 {name=l15 sig_type=std_logic lab=xp}
C {lab_pin.sym} -180 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 sig_type=std_logic lab=lp}
C {lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=lm}
C {lab_pin.sym} 220 30 0 1 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 0 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l21 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} -220 -200 0 0 {name=l22 sig_type=std_logic lab=lp}
C {lab_pin.sym} -180 -170 0 1 {name=l23 sig_type=std_logic lab=lm}
C {lab_pin.sym} -180 -200 0 1 {name=l24 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l25 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 180 -200 0 0 {name=l26 sig_type=std_logic lab=lm}
C {lab_pin.sym} 220 -170 0 1 {name=l27 sig_type=std_logic lab=lp}
C {lab_pin.sym} 220 -200 0 1 {name=l28 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l29 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} -420 -200 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} -380 -170 0 1 {name=l31 sig_type=std_logic lab=lm}
C {lab_pin.sym} -380 -200 0 1 {name=l32 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l33 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 380 -200 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -170 0 1 {name=l35 sig_type=std_logic lab=lp}
C {lab_pin.sym} 420 -200 0 1 {name=l36 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l37 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} -420 0 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} -380 30 0 1 {name=l39 sig_type=std_logic lab=xp}
C {lab_pin.sym} -380 0 0 1 {name=l40 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l41 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 380 0 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l43 sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 0 0 1 {name=l44 sig_type=std_logic lab=vlogic}
T {integration caps, 200 fF, stretch the first phase} -760 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 200 0 0 {name=C7 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 170 0 1 {name=l75 sig_type=std_logic lab=xp}
C {lab_pin.sym} -800 230 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C8 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l77 sig_type=std_logic lab=xn}
C {lab_pin.sym} 800 230 0 1 {name=l78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -600 200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -600 170 0 1 {name=l45 sig_type=std_logic lab=xp}
C {lab_pin.sym} -600 230 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l47 sig_type=std_logic lab=xn}
C {lab_pin.sym} 600 230 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -600 0 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -600 -30 0 1 {name=l49 sig_type=std_logic lab=lm}
C {lab_pin.sym} -600 30 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l51 sig_type=std_logic lab=lp}
C {lab_pin.sym} 600 30 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 630 0 1 {name=l54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l55 sig_type=std_logic lab=clk}
C {lab_pin.sym} 200 630 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 -400 0 0 {name=x1 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 940 -420 0 0 {name=l57 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 940 -380 0 0 {name=l58 sig_type=std_logic lab=cmp_en}
C {lab_pin.sym} 1060 -400 0 1 {name=l59 sig_type=std_logic lab=clka}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -250 0 0 {name=x2 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 960 -250 0 0 {name=l60 sig_type=std_logic lab=cmp_en}
C {lab_pin.sym} 1040 -250 0 1 {name=l61 sig_type=std_logic lab=enb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -100 0 0 {name=x3 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 960 -100 0 0 {name=l62 sig_type=std_logic lab=lm}
C {lab_pin.sym} 1040 -100 0 1 {name=l63 sig_type=std_logic lab=sp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 50 0 0 {name=x4 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 960 50 0 0 {name=l64 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1040 50 0 1 {name=l65 sig_type=std_logic lab=sn}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 -100 0 0 {name=x5 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1240 -120 0 0 {name=l66 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1240 -80 0 0 {name=l67 sig_type=std_logic lab=q}
C {lab_pin.sym} 1360 -100 0 1 {name=l68 sig_type=std_logic lab=qb}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1300 100 0 0 {name=x6 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1240 60 0 0 {name=l69 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1240 100 0 0 {name=l70 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 140 0 0 {name=l71 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1360 100 0 1 {name=l72 sig_type=std_logic lab=q}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1600 100 0 0 {name=x7 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1560 100 0 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 1640 100 0 1 {name=l74 sig_type=std_logic lab=dout}
T {equaliser, shorts the latch nodes at reset so neither is kicked over the rail} 1200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l79 sig_type=std_logic lab=lm}
C {lab_pin.sym} 1180 -200 0 0 {name=l80 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 -170 0 1 {name=l81 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1220 -200 0 1 {name=l82 sig_type=std_logic lab=vlogic}
T {slow clock edge, about 1 ns, so the reset devices still hold the latch nodes while the edge couples in} 1400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -480 0 0 {name=R1 w=0.5e-6 l=115e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -510 0 1 {name=l90 sig_type=std_logic lab=clka}
C {lab_pin.sym} 1400 -450 0 1 {name=l91 sig_type=std_logic lab=clk}
T {holds the tail against the kick of cmp_en} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C9 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l92 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 630 0 1 {name=l93 sig_type=std_logic lab=gnd}
T {preamplifier, hv pair on the inputs} -1400 -200 0 0 0.4 0.4 {}
T {The inputs sit at 1.2 V, above a 1.08 V rail, where an lv pair's loads could drop only about 0.1 V} -1400 -160 0 0 0.2 0.2 {}
T {before it left saturation. The hv pair's higher threshold leaves room for 0.24 to 0.33 V at every corner.} -1400 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 200 0 0 {name=M12 l=1.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 170 0 1 {name=l100 sig_type=std_logic lab=ap}
C {lab_pin.sym} -1320 200 0 0 {name=l101 sig_type=std_logic lab=inp}
C {lab_pin.sym} -1280 230 0 1 {name=l102 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -1280 200 0 1 {name=l103 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 200 0 0 {name=M13 l=1.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 170 0 1 {name=l104 sig_type=std_logic lab=an}
C {lab_pin.sym} -1020 200 0 0 {name=l105 sig_type=std_logic lab=inn}
C {lab_pin.sym} -980 230 0 1 {name=l106 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -980 200 0 1 {name=l107 sig_type=std_logic lab=gnd}
T {loads, 28 kohm} -1400 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1280 50 0 0 {name=R2 w=0.5e-6 l=55e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1280 20 0 1 {name=l108 sig_type=std_logic lab=ptop}
C {lab_pin.sym} -1280 80 0 1 {name=l109 sig_type=std_logic lab=ap}
C {sg13g2_pr/rppd.sym} -980 50 0 0 {name=R3 w=0.5e-6 l=55e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -980 20 0 1 {name=l110 sig_type=std_logic lab=ptop}
C {lab_pin.sym} -980 80 0 1 {name=l111 sig_type=std_logic lab=an}
T {tail, 20 kohm, about 20 uA} -1400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1140 360 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1140 330 0 1 {name=l112 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -1140 390 0 1 {name=l113 sig_type=std_logic lab=gnd}
T {load switch, off with cmp_en low. The loads then let the latch pair's gates fall, so the cmp_en edge
cannot kick the latch tail over the rail. hv, since enb and ptop swing past the rails, and wide for about 2 kohm.} -1400 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1160 -250 0 0 {name=M14 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1140 -280 0 1 {name=l114 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} -1180 -250 0 0 {name=l115 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1140 -220 0 1 {name=l116 sig_type=std_logic lab=ptop}
C {lab_pin.sym} -1140 -250 0 1 {name=l117 sig_type=std_logic lab=vlogic}
T {holds the loads and the latch pair's gates at ground while cmp_en is low, so no node floats, hv as the load switch} -1400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -250 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -280 0 1 {name=l124 sig_type=std_logic lab=ptop}
C {lab_pin.sym} -920 -250 0 0 {name=l125 sig_type=std_logic lab=enb}
C {lab_pin.sym} -880 -220 0 1 {name=l126 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -880 -250 0 1 {name=l127 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -800 0 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -800 -30 0 1 {name=l118 sig_type=std_logic lab=ap}
C {lab_pin.sym} -800 30 0 1 {name=l119 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -700 0 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -700 -30 0 1 {name=l120 sig_type=std_logic lab=an}
C {lab_pin.sym} -700 30 0 1 {name=l121 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -900 400 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -900 370 0 1 {name=l122 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -900 430 0 1 {name=l123 sig_type=std_logic lab=gnd}
T {hold the latch pair's gates, 0.34 pF each. As the strobe falls the reset edge couples through the pair} -1800 -60 0 0 0.2 0.2 {}
T {into its gates, which kicked them to 1.6 V on a 1.32 V rail behind the loads alone. Returned to vlogic, since} -1800 -35 0 0 0.2 0.2 {}
T {to ground they stopped the wake-up with VIN ramping at tt with a time step too small.} -1800 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1700 100 0 0 {name=C13 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1700 70 0 1 {name=l128 sig_type=std_logic lab=ap}
C {lab_pin.sym} -1700 130 0 1 {name=l129 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/cap_cmim.sym} -1600 100 0 0 {name=C14 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1600 70 0 1 {name=l130 sig_type=std_logic lab=an}
C {lab_pin.sym} -1600 130 0 1 {name=l131 sig_type=std_logic lab=vlogic}
T {holds the tail at ground while cmp_en is low, since the hv tail leaks too little to set it. M15 and M16 are 2 um wide,} -1800 320 0 0 0.2 0.2 {}
T {since at 0.5 um the wake-up at slow_cold with fb 15 mV above VOUT stopped with a time step too small.} -1800 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1700 400 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 370 0 1 {name=l132 sig_type=std_logic lab=tail}
C {lab_pin.sym} -1720 400 0 0 {name=l133 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1680 430 0 1 {name=l134 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1680 400 0 1 {name=l135 sig_type=std_logic lab=gnd}
