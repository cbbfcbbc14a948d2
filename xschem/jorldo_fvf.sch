v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded flipped voltage follower} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -680 0 0 {name=p1 lab=vin}
C {iopin.sym} 0 -660 0 0 {name=p2 lab=gnd}
C {iopin.sym} 0 -640 0 0 {name=p3 lab=vout}
C {ipin.sym} 0 -620 0 0 {name=p4 lab=set}
C {opin.sym} 0 -600 0 0 {name=p5 lab=a}
C {ipin.sym} 0 -580 0 0 {name=p6 lab=vbn}
C {ipin.sym} 0 -560 0 0 {name=p7 lab=vbp}
C {ipin.sym} 0 -540 0 0 {name=p8 lab=vbpc}
C {ipin.sym} 0 -520 0 0 {name=p9 lab=envb}
C {iopin.sym} 0 -500 0 0 {name=p10 lab=fold}
T {control device, 60 uA at no load, gm/Id 10,
wide for the gain and the droop swing} 240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l1 lab=vout}
C {lab_pin.sym} 180 -440 0 0 {name=l2 lab=set}
C {lab_pin.sym} 220 -410 0 1 {name=l3 lab=fold}
C {lab_pin.sym} 220 -440 0 1 {name=l4 lab=vout}
T {fold sink, 80 uA in weak inversion, wide
so its VDSsat stays near 4 kT/q} 240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=M2 l=0.5u w=256u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l5 lab=fold}
C {lab_pin.sym} 180 -280 0 0 {name=l6 lab=vfs}
C {lab_pin.sym} 220 -250 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 220 -280 0 1 {name=l8 lab=gnd}
T {common gate, 20 uA plus the pass replica,
wide so it stays saturated over node a at 0.2 V} 540 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -440 0 0 {name=M3 l=0.5u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l9 lab=a}
C {lab_pin.sym} 480 -440 0 0 {name=l10 lab=vcg}
C {lab_pin.sym} 520 -410 0 1 {name=l11 lab=fold}
C {lab_pin.sym} 520 -440 0 1 {name=l12 lab=gnd}
T {replica source, 1 unit} 840 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l13 lab=vin}
C {lab_pin.sym} 780 -600 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 820 -570 0 1 {name=l15 lab=vcg}
C {lab_pin.sym} 820 -600 0 1 {name=l16 lab=vin}
T {bias of M3, 5 uA at a higher density than M3,
so the fold level rises with temperature} 840 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -440 0 0 {name=M5 l=1u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=l17 lab=vcg}
C {lab_pin.sym} 780 -440 0 0 {name=l18 lab=vcg}
C {lab_pin.sym} 820 -410 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 820 -440 0 1 {name=l20 lab=gnd}
T {node-a source, 4 units, 20 uA} 1140 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -600 0 0 {name=M6 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l23 lab=vin}
C {lab_pin.sym} 1080 -600 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 1120 -570 0 1 {name=l25 lab=pcas}
C {lab_pin.sym} 1120 -600 0 1 {name=l26 lab=vin}
T {cascode keeps PSRR of node a} 1140 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -440 0 0 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -470 0 1 {name=l27 lab=pcas}
C {lab_pin.sym} 1080 -440 0 0 {name=l28 lab=vbpc}
C {lab_pin.sym} 1120 -410 0 1 {name=l29 lab=a}
C {lab_pin.sym} 1120 -440 0 1 {name=l30 lab=vin}
T {Ra 20 kohm sets the light-load gain above the
zero of Ra and Cb, Cb holds node a's own level} 1440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 -440 0 0 {name=R2 w=0.5e-6 l=38.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -470 0 1 {name=l31 lab=a}
C {lab_pin.sym} 1420 -410 0 1 {name=l32 lab=track}
T {Cb 10 pF to vin, zero near 0.8 MHz, four for MIM.g} 1440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 -280 0 0 {name=C1 model=cap_cmim w=41e-6 l=41e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l33 lab=vin}
C {lab_pin.sym} 1420 -250 0 1 {name=l34 lab=track}
T {sink reference, 1 unit into a sixteenth of M2} 1740 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -600 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l45 lab=vin}
C {lab_pin.sym} 1680 -600 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1720 -570 0 1 {name=l47 lab=vfs}
C {lab_pin.sym} 1720 -600 0 1 {name=l48 lab=vin}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -440 0 0 {name=M10 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -470 0 1 {name=l49 lab=vfs}
C {lab_pin.sym} 1680 -440 0 0 {name=l50 lab=vfs}
C {lab_pin.sym} 1720 -410 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} 1720 -440 0 1 {name=l52 lab=gnd}
T {feed-forward 3 pF from vout to fold, carries
the fast droop past M1 and holds the 5 mA margin} 2040 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 -440 0 0 {name=C5 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -470 0 1 {name=l53 lab=vout}
C {lab_pin.sym} 2020 -410 0 1 {name=l54 lab=fold}
T {discharges vout while off} 240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l35 lab=vout}
C {lab_pin.sym} 180 -120 0 0 {name=l36 lab=envb}
C {lab_pin.sym} 220 -90 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 220 -120 0 1 {name=l38 lab=gnd}
T {wire loads} 540 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 -120 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l39 lab=a}
C {lab_pin.sym} 520 -90 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 640 -120 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 -150 0 1 {name=l41 lab=fold}
C {lab_pin.sym} 640 -90 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 760 -120 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 -150 0 1 {name=l43 lab=set}
C {lab_pin.sym} 760 -90 0 1 {name=l44 lab=gnd}
T {turns the common-gate device off while the stage is held, so the fold sink cannot pull node a off its clamp} 400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l90 lab=vcg}
C {lab_pin.sym} 380 -20 0 0 {name=l91 lab=envb}
C {lab_pin.sym} 420 10 0 1 {name=l92 lab=gnd}
C {lab_pin.sym} 420 -20 0 1 {name=l93 lab=gnd}
T {wake-up diodes across Ra, 8u/0.45u hv PMOS each in its own n-well on its source:
node a follows its own step without waiting on Cb, off in regulation} 1440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -80 0 0 {name=M12 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -110 0 1 {name=l60 lab=a}
C {lab_pin.sym} 1380 -80 0 0 {name=l61 lab=track}
C {lab_pin.sym} 1420 -50 0 1 {name=l62 lab=track}
C {lab_pin.sym} 1420 -80 0 1 {name=l63 lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -80 0 0 {name=M13 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 1 {name=l64 lab=track}
C {lab_pin.sym} 1580 -80 0 0 {name=l65 lab=a}
C {lab_pin.sym} 1620 -50 0 1 {name=l66 lab=a}
C {lab_pin.sym} 1620 -80 0 1 {name=l67 lab=track}
