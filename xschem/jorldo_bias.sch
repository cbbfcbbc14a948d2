v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode bias mirror and EN level shifter} 0 -120 0 0 0.4 0.4 {}
T {Typed out by type_leaves.py beside this sheet. Edit the script, not the sheet.} 0 -80 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vin}
C {iopin.sym} 0 20 0 0 {name=p2 lab=gnd}
C {iopin.sym} 0 40 0 0 {name=p3 lab=vlogic}
C {ipin.sym} 0 60 0 0 {name=p4 lab=iref}
C {ipin.sym} 0 80 0 0 {name=p5 lab=en}
C {opin.sym} 0 100 0 0 {name=p6 lab=vbn}
C {opin.sym} 0 120 0 0 {name=p7 lab=vbnc}
C {opin.sym} 0 140 0 0 {name=p8 lab=vbp}
C {opin.sym} 0 160 0 0 {name=p9 lab=vbpc}
C {opin.sym} 0 180 0 0 {name=p10 lab=env}
C {opin.sym} 0 200 0 0 {name=p11 lab=envb}
T {EN complement, vlogic only} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=enl}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=enl}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=vlogic}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vlogic}
T {shifter pull-down, beats M5 at 1.08 V gate} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=shb}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=sha}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=enl}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=gnd}
T {weak latch load} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l17 lab=shb}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=sha}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=vin}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=sha}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=shb}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=vin}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vin}
T {envb driver} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l25 lab=envb}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=sha}
C {lab_pin.sym} 2120 30 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 2120 0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l29 lab=envb}
C {lab_pin.sym} 2380 0 0 0 {name=l30 lab=sha}
C {lab_pin.sym} 2420 -30 0 1 {name=l31 lab=vin}
C {lab_pin.sym} 2420 0 0 1 {name=l32 lab=vin}
T {env driver} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l33 lab=env}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=envb}
C {lab_pin.sym} 320 230 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 320 200 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l37 lab=env}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=envb}
C {lab_pin.sym} 620 170 0 1 {name=l39 lab=vin}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=vin}
T {two cascode units} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l41 lab=iref}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 920 230 0 1 {name=l43 lab=nref}
C {lab_pin.sym} 920 200 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M30 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=iref}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=nref}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=gnd}
T {two sink units, 10 uA, repeated so that 2u matches 2u} 1540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l49 lab=nref}
C {lab_pin.sym} 1480 200 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1520 230 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} 1520 200 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=M31 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l53 lab=nref}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1820 230 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 1820 200 0 1 {name=l56 lab=gnd}
T {vbn pass gate, no DC current} 2140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l57 lab=iref}
C {lab_pin.sym} 2080 200 0 0 {name=l58 lab=env}
C {lab_pin.sym} 2120 230 0 1 {name=l59 lab=vbn}
C {lab_pin.sym} 2120 200 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=M14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l61 lab=vbn}
C {lab_pin.sym} 2380 200 0 0 {name=l62 lab=envb}
C {lab_pin.sym} 2420 170 0 1 {name=l63 lab=iref}
C {lab_pin.sym} 2420 200 0 1 {name=l64 lab=vin}
T {unit sink, 5 uA, no cascode so the loop starts} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l65 lab=vbpc}
C {lab_pin.sym} 280 400 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 320 430 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 320 400 0 1 {name=l68 lab=gnd}
T {cascode replica} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=M16 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l69 lab=vbpc}
C {lab_pin.sym} 580 400 0 0 {name=l70 lab=vbpc}
C {lab_pin.sym} 620 370 0 1 {name=l71 lab=ypc}
C {lab_pin.sym} 620 400 0 1 {name=l72 lab=vin}
T {triode, sets VSD of the sources} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=M17 l=1.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l73 lab=ypc}
C {lab_pin.sym} 880 400 0 0 {name=l74 lab=vbpc}
C {lab_pin.sym} 920 370 0 1 {name=l75 lab=vin}
C {lab_pin.sym} 920 400 0 1 {name=l76 lab=vin}
T {no cascode so the loop starts, narrowed for its VDS} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M18 l=1u w=1.85u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l77 lab=vbp}
C {lab_pin.sym} 1180 400 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 1220 430 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1220 400 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=M19 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l81 lab=vbp}
C {lab_pin.sym} 1480 400 0 0 {name=l82 lab=vbpc}
C {lab_pin.sym} 1520 370 0 1 {name=l83 lab=yp}
C {lab_pin.sym} 1520 400 0 1 {name=l84 lab=vin}
T {unit source reference} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l85 lab=yp}
C {lab_pin.sym} 1780 400 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 1820 370 0 1 {name=l87 lab=vin}
C {lab_pin.sym} 1820 400 0 1 {name=l88 lab=vin}
T {unit source, 5 uA} 2140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l89 lab=yn}
C {lab_pin.sym} 2080 400 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 2120 370 0 1 {name=l91 lab=vin}
C {lab_pin.sym} 2120 400 0 1 {name=l92 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l93 lab=vbnc}
C {lab_pin.sym} 2380 400 0 0 {name=l94 lab=vbpc}
C {lab_pin.sym} 2420 370 0 1 {name=l95 lab=yn}
C {lab_pin.sym} 2420 400 0 1 {name=l96 lab=vin}
T {cascode replica} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l97 lab=vbnc}
C {lab_pin.sym} 280 600 0 0 {name=l98 lab=vbnc}
C {lab_pin.sym} 320 630 0 1 {name=l99 lab=xnc}
C {lab_pin.sym} 320 600 0 1 {name=l100 lab=gnd}
T {triode, sets VDS of the sinks} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M24 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l101 lab=xnc}
C {lab_pin.sym} 580 600 0 0 {name=l102 lab=vbnc}
C {lab_pin.sym} 620 630 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 620 600 0 1 {name=l104 lab=gnd}
T {shutdown clamps} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l105 lab=vbn}
C {lab_pin.sym} 880 600 0 0 {name=l106 lab=envb}
C {lab_pin.sym} 920 630 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 920 600 0 1 {name=l108 lab=gnd}
T {parks IREF at ground} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l109 lab=iref}
C {lab_pin.sym} 1180 600 0 0 {name=l110 lab=envb}
C {lab_pin.sym} 1220 630 0 1 {name=l111 lab=gnd}
C {lab_pin.sym} 1220 600 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=M27 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l113 lab=vbnc}
C {lab_pin.sym} 1480 600 0 0 {name=l114 lab=envb}
C {lab_pin.sym} 1520 630 0 1 {name=l115 lab=gnd}
C {lab_pin.sym} 1520 600 0 1 {name=l116 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=M28 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l117 lab=vbp}
C {lab_pin.sym} 1780 600 0 0 {name=l118 lab=env}
C {lab_pin.sym} 1820 570 0 1 {name=l119 lab=vin}
C {lab_pin.sym} 1820 600 0 1 {name=l120 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=M29 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l121 lab=vbpc}
C {lab_pin.sym} 2080 600 0 0 {name=l122 lab=env}
C {lab_pin.sym} 2120 570 0 1 {name=l123 lab=vin}
C {lab_pin.sym} 2120 600 0 1 {name=l124 lab=vin}
