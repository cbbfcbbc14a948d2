v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Super source follower onto the pass gate} 0 -920 0 0 0.4 0.4 {}
C {iopin.sym} 0 -840 0 0 {name=p1 lab=vin}
C {iopin.sym} 0 -820 0 0 {name=p2 lab=gnd}
C {iopin.sym} 0 -800 0 0 {name=p3 lab=vlogic}
C {ipin.sym} 0 -780 0 0 {name=p4 lab=en}
C {ipin.sym} 0 -760 0 0 {name=p5 lab=boot}
C {ipin.sym} 0 -740 0 0 {name=p6 lab=a}
C {opin.sym} 0 -720 0 0 {name=p7 lab=gate}
C {ipin.sym} 0 -700 0 0 {name=p8 lab=vbn}
C {ipin.sym} 0 -680 0 0 {name=p9 lab=vbp}
C {ipin.sym} 0 -660 0 0 {name=p10 lab=env}
C {opin.sym} 0 -640 0 0 {name=p11 lab=x}
C {ipin.sym} 0 -620 0 0 {name=p12 lab=xg}
C {iopin.sym} 0 -600 0 0 {name=p13 lab=shunt}
C {iopin.sym} 0 -580 0 0 {name=p14 lab=limit}
C {ipin.sym} 0 -560 0 0 {name=p15 lab=envb}
T {pull-up source, 24 units, 120 uA;
no cascode, gate may reach vin - 0.37 V} 240 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=M1 l=1u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 220 -570 0 1 {name=l3 lab=gate}
C {lab_pin.sym} 220 -600 0 1 {name=l4 lab=vin}
T {follower in its own n-well, 40 uA at
0.4 uA/um, small gate on node a} 240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=M2 l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l5 lab=gate}
C {lab_pin.sym} 180 -440 0 0 {name=l6 lab=a}
C {lab_pin.sym} 220 -410 0 1 {name=l7 lab=x}
C {lab_pin.sym} 220 -440 0 1 {name=l8 lab=gate}
T {follower sink, 8 units, 40 uA for the
follower gm that sets the loop's crossover} 240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -280 0 0 {name=M3 l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l9 lab=x}
C {lab_pin.sym} 180 -280 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 220 -250 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 220 -280 0 1 {name=l12 lab=gnd}
T {shunt cascode, gate at en keeps
the shunt drain under 1.32 V} 540 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -600 0 0 {name=M4 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 480 -600 0 0 {name=l14 lab=en}
C {lab_pin.sym} 520 -570 0 1 {name=l15 lab=shunt}
C {lab_pin.sym} 520 -600 0 1 {name=l16 lab=gnd}
T {shunt, 80 uA, 32u keeps x high enough at fast_hot
and low enough at slow_cold for the follower} 540 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -440 0 0 {name=M5 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l17 lab=shunt}
C {lab_pin.sym} 480 -440 0 0 {name=l18 lab=xg}
C {lab_pin.sym} 520 -410 0 1 {name=l19 lab=limit}
C {lab_pin.sym} 520 -440 0 1 {name=l20 lab=gnd}
T {boot limit, 34 units at vbn, 50 uA over the pull-up;
fully on at en otherwise} 540 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -280 0 0 {name=M6 l=1u w=68u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -310 0 1 {name=l21 lab=limit}
C {lab_pin.sym} 480 -280 0 0 {name=l22 lab=vlim}
C {lab_pin.sym} 520 -250 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 520 -280 0 1 {name=l24 lab=gnd}
T {limit gate mux} 840 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l25 lab=en}
C {lab_pin.sym} 780 -600 0 0 {name=l26 lab=bootb}
C {lab_pin.sym} 820 -570 0 1 {name=l27 lab=vlim}
C {lab_pin.sym} 820 -600 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -440 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=l29 lab=en}
C {lab_pin.sym} 780 -440 0 0 {name=l30 lab=boot}
C {lab_pin.sym} 820 -410 0 1 {name=l31 lab=vlim}
C {lab_pin.sym} 820 -440 0 1 {name=l32 lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 980 -600 0 0 {name=l34 lab=boot}
C {lab_pin.sym} 1020 -570 0 1 {name=l35 lab=vlim}
C {lab_pin.sym} 1020 -600 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -440 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 980 -440 0 0 {name=l38 lab=bootb}
C {lab_pin.sym} 1020 -410 0 1 {name=l39 lab=vlim}
C {lab_pin.sym} 1020 -440 0 1 {name=l40 lab=vlogic}
T {boot inverter} 840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -280 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 1 {name=l41 lab=vlogic}
C {lab_pin.sym} 780 -280 0 0 {name=l42 lab=boot}
C {lab_pin.sym} 820 -250 0 1 {name=l43 lab=bootb}
C {lab_pin.sym} 820 -280 0 1 {name=l44 lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l45 lab=bootb}
C {lab_pin.sym} 780 -160 0 0 {name=l46 lab=boot}
C {lab_pin.sym} 820 -130 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 820 -160 0 1 {name=l48 lab=gnd}
T {shutdown clamps: pass gate and node a to vin,
x to vlogic so no lv pair sees vin} 1240 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=M13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l49 lab=vin}
C {lab_pin.sym} 1180 -600 0 0 {name=l50 lab=env}
C {lab_pin.sym} 1220 -570 0 1 {name=l51 lab=gate}
C {lab_pin.sym} 1220 -600 0 1 {name=l52 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -440 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 1 {name=l53 lab=vin}
C {lab_pin.sym} 1180 -440 0 0 {name=l54 lab=env}
C {lab_pin.sym} 1220 -410 0 1 {name=l55 lab=a}
C {lab_pin.sym} 1220 -440 0 1 {name=l56 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -280 0 0 {name=M15 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 1 {name=l57 lab=vlogic}
C {lab_pin.sym} 1180 -280 0 0 {name=l58 lab=xhold}
C {lab_pin.sym} 1220 -250 0 1 {name=l59 lab=x}
C {lab_pin.sym} 1220 -280 0 1 {name=l60 lab=gnd}
T {bleeds the follower's leakage so x
stays just under vlogic} 1540 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -280 0 0 {name=M18 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -310 0 1 {name=l75 lab=x}
C {lab_pin.sym} 1480 -280 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 1520 -250 0 1 {name=l77 lab=gnd}
C {lab_pin.sym} 1520 -280 0 1 {name=l78 lab=gnd}
T {en inverter} 1240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l67 lab=vlogic}
C {lab_pin.sym} 1180 -120 0 0 {name=l68 lab=en}
C {lab_pin.sym} 1220 -90 0 1 {name=l69 lab=enb}
C {lab_pin.sym} 1220 -120 0 1 {name=l70 lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l71 lab=enb}
C {lab_pin.sym} 1180 0 0 0 {name=l72 lab=en}
C {lab_pin.sym} 1220 30 0 1 {name=l73 lab=gnd}
C {lab_pin.sym} 1220 0 0 1 {name=l74 lab=gnd}
T {limits the follower's VSG to an hv threshold
while node a is pulled low} 1540 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -600 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l79 lab=gate}
C {lab_pin.sym} 1480 -600 0 0 {name=l80 lab=a}
C {lab_pin.sym} 1520 -570 0 1 {name=l81 lab=a}
C {lab_pin.sym} 1520 -600 0 1 {name=l82 lab=vin}
T {pass replica, 1/125, into node a:
its gm loads node a in step with the load} 1840 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 0 {name=M20 l=0.45u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l83 lab=replica}
T {caps the replica at 50 uA, under the fold
sink, so node a cannot latch high at wake-up} 1840 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -440 0 0 {name=M21 l=1u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l87 lab=vin}
C {lab_pin.sym} 1780 -440 0 0 {name=l88 lab=vbp}
C {lab_pin.sym} 1820 -410 0 1 {name=l89 lab=replica}
C {lab_pin.sym} 1820 -440 0 1 {name=l90 lab=vin}
C {lab_pin.sym} 1780 -600 0 0 {name=l84 lab=gate}
C {lab_pin.sym} 1820 -570 0 1 {name=l85 lab=a}
C {lab_pin.sym} 1820 -600 0 1 {name=l86 lab=vin}
T {wire loads, gate line to the pass array} 240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -80 0 0 {name=C1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 200 -110 0 1 {name=l61 lab=gate}
C {lab_pin.sym} 200 -50 0 1 {name=l62 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 320 -80 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l63 lab=x}
C {lab_pin.sym} 320 -50 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 440 -80 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 440 -110 0 1 {name=l65 lab=shunt}
C {lab_pin.sym} 440 -50 0 1 {name=l66 lab=gnd}
T {damps the follower loop: 21 kohm and 2.4 pF from x,
so x looks resistive near the 100 MHz crossover} 2140 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 -600 0 0 {name=R1 w=0.5e-6 l=40.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -630 0 1 {name=l91 lab=x}
C {lab_pin.sym} 2120 -570 0 1 {name=l92 lab=damp}
C {sg13g2_pr/cap_cmim.sym} 2120 -440 0 0 {name=C4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=l93 lab=damp}
C {lab_pin.sym} 2120 -410 0 1 {name=l94 lab=gnd}
T {x clamp lets go about 100 ns after run, once node a has fallen:
R3 about 100 kohm, C6 about 1 pF} 2140 -320 0 0 0.2 0.2 {}
T {R3, about 100 kohm of rppd in five 38.3 um segments, so it fits the damping resistor row} 3000 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -240 0 0 {name=R3a w=0.5e-6 l=38.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -270 0 1 {name=l200 lab=envb}
C {lab_pin.sym} 3000 -210 0 1 {name=l201 lab=xh1}
C {sg13g2_pr/rppd.sym} 3060 -240 0 0 {name=R3b w=0.5e-6 l=38.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3060 -270 0 1 {name=l202 lab=xh1}
C {lab_pin.sym} 3060 -210 0 1 {name=l203 lab=xh2}
C {sg13g2_pr/rppd.sym} 3120 -240 0 0 {name=R3c w=0.5e-6 l=38.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -270 0 1 {name=l204 lab=xh2}
C {lab_pin.sym} 3120 -210 0 1 {name=l205 lab=xh3}
C {sg13g2_pr/rppd.sym} 3180 -240 0 0 {name=R3d w=0.5e-6 l=38.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3180 -270 0 1 {name=l206 lab=xh3}
C {lab_pin.sym} 3180 -210 0 1 {name=l207 lab=xh4}
C {sg13g2_pr/rppd.sym} 3240 -240 0 0 {name=R3e w=0.5e-6 l=38.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 -270 0 1 {name=l208 lab=xh4}
C {lab_pin.sym} 3240 -210 0 1 {name=l209 lab=xhold}
C {sg13g2_pr/cap_cmim.sym} 2120 -120 0 0 {name=C6 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 -150 0 1 {name=l97 lab=xhold}
C {lab_pin.sym} 2120 -90 0 1 {name=l98 lab=gnd}
T {recharges xhold at once when run falls} 2440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -240 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 1 {name=l99 lab=vin}
C {lab_pin.sym} 2380 -240 0 0 {name=l100 lab=env}
C {lab_pin.sym} 2420 -210 0 1 {name=l101 lab=xhold}
C {lab_pin.sym} 2420 -240 0 1 {name=l102 lab=vin}
T {boot clamp of x, one 30u finger in an n-well on x: holds x near an
hv threshold while boot is high, off after boot (one finger converges)} 2440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -80 0 0 {name=M28 l=0.45u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 1 {name=l103 lab=x}
C {lab_pin.sym} 2380 -80 0 0 {name=l104 lab=bootb}
C {lab_pin.sym} 2420 -50 0 1 {name=l105 lab=gnd}
C {lab_pin.sym} 2420 -80 0 1 {name=l106 lab=x}
