v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VIN monitor and enable sequencing} 0 -120 0 0 0.4 0.4 {}
T {Typed out by type_leaves.py beside this sheet. Edit the script, not the sheet.} 0 -80 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vin}
C {iopin.sym} 0 20 0 0 {name=p2 lab=gnd}
C {iopin.sym} 0 40 0 0 {name=p3 lab=vlogic}
C {ipin.sym} 0 60 0 0 {name=p4 lab=en}
C {ipin.sym} 0 80 0 0 {name=p5 lab=envb}
C {ipin.sym} 0 100 0 0 {name=p6 lab=vbn}
C {ipin.sym} 0 120 0 0 {name=p7 lab=vref}
C {opin.sym} 0 140 0 0 {name=p8 lab=on}
C {opin.sym} 0 160 0 0 {name=p9 lab=run}
C {opin.sym} 0 180 0 0 {name=p10 lab=runb}
C {opin.sym} 0 200 0 0 {name=p11 lab=runl}
T {divider switch on VIN, off while EN is low} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=top}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=envb}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=vin}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vin}
T {grounds the taps while EN is low, slowly, so the pair does not kick VREF} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=tap}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=envb}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=gnd}
T {8 units above the tap} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l9 lab=top}
C {lab_pin.sym} 900 30 0 1 {name=l10 lab=r1}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l11 lab=r1}
C {lab_pin.sym} 1200 30 0 1 {name=l12 lab=r2}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l13 lab=r2}
C {lab_pin.sym} 1500 30 0 1 {name=l14 lab=r3}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R4 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l15 lab=r3}
C {lab_pin.sym} 1800 30 0 1 {name=l16 lab=r4}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R5 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=r4}
C {lab_pin.sym} 2100 30 0 1 {name=l18 lab=r5}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R6 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l19 lab=r5}
C {lab_pin.sym} 2400 30 0 1 {name=l20 lab=r6}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R7 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l21 lab=r6}
C {lab_pin.sym} 300 230 0 1 {name=l22 lab=r7}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R8 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l23 lab=r7}
C {lab_pin.sym} 600 230 0 1 {name=l24 lab=tap}
T {30 units below the tap, 3 more switched for hysteresis} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R9 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 1 {name=l25 lab=tap}
C {lab_pin.sym} 900 230 0 1 {name=l26 lab=r9}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R10 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l27 lab=r9}
C {lab_pin.sym} 1200 230 0 1 {name=l28 lab=r10}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R11 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 1 {name=l29 lab=r10}
C {lab_pin.sym} 1500 230 0 1 {name=l30 lab=r11}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R12 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 1 {name=l31 lab=r11}
C {lab_pin.sym} 1800 230 0 1 {name=l32 lab=r12}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=R13 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 1 {name=l33 lab=r12}
C {lab_pin.sym} 2100 230 0 1 {name=l34 lab=r13}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=R14 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 1 {name=l35 lab=r13}
C {lab_pin.sym} 2400 230 0 1 {name=l36 lab=r14}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R15 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l37 lab=r14}
C {lab_pin.sym} 300 430 0 1 {name=l38 lab=r15}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R16 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l39 lab=r15}
C {lab_pin.sym} 600 430 0 1 {name=l40 lab=r16}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R17 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 1 {name=l41 lab=r16}
C {lab_pin.sym} 900 430 0 1 {name=l42 lab=r17}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R18 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l43 lab=r17}
C {lab_pin.sym} 1200 430 0 1 {name=l44 lab=r18}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R19 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 1 {name=l45 lab=r18}
C {lab_pin.sym} 1500 430 0 1 {name=l46 lab=r19}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=R20 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 1 {name=l47 lab=r19}
C {lab_pin.sym} 1800 430 0 1 {name=l48 lab=r20}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=R21 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 1 {name=l49 lab=r20}
C {lab_pin.sym} 2100 430 0 1 {name=l50 lab=r21}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=R22 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 1 {name=l51 lab=r21}
C {lab_pin.sym} 2400 430 0 1 {name=l52 lab=r22}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R23 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 1 {name=l53 lab=r22}
C {lab_pin.sym} 300 630 0 1 {name=l54 lab=r23}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R24 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l55 lab=r23}
C {lab_pin.sym} 600 630 0 1 {name=l56 lab=r24}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R25 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 1 {name=l57 lab=r24}
C {lab_pin.sym} 900 630 0 1 {name=l58 lab=r25}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R26 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l59 lab=r25}
C {lab_pin.sym} 1200 630 0 1 {name=l60 lab=r26}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=R27 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 1 {name=l61 lab=r26}
C {lab_pin.sym} 1500 630 0 1 {name=l62 lab=r27}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=R28 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l63 lab=r27}
C {lab_pin.sym} 1800 630 0 1 {name=l64 lab=r28}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=R29 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 1 {name=l65 lab=r28}
C {lab_pin.sym} 2100 630 0 1 {name=l66 lab=r29}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R30 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 1 {name=l67 lab=r29}
C {lab_pin.sym} 2400 630 0 1 {name=l68 lab=r30}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=R31 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 1 {name=l69 lab=r30}
C {lab_pin.sym} 300 830 0 1 {name=l70 lab=r31}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R32 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 1 {name=l71 lab=r31}
C {lab_pin.sym} 600 830 0 1 {name=l72 lab=r32}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=R33 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 1 {name=l73 lab=r32}
C {lab_pin.sym} 900 830 0 1 {name=l74 lab=r33}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R34 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l75 lab=r33}
C {lab_pin.sym} 1200 830 0 1 {name=l76 lab=r34}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=R35 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 1 {name=l77 lab=r34}
C {lab_pin.sym} 1500 830 0 1 {name=l78 lab=r35}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=R36 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 1 {name=l79 lab=r35}
C {lab_pin.sym} 1800 830 0 1 {name=l80 lab=r36}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=R37 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 770 0 1 {name=l81 lab=r36}
C {lab_pin.sym} 2100 830 0 1 {name=l82 lab=r37}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=R38 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 1 {name=l83 lab=r37}
C {lab_pin.sym} 2400 830 0 1 {name=l84 lab=hys}
T {hysteresis units, shorted while VIN is low} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=R39 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 1 {name=l85 lab=hys}
C {lab_pin.sym} 300 1030 0 1 {name=l86 lab=r39}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=R40 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 1 {name=l87 lab=r39}
C {lab_pin.sym} 600 1030 0 1 {name=l88 lab=r40}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=R41 w=0.5u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 1 {name=l89 lab=r40}
C {lab_pin.sym} 900 1030 0 1 {name=l90 lab=gnd}
T {raises the trip by 40 mV while VIN is low} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l91 lab=hys}
C {lab_pin.sym} 1180 1000 0 0 {name=l92 lab=low}
C {lab_pin.sym} 1220 1030 0 1 {name=l93 lab=gnd}
C {lab_pin.sym} 1220 1000 0 1 {name=l94 lab=gnd}
T {hv pair, VREF sees a gate only} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l95 lab=mirror}
C {lab_pin.sym} 1480 1000 0 0 {name=l96 lab=tap}
C {lab_pin.sym} 1520 1030 0 1 {name=l97 lab=tail}
C {lab_pin.sym} 1520 1000 0 1 {name=l98 lab=gnd}
T {output on the VREF side, so out stays low while VIN is too low for the mirror} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l99 lab=out}
C {lab_pin.sym} 1780 1000 0 0 {name=l100 lab=vrefg}
C {lab_pin.sym} 1820 1030 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 1820 1000 0 1 {name=l102 lab=gnd}
T {keeps the pair's kick at EN edges off the VREF pin} 2140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1000 0 0 {name=R43 w=0.5u l=400u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 970 0 1 {name=l103 lab=vref}
C {lab_pin.sym} 2100 1030 0 1 {name=l104 lab=vrefg}
T {tail about 1.3 uA from the bias mirror} 2440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l105 lab=tail}
C {lab_pin.sym} 2380 1000 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 2420 1030 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 2420 1000 0 1 {name=l108 lab=gnd}
T {mirror load} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 1 {name=l109 lab=mirror}
C {lab_pin.sym} 280 1200 0 0 {name=l110 lab=mirror}
C {lab_pin.sym} 320 1170 0 1 {name=l111 lab=vin}
C {lab_pin.sym} 320 1200 0 1 {name=l112 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l113 lab=out}
C {lab_pin.sym} 580 1200 0 0 {name=l114 lab=mirror}
C {lab_pin.sym} 620 1170 0 1 {name=l115 lab=vin}
C {lab_pin.sym} 620 1200 0 1 {name=l116 lab=vin}
T {weak pull-down, reads low VIN while the tail is off and adds to the hysteresis} 940 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=M9 l=50u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l117 lab=out}
C {lab_pin.sym} 880 1200 0 0 {name=l118 lab=low}
C {lab_pin.sym} 920 1230 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 920 1200 0 1 {name=l120 lab=gnd}
T {low and good on VIN} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l121 lab=low}
C {lab_pin.sym} 1180 1200 0 0 {name=l122 lab=out}
C {lab_pin.sym} 1220 1170 0 1 {name=l123 lab=vin}
C {lab_pin.sym} 1220 1200 0 1 {name=l124 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l125 lab=low}
C {lab_pin.sym} 1480 1200 0 0 {name=l126 lab=out}
C {lab_pin.sym} 1520 1230 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 1520 1200 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l129 lab=good}
C {lab_pin.sym} 1780 1200 0 0 {name=l130 lab=low}
C {lab_pin.sym} 1820 1170 0 1 {name=l131 lab=vin}
C {lab_pin.sym} 1820 1200 0 1 {name=l132 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l133 lab=good}
C {lab_pin.sym} 2080 1200 0 0 {name=l134 lab=low}
C {lab_pin.sym} 2120 1230 0 1 {name=l135 lab=gnd}
C {lab_pin.sym} 2120 1200 0 1 {name=l136 lab=gnd}
T {the only pull-down of vinlow} 2440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l137 lab=vinlow}
C {lab_pin.sym} 2380 1200 0 0 {name=l138 lab=good}
C {lab_pin.sym} 2420 1230 0 1 {name=l139 lab=gnd}
C {lab_pin.sym} 2420 1200 0 1 {name=l140 lab=gnd}
T {weak pull-up, reads VIN not good while VIN is missing} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=M15 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l141 lab=vinlow}
C {lab_pin.sym} 280 1400 0 0 {name=l142 lab=gnd}
C {lab_pin.sym} 320 1370 0 1 {name=l143 lab=vlogic}
C {lab_pin.sym} 320 1400 0 1 {name=l144 lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 1 {name=l145 lab=vinok}
C {lab_pin.sym} 580 1400 0 0 {name=l146 lab=vinlow}
C {lab_pin.sym} 620 1370 0 1 {name=l147 lab=vlogic}
C {lab_pin.sym} 620 1400 0 1 {name=l148 lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l149 lab=vinok}
C {lab_pin.sym} 880 1400 0 0 {name=l150 lab=vinlow}
C {lab_pin.sym} 920 1430 0 1 {name=l151 lab=gnd}
C {lab_pin.sym} 920 1400 0 1 {name=l152 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l153 lab=enb}
C {lab_pin.sym} 1180 1400 0 0 {name=l154 lab=en}
C {lab_pin.sym} 1220 1370 0 1 {name=l155 lab=vlogic}
C {lab_pin.sym} 1220 1400 0 1 {name=l156 lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l157 lab=enb}
C {lab_pin.sym} 1480 1400 0 0 {name=l158 lab=en}
C {lab_pin.sym} 1520 1430 0 1 {name=l159 lab=gnd}
C {lab_pin.sym} 1520 1400 0 1 {name=l160 lab=gnd}
T {RC of about 0.6 us, so on waits for the bias mirror} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=R44 w=0.5u l=975u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1370 0 1 {name=l161 lab=en}
C {lab_pin.sym} 1800 1430 0 1 {name=l162 lab=slow}
C {sg13g2_pr/rppd.sym} 2100 1400 0 0 {name=R45 w=0.5u l=975u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1370 0 1 {name=l163 lab=slow}
C {lab_pin.sym} 2100 1430 0 1 {name=l164 lab=ready_rc}
C {sg13g2_pr/cap_cmim.sym} 2400 1400 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 1 {name=l165 lab=ready_rc}
C {lab_pin.sym} 2400 1430 0 1 {name=l166 lab=gnd}
T {empties the RC in a few ns, so a short EN gap gets the whole delay} 340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l167 lab=ready_rc}
C {lab_pin.sym} 280 1600 0 0 {name=l168 lab=enb}
C {lab_pin.sym} 320 1630 0 1 {name=l169 lab=gnd}
C {lab_pin.sym} 320 1600 0 1 {name=l170 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=M45 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 1 {name=l171 lab=readyb}
C {lab_pin.sym} 580 1600 0 0 {name=l172 lab=ready_rc}
C {lab_pin.sym} 620 1570 0 1 {name=l173 lab=vlogic}
C {lab_pin.sym} 620 1600 0 1 {name=l174 lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=M46 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l175 lab=readyb}
C {lab_pin.sym} 880 1600 0 0 {name=l176 lab=ready_rc}
C {lab_pin.sym} 920 1630 0 1 {name=l177 lab=gnd}
C {lab_pin.sym} 920 1600 0 1 {name=l178 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 1 {name=l179 lab=ready}
C {lab_pin.sym} 1180 1600 0 0 {name=l180 lab=readyb}
C {lab_pin.sym} 1220 1570 0 1 {name=l181 lab=vlogic}
C {lab_pin.sym} 1220 1600 0 1 {name=l182 lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l183 lab=ready}
C {lab_pin.sym} 1480 1600 0 0 {name=l184 lab=readyb}
C {lab_pin.sym} 1520 1630 0 1 {name=l185 lab=gnd}
C {lab_pin.sym} 1520 1600 0 1 {name=l186 lab=gnd}
T {NAND of EN, vinok and ready} 1840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 1 {name=l187 lab=onb}
C {lab_pin.sym} 1780 1600 0 0 {name=l188 lab=en}
C {lab_pin.sym} 1820 1570 0 1 {name=l189 lab=vlogic}
C {lab_pin.sym} 1820 1600 0 1 {name=l190 lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 1 {name=l191 lab=onb}
C {lab_pin.sym} 2080 1600 0 0 {name=l192 lab=vinok}
C {lab_pin.sym} 2120 1570 0 1 {name=l193 lab=vlogic}
C {lab_pin.sym} 2120 1600 0 1 {name=l194 lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1630 0 1 {name=l195 lab=onb}
C {lab_pin.sym} 2380 1600 0 0 {name=l196 lab=ready}
C {lab_pin.sym} 2420 1570 0 1 {name=l197 lab=vlogic}
C {lab_pin.sym} 2420 1600 0 1 {name=l198 lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M20 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l199 lab=onb}
C {lab_pin.sym} 280 1800 0 0 {name=l200 lab=en}
C {lab_pin.sym} 320 1830 0 1 {name=l201 lab=nand}
C {lab_pin.sym} 320 1800 0 1 {name=l202 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=M21 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l203 lab=nand}
C {lab_pin.sym} 580 1800 0 0 {name=l204 lab=vinok}
C {lab_pin.sym} 620 1830 0 1 {name=l205 lab=nand2}
C {lab_pin.sym} 620 1800 0 1 {name=l206 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=M50 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l207 lab=nand2}
C {lab_pin.sym} 880 1800 0 0 {name=l208 lab=ready}
C {lab_pin.sym} 920 1830 0 1 {name=l209 lab=gnd}
C {lab_pin.sym} 920 1800 0 1 {name=l210 lab=gnd}
T {drives the FSM, the one-shot and the shifter} 1240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l211 lab=on}
C {lab_pin.sym} 1180 1800 0 0 {name=l212 lab=onb}
C {lab_pin.sym} 1220 1770 0 1 {name=l213 lab=vlogic}
C {lab_pin.sym} 1220 1800 0 1 {name=l214 lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l215 lab=on}
C {lab_pin.sym} 1480 1800 0 0 {name=l216 lab=onb}
C {lab_pin.sym} 1520 1830 0 1 {name=l217 lab=gnd}
C {lab_pin.sym} 1520 1800 0 1 {name=l218 lab=gnd}
T {shifter pull-downs, beat M26 and M27 at 1.08 V} 1840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1800 0 0 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l219 lab=shb}
C {lab_pin.sym} 1780 1800 0 0 {name=l220 lab=on}
C {lab_pin.sym} 1820 1830 0 1 {name=l221 lab=gnd}
C {lab_pin.sym} 1820 1800 0 1 {name=l222 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l223 lab=sha}
C {lab_pin.sym} 2080 1800 0 0 {name=l224 lab=onb}
C {lab_pin.sym} 2120 1830 0 1 {name=l225 lab=gnd}
C {lab_pin.sym} 2120 1800 0 1 {name=l226 lab=gnd}
T {weak latch load} 2440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1800 0 0 {name=M26 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 1 {name=l227 lab=shb}
C {lab_pin.sym} 2380 1800 0 0 {name=l228 lab=sha}
C {lab_pin.sym} 2420 1770 0 1 {name=l229 lab=vin}
C {lab_pin.sym} 2420 1800 0 1 {name=l230 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2000 0 0 {name=M27 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2030 0 1 {name=l231 lab=sha}
C {lab_pin.sym} 280 2000 0 0 {name=l232 lab=shb}
C {lab_pin.sym} 320 1970 0 1 {name=l233 lab=vin}
C {lab_pin.sym} 320 2000 0 1 {name=l234 lab=vin}
T {runb and run drive the core's clamps} 640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2000 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2030 0 1 {name=l235 lab=runb}
C {lab_pin.sym} 580 2000 0 0 {name=l236 lab=sha}
C {lab_pin.sym} 620 1970 0 1 {name=l237 lab=vin}
C {lab_pin.sym} 620 2000 0 1 {name=l238 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2000 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l239 lab=runb}
C {lab_pin.sym} 880 2000 0 0 {name=l240 lab=sha}
C {lab_pin.sym} 920 2030 0 1 {name=l241 lab=gnd}
C {lab_pin.sym} 920 2000 0 1 {name=l242 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=M30 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 1 {name=l243 lab=run}
C {lab_pin.sym} 1180 2000 0 0 {name=l244 lab=runb}
C {lab_pin.sym} 1220 1970 0 1 {name=l245 lab=vin}
C {lab_pin.sym} 1220 2000 0 1 {name=l246 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2000 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l247 lab=run}
C {lab_pin.sym} 1480 2000 0 0 {name=l248 lab=runb}
C {lab_pin.sym} 1520 2030 0 1 {name=l249 lab=gnd}
C {lab_pin.sym} 1520 2000 0 1 {name=l250 lab=gnd}
T {hv pull-downs from run and runb} 1840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2000 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l251 lab=rlb}
C {lab_pin.sym} 1780 2000 0 0 {name=l252 lab=run}
C {lab_pin.sym} 1820 2030 0 1 {name=l253 lab=gnd}
C {lab_pin.sym} 1820 2000 0 1 {name=l254 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2000 0 0 {name=M33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l255 lab=rl}
C {lab_pin.sym} 2080 2000 0 0 {name=l256 lab=runb}
C {lab_pin.sym} 2120 2030 0 1 {name=l257 lab=gnd}
C {lab_pin.sym} 2120 2000 0 1 {name=l258 lab=gnd}
T {cross-coupled load on vlogic} 2440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2000 0 0 {name=M34 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2030 0 1 {name=l259 lab=rlb}
C {lab_pin.sym} 2380 2000 0 0 {name=l260 lab=rl}
C {lab_pin.sym} 2420 1970 0 1 {name=l261 lab=vlogic}
C {lab_pin.sym} 2420 2000 0 1 {name=l262 lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=M35 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2230 0 1 {name=l263 lab=rl}
C {lab_pin.sym} 280 2200 0 0 {name=l264 lab=rlb}
C {lab_pin.sym} 320 2170 0 1 {name=l265 lab=vlogic}
C {lab_pin.sym} 320 2200 0 1 {name=l266 lab=vlogic}
T {long channels, a few ns more lag behind run. A longer lag on either edge lets x rise, see the design notes} 640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=M36 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2230 0 1 {name=l267 lab=rld}
C {lab_pin.sym} 580 2200 0 0 {name=l268 lab=rl}
C {lab_pin.sym} 620 2170 0 1 {name=l269 lab=vlogic}
C {lab_pin.sym} 620 2200 0 1 {name=l270 lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=M37 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l271 lab=rld}
C {lab_pin.sym} 880 2200 0 0 {name=l272 lab=rl}
C {lab_pin.sym} 920 2230 0 1 {name=l273 lab=gnd}
C {lab_pin.sym} 920 2200 0 1 {name=l274 lab=gnd}
T {drives the shunt cascode gate} 1240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 1 {name=l275 lab=runl}
C {lab_pin.sym} 1180 2200 0 0 {name=l276 lab=rld}
C {lab_pin.sym} 1220 2170 0 1 {name=l277 lab=vlogic}
C {lab_pin.sym} 1220 2200 0 1 {name=l278 lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l279 lab=runl}
C {lab_pin.sym} 1480 2200 0 0 {name=l280 lab=rld}
C {lab_pin.sym} 1520 2230 0 1 {name=l281 lab=gnd}
C {lab_pin.sym} 1520 2200 0 1 {name=l282 lab=gnd}
T {wire loads} 1840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 2170 0 1 {name=l283 lab=tap}
C {lab_pin.sym} 1800 2230 0 1 {name=l284 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2100 2200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 2170 0 1 {name=l285 lab=out}
C {lab_pin.sym} 2100 2230 0 1 {name=l286 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2400 2200 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 2170 0 1 {name=l287 lab=run}
C {lab_pin.sym} 2400 2230 0 1 {name=l288 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2370 0 1 {name=l289 lab=runb}
C {lab_pin.sym} 300 2430 0 1 {name=l290 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 2370 0 1 {name=l291 lab=runl}
C {lab_pin.sym} 600 2430 0 1 {name=l292 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 2400 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 2370 0 1 {name=l293 lab=on}
C {lab_pin.sym} 900 2430 0 1 {name=l294 lab=gnd}
