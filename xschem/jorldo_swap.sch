v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator input swap} -600 -420 0 0 0.5 0.5 {}
T {PMOS only, because NMOS cannot pass 1.2 V from a 1.08 V gate} -300 -220 0 0 0.2 0.2 {}
T {each n-well sits on its own input, so no junction is forward biased} -300 -190 0 0 0.2 0.2 {}
T {VREF side opens while cmp_en is low, so VREF feeds nothing into a VOUT well in shutdown} -300 -160 0 0 0.2 0.2 {}
T {all four 0.26 um long: the VREF side stays off with its gate 0.12 V under VREF on a 1.08 V rail, and unequal lengths left 1.4 mV common to both swap halves; 0.5 um slowed the kickback recovery} -300 -130 0 0 0.2 0.2 {}
T {24 pF, 21.8 pF at bcs, keeps kickback on VREF near 1 mV} 640 140 0 0 0.2 0.2 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=vlogic}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=vout}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=vref}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=swap}
C {opin.sym} -600 -100 0 0 {name=p6 lab=outp}
C {opin.sym} -600 -60 0 0 {name=p7 lab=outn}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=cmp_en}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -300 0 0 {name=x1 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 560 -300 0 0 {name=l1 sig_type=std_logic lab=swap}
C {lab_pin.sym} 640 -300 0 1 {name=l2 sig_type=std_logic lab=swapb}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} -220 -100 0 0 {name=l4 sig_type=std_logic lab=swap}
C {lab_pin.sym} -180 -70 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 -100 0 1 {name=l6 sig_type=std_logic lab=vout}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 180 -100 0 0 {name=l8 sig_type=std_logic lab=refp_b}
C {lab_pin.sym} 220 -70 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -100 0 1 {name=l10 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=M3 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} -220 200 0 0 {name=l12 sig_type=std_logic lab=refn_b}
C {lab_pin.sym} -180 230 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} -180 200 0 1 {name=l14 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l15 sig_type=std_logic lab=vout}
C {lab_pin.sym} 180 200 0 0 {name=l16 sig_type=std_logic lab=voutn_b}
C {lab_pin.sym} 220 230 0 1 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 200 0 1 {name=l18 sig_type=std_logic lab=vout}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C1 model=cap_cmim w=127e-6 l=127e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 130 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 130 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1100 100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 70 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1100 130 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 -420 0 0 {name=x2 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 540 -440 0 0 {name=l25 sig_type=std_logic lab=swap}
C {lab_pin.sym} 540 -400 0 0 {name=l26 sig_type=std_logic lab=cmp_en}
C {lab_pin.sym} 660 -420 0 1 {name=l27 sig_type=std_logic lab=refp_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 -540 0 0 {name=x3 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 540 -560 0 0 {name=l28 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 540 -520 0 0 {name=l29 sig_type=std_logic lab=cmp_en}
C {lab_pin.sym} 660 -540 0 1 {name=l30 sig_type=std_logic lab=refn_b}
T {0.5 pF on each comparator input, three times the switch's 1.5 ns reset kick
through about 6 kohm: the kick lifted both inputs 0.11 to 0.13 V over VOUT or VREF,
to 1.3225 V with a switch gate at ground (fast_hot)} 1300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 240 0 0 {name=C4 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 270 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1500 240 0 0 {name=C5 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 210 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 270 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {VOUT side of the second input stays closed while cmp_en is low, so its gate sits at
ground and not at vlogic while VOUT is discharged or rising} 300 -800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -660 0 0 {name=x4 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 560 -660 0 0 {name=l60 sig_type=std_logic lab=cmp_en}
C {lab_pin.sym} 640 -660 0 1 {name=l61 sig_type=std_logic lab=cmp_enb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 -760 0 0 {name=x5 VDD=vlogic VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 540 -780 0 0 {name=l62 sig_type=std_logic lab=swap}
C {lab_pin.sym} 540 -740 0 0 {name=l63 sig_type=std_logic lab=cmp_enb}
C {lab_pin.sym} 660 -760 0 1 {name=l64 sig_type=std_logic lab=voutn_b}
