v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sieve_latch: sampled-capacitor subtraction, preamplifier with input offset storage, StrongARM with hold latch} 0 -320 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -400 -150 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=KCALP}
C {devices/ipin.sym} -400 -90 0 0 {name=p6 lab=KCALN}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=P1}
C {devices/ipin.sym} -400 -30 0 0 {name=p8 lab=P1B}
C {devices/ipin.sym} -400 0 0 0 {name=p9 lab=P2}
C {devices/ipin.sym} -400 30 0 0 {name=p10 lab=P2B}
C {devices/ipin.sym} -400 60 0 0 {name=p11 lab=CAL}
C {devices/ipin.sym} -400 90 0 0 {name=p12 lab=STROBE}
C {devices/opin.sym} -400 120 0 0 {name=p13 lab=CMP}
T {Sampling capacitors and switches} 0 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 60 -160 0 0 {name=CSP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -190 0 1 {name=l1 lab=topp}
C {devices/lab_pin.sym} 60 -130 0 1 {name=l2 lab=botp}
T {150 fF: kT/C and preamp gate load against offset} 210 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 10 0 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -20 0 1 {name=l3 lab=topn}
C {devices/lab_pin.sym} 60 40 0 1 {name=l4 lab=botn}
T {150 fF: kT/C and preamp gate load against offset} 210 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 180 0 0 {name=CBP model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 60 150 0 1 {name=l5 lab=botp}
C {devices/lab_pin.sym} 60 210 0 1 {name=l6 lab=VSS}
T {bottom-plate parasitic, 10 % of Cs} 210 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 350 0 0 {name=CBN model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 60 320 0 1 {name=l7 lab=botn}
C {devices/lab_pin.sym} 60 380 0 1 {name=l8 lab=VSS}
T {bottom-plate parasitic, 10 % of Cs} 210 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 520 0 0 {name=CTP model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 60 490 0 1 {name=l9 lab=topp}
C {devices/lab_pin.sym} 60 550 0 1 {name=l10 lab=VSS}
T {top-plate wire} 210 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 690 0 0 {name=CTN model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 60 660 0 1 {name=l11 lab=topn}
C {devices/lab_pin.sym} 60 720 0 1 {name=l12 lab=VSS}
T {top-plate wire} 210 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 860 0 0 {name=NS1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 830 0 1 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 40 860 0 0 {name=l14 lab=s1}
C {devices/lab_pin.sym} 80 890 0 1 {name=l15 lab=botp}
C {devices/lab_pin.sym} 80 860 0 1 {name=l16 lab=VSS}
T {S1 to OUT: 2u, settles Cs in P1 at ss_cold} 210 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1030 0 0 {name=PS1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1060 0 1 {name=l17 lab=botp}
C {devices/lab_pin.sym} 40 1030 0 0 {name=l18 lab=s1b}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 80 1030 0 1 {name=l20 lab=VDD}
T {S1 PMOS 4u; held closed until the decision is made} 210 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1200 0 0 {name=NS1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1170 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l22 lab=s1}
C {devices/lab_pin.sym} 80 1230 0 1 {name=l23 lab=botn}
C {devices/lab_pin.sym} 80 1200 0 1 {name=l24 lab=VSS}
T {S1 to OUT: 2u, settles Cs in P1 at ss_cold} 210 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1370 0 0 {name=PS1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1400 0 1 {name=l25 lab=botn}
C {devices/lab_pin.sym} 40 1370 0 0 {name=l26 lab=s1b}
C {devices/lab_pin.sym} 80 1340 0 1 {name=l27 lab=OUTN}
C {devices/lab_pin.sym} 80 1370 0 1 {name=l28 lab=VDD}
T {S1 PMOS 4u; held closed until the decision is made} 210 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1540 0 0 {name=NS2P l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1510 0 1 {name=l29 lab=KCALP}
C {devices/lab_pin.sym} 40 1540 0 0 {name=l30 lab=s2}
C {devices/lab_pin.sym} 80 1570 0 1 {name=l31 lab=botp}
C {devices/lab_pin.sym} 80 1540 0 1 {name=l32 lab=VSS}
T {S2 to KCAL: 8u, bottom settles to 1e-4 in P2 at ss_cold} 210 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1710 0 0 {name=PS2P l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1740 0 1 {name=l33 lab=botp}
C {devices/lab_pin.sym} 40 1710 0 0 {name=l34 lab=s2b}
C {devices/lab_pin.sym} 80 1680 0 1 {name=l35 lab=KCALP}
C {devices/lab_pin.sym} 80 1710 0 1 {name=l36 lab=VDD}
T {S2 PMOS 16u; opens after the top plate} 210 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1880 0 0 {name=NS2N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1850 0 1 {name=l37 lab=KCALN}
C {devices/lab_pin.sym} 40 1880 0 0 {name=l38 lab=s2}
C {devices/lab_pin.sym} 80 1910 0 1 {name=l39 lab=botn}
C {devices/lab_pin.sym} 80 1880 0 1 {name=l40 lab=VSS}
T {S2 to KCAL: 8u, bottom settles to 1e-4 in P2 at ss_cold} 210 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2050 0 0 {name=PS2N l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2080 0 1 {name=l41 lab=botn}
C {devices/lab_pin.sym} 40 2050 0 0 {name=l42 lab=s2b}
C {devices/lab_pin.sym} 80 2020 0 1 {name=l43 lab=KCALN}
C {devices/lab_pin.sym} 80 2050 0 1 {name=l44 lab=VDD}
T {S2 PMOS 16u; opens after the top plate} 210 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2220 0 0 {name=PTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2250 0 1 {name=l45 lab=topp}
C {devices/lab_pin.sym} 40 2220 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 80 2190 0 1 {name=l47 lab=pa1}
C {devices/lab_pin.sym} 80 2220 0 1 {name=l48 lab=VDD}
T {offset storage: ties the top plate to its preamp drain in P2; 0.5u: small charge, its split is signal-dependent} 210 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2390 0 0 {name=PTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2420 0 1 {name=l49 lab=topn}
C {devices/lab_pin.sym} 40 2390 0 0 {name=l50 lab=x}
C {devices/lab_pin.sym} 80 2360 0 1 {name=l51 lab=pa2}
C {devices/lab_pin.sym} 80 2390 0 1 {name=l52 lab=VDD}
T {offset storage: ties the top plate to its preamp drain in P2; 0.5u: small charge, its split is signal-dependent} 210 2370 0 0 0.2 0.2 {}
T {Preamplifier} 1040 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=NCALB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l75 lab=calb}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l76 lab=CAL}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l78 lab=VSS}
T {local complement of CAL} 1250 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 10 0 0 {name=PCALB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l79 lab=calb}
C {devices/lab_pin.sym} 1080 10 0 0 {name=l80 lab=CAL}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1120 10 0 1 {name=l82 lab=VDD}
T {local complement of CAL} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 180 0 0 {name=PBON l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l83 lab=rbt}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l84 lab=calb}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l86 lab=VDD}
T {preamp bias on only in calibration} 1250 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 350 0 0 {name=RBIAS1 w=0.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l87 lab=rbt}
C {devices/lab_pin.sym} 1100 380 0 1 {name=l88 lab=bias_1}
T {bias resistor, about 8 uA} 1250 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 520 0 0 {name=RBIAS2 w=0.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l89 lab=bias_1}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l90 lab=bias_2}
T {bias resistor, about 8 uA} 1250 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 690 0 0 {name=RBIAS3 w=0.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l91 lab=bias_2}
C {devices/lab_pin.sym} 1100 720 0 1 {name=l92 lab=nb}
T {bias resistor, about 8 uA} 1250 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 860 0 0 {name=NMB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l93 lab=nb}
C {devices/lab_pin.sym} 1080 860 0 0 {name=l94 lab=nb}
C {devices/lab_pin.sym} 1120 890 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1120 860 0 1 {name=l96 lab=VSS}
T {bias diode, L 1u} 1250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1030 0 0 {name=NBOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l97 lab=nb}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l98 lab=calb}
C {devices/lab_pin.sym} 1120 1060 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l100 lab=VSS}
T {holds the mirror off when CAL = 0} 1250 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=PPOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l101 lab=pcs}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l102 lab=CAL}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l104 lab=VDD}
T {parks the preamp source high when CAL = 0 (defined DC state)} 1250 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1370 0 0 {name=NMT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1340 0 1 {name=l105 lab=pcs}
C {devices/lab_pin.sym} 1080 1370 0 0 {name=l106 lab=nb}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l108 lab=VSS}
T {preamp tail 8 uA, L 1u} 1250 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1540 0 0 {name=NAP l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1510 0 1 {name=l109 lab=pa1}
C {devices/lab_pin.sym} 1080 1540 0 0 {name=l110 lab=topp}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l111 lab=pcs}
C {devices/lab_pin.sym} 1120 1540 0 1 {name=l112 lab=VSS}
T {preamp pair 8u/0.5u: offset about 3 mV, stored on Cs in P2, 1/(1+gain) of it left; constant Cgs} 1250 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1710 0 0 {name=NAN l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1680 0 1 {name=l113 lab=pa2}
C {devices/lab_pin.sym} 1080 1710 0 0 {name=l114 lab=topn}
C {devices/lab_pin.sym} 1120 1740 0 1 {name=l115 lab=pcs}
C {devices/lab_pin.sym} 1120 1710 0 1 {name=l116 lab=VSS}
T {preamp pair 8u/0.5u: offset about 3 mV, stored on Cs in P2, 1/(1+gain) of it left; constant Cgs} 1250 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1880 0 0 {name=RLP1 w=0.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1850 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1100 1910 0 1 {name=l118 lab=lp_1}
T {load 57 kOhm: gain about 5, output near VDD-0.2 V} 1250 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 2050 0 0 {name=RLP2 w=0.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2020 0 1 {name=l119 lab=lp_1}
C {devices/lab_pin.sym} 1100 2080 0 1 {name=l120 lab=pa1}
T {load 57 kOhm: gain about 5, output near VDD-0.2 V} 1250 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 2220 0 0 {name=RLN1 w=0.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2190 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1100 2250 0 1 {name=l122 lab=ln_1}
T {load 57 kOhm: gain about 5, output near VDD-0.2 V} 1250 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 2390 0 0 {name=RLN2 w=0.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2360 0 1 {name=l123 lab=ln_1}
C {devices/lab_pin.sym} 1100 2420 0 1 {name=l124 lab=pa2}
T {load 57 kOhm: gain about 5, output near VDD-0.2 V} 1250 2370 0 0 0.2 0.2 {}
T {StrongARM} 1560 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -160 0 0 {name=PISP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 -130 0 1 {name=l125 lab=sap}
C {devices/lab_pin.sym} 1600 -160 0 0 {name=l126 lab=STROBE}
C {devices/lab_pin.sym} 1640 -190 0 1 {name=l127 lab=pa2}
C {devices/lab_pin.sym} 1640 -160 0 1 {name=l128 lab=VDD}
T {opens at STROBE: StrongARM kick never reaches Cs} 1770 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 10 0 0 {name=PISN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 40 0 1 {name=l129 lab=san}
C {devices/lab_pin.sym} 1600 10 0 0 {name=l130 lab=STROBE}
C {devices/lab_pin.sym} 1640 -20 0 1 {name=l131 lab=pa1}
C {devices/lab_pin.sym} 1640 10 0 1 {name=l132 lab=VDD}
T {opens at STROBE: StrongARM kick never reaches Cs} 1770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 180 0 0 {name=CHP model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l133 lab=sap}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l134 lab=VSS}
T {20 fF hold on the StrongARM inputs} 1770 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 350 0 0 {name=CHN model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l135 lab=san}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l136 lab=VSS}
T {20 fF hold on the StrongARM inputs} 1770 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 520 0 0 {name=NSK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 490 0 1 {name=l137 lab=sclkb}
C {devices/lab_pin.sym} 1600 520 0 0 {name=l138 lab=STROBE}
C {devices/lab_pin.sym} 1640 550 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1640 520 0 1 {name=l140 lab=VSS}
T {StrongARM clock lags the isolation switches} 1770 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 690 0 0 {name=PSK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l141 lab=sclkb}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l142 lab=STROBE}
C {devices/lab_pin.sym} 1640 660 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1640 690 0 1 {name=l144 lab=VDD}
T {StrongARM clock lags the isolation switches} 1770 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 860 0 0 {name=NSK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 830 0 1 {name=l145 lab=sclk}
C {devices/lab_pin.sym} 1600 860 0 0 {name=l146 lab=sclkb}
C {devices/lab_pin.sym} 1640 890 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1640 860 0 1 {name=l148 lab=VSS}
T {drives tail and resets} 1770 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1030 0 0 {name=PSK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 1060 0 1 {name=l149 lab=sclk}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l150 lab=sclkb}
C {devices/lab_pin.sym} 1640 1000 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1640 1030 0 1 {name=l152 lab=VDD}
T {drives tail and resets} 1770 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1200 0 0 {name=NT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 1170 0 1 {name=l153 lab=tail}
C {devices/lab_pin.sym} 1600 1200 0 0 {name=l154 lab=sclk}
C {devices/lab_pin.sym} 1640 1230 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1640 1200 0 1 {name=l156 lab=VSS}
T {tail 4u, with the pairs} 1770 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1370 0 0 {name=NIP l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 1340 0 1 {name=l157 lab=x1}
C {devices/lab_pin.sym} 1600 1370 0 0 {name=l158 lab=sap}
C {devices/lab_pin.sym} 1640 1400 0 1 {name=l159 lab=tail}
C {devices/lab_pin.sym} 1640 1370 0 1 {name=l160 lab=VSS}
T {StrongARM input 4u/0.26u: 4x area halves its offset, which the preamp gain divides} 1770 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1540 0 0 {name=NIN l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 1510 0 1 {name=l161 lab=x2}
C {devices/lab_pin.sym} 1600 1540 0 0 {name=l162 lab=san}
C {devices/lab_pin.sym} 1640 1570 0 1 {name=l163 lab=tail}
C {devices/lab_pin.sym} 1640 1540 0 1 {name=l164 lab=VSS}
T {StrongARM input 4u/0.26u: 4x area halves its offset, which the preamp gain divides} 1770 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1710 0 0 {name=NXP l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 1680 0 1 {name=l165 lab=o1}
C {devices/lab_pin.sym} 1600 1710 0 0 {name=l166 lab=o2}
C {devices/lab_pin.sym} 1640 1740 0 1 {name=l167 lab=x1}
C {devices/lab_pin.sym} 1640 1710 0 1 {name=l168 lab=VSS}
T {cross-coupled NMOS 4u/0.4u: 4x area for matching} 1770 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1880 0 0 {name=NXN l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 1850 0 1 {name=l169 lab=o2}
C {devices/lab_pin.sym} 1600 1880 0 0 {name=l170 lab=o1}
C {devices/lab_pin.sym} 1640 1910 0 1 {name=l171 lab=x2}
C {devices/lab_pin.sym} 1640 1880 0 1 {name=l172 lab=VSS}
T {cross-coupled NMOS 4u/0.4u: 4x area for matching} 1770 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 2050 0 0 {name=PXP l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 2080 0 1 {name=l173 lab=o1}
C {devices/lab_pin.sym} 1600 2050 0 0 {name=l174 lab=o2}
C {devices/lab_pin.sym} 1640 2020 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 1640 2050 0 1 {name=l176 lab=VDD}
T {cross-coupled PMOS 4u/0.4u: 4x area for matching} 1770 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 2220 0 0 {name=PXN l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 2250 0 1 {name=l177 lab=o2}
C {devices/lab_pin.sym} 1600 2220 0 0 {name=l178 lab=o1}
C {devices/lab_pin.sym} 1640 2190 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 1640 2220 0 1 {name=l180 lab=VDD}
T {cross-coupled PMOS 4u/0.4u: 4x area for matching} 1770 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 2390 0 0 {name=PR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 2420 0 1 {name=l181 lab=o1}
C {devices/lab_pin.sym} 1600 2390 0 0 {name=l182 lab=sclk}
C {devices/lab_pin.sym} 1640 2360 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 1640 2390 0 1 {name=l184 lab=VDD}
T {reset while STROBE is low} 1770 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 2560 0 0 {name=PR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 2590 0 1 {name=l185 lab=o2}
C {devices/lab_pin.sym} 1600 2560 0 0 {name=l186 lab=sclk}
C {devices/lab_pin.sym} 1640 2530 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1640 2560 0 1 {name=l188 lab=VDD}
T {reset while STROBE is low} 1770 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 2730 0 0 {name=PR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 2760 0 1 {name=l189 lab=x1}
C {devices/lab_pin.sym} 1600 2730 0 0 {name=l190 lab=sclk}
C {devices/lab_pin.sym} 1640 2700 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 1640 2730 0 1 {name=l192 lab=VDD}
T {reset while STROBE is low} 1770 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 2900 0 0 {name=PR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 2930 0 1 {name=l193 lab=x2}
C {devices/lab_pin.sym} 1600 2900 0 0 {name=l194 lab=sclk}
C {devices/lab_pin.sym} 1640 2870 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 1640 2900 0 1 {name=l196 lab=VDD}
T {reset while STROBE is low} 1770 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1620 3070 0 0 {name=CSTB model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1620 3040 0 1 {name=l197 lab=sclk}
C {devices/lab_pin.sym} 1620 3100 0 1 {name=l198 lab=VSS}
T {clock wire} 1770 3050 0 0 0.2 0.2 {}
T {Hold latch} 2080 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -160 0 0 {name=NIA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 -190 0 1 {name=l199 lab=ia}
C {devices/lab_pin.sym} 2120 -160 0 0 {name=l200 lab=o1}
C {devices/lab_pin.sym} 2160 -130 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 2160 -160 0 1 {name=l202 lab=VSS}
T {equal output loads on o1 and o2} 2290 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 10 0 0 {name=PIA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 40 0 1 {name=l203 lab=ia}
C {devices/lab_pin.sym} 2120 10 0 0 {name=l204 lab=o1}
C {devices/lab_pin.sym} 2160 -20 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 2160 10 0 1 {name=l206 lab=VDD}
T {equal output loads on o1 and o2} 2290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 180 0 0 {name=NIB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 150 0 1 {name=l207 lab=ib}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l208 lab=o2}
C {devices/lab_pin.sym} 2160 210 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 2160 180 0 1 {name=l210 lab=VSS}
T {equal output loads on o1 and o2} 2290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 350 0 0 {name=PIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 380 0 1 {name=l211 lab=ib}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l212 lab=o2}
C {devices/lab_pin.sym} 2160 320 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 2160 350 0 1 {name=l214 lab=VDD}
T {equal output loads on o1 and o2} 2290 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 520 0 0 {name=NSRAA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 490 0 1 {name=l215 lab=qb}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l216 lab=ia}
C {devices/lab_pin.sym} 2160 550 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 2160 520 0 1 {name=l218 lab=VSS}
T {NOR hold latch} 2290 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 690 0 0 {name=NSRAB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 660 0 1 {name=l219 lab=qb}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l220 lab=q}
C {devices/lab_pin.sym} 2160 720 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 2160 690 0 1 {name=l222 lab=VSS}
T {NOR hold latch} 2290 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 860 0 0 {name=PSRAA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 890 0 1 {name=l223 lab=sra_m}
C {devices/lab_pin.sym} 2120 860 0 0 {name=l224 lab=ia}
C {devices/lab_pin.sym} 2160 830 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 2160 860 0 1 {name=l226 lab=VDD}
T {NOR hold latch} 2290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1030 0 0 {name=PSRAB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 1060 0 1 {name=l227 lab=qb}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l228 lab=q}
C {devices/lab_pin.sym} 2160 1000 0 1 {name=l229 lab=sra_m}
C {devices/lab_pin.sym} 2160 1030 0 1 {name=l230 lab=VDD}
T {NOR hold latch} 2290 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1200 0 0 {name=NSRBA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 1170 0 1 {name=l231 lab=q}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l232 lab=ib}
C {devices/lab_pin.sym} 2160 1230 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 2160 1200 0 1 {name=l234 lab=VSS}
T {NOR hold latch} 2290 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1370 0 0 {name=NSRBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 1340 0 1 {name=l235 lab=q}
C {devices/lab_pin.sym} 2120 1370 0 0 {name=l236 lab=qb}
C {devices/lab_pin.sym} 2160 1400 0 1 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 2160 1370 0 1 {name=l238 lab=VSS}
T {NOR hold latch} 2290 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1540 0 0 {name=PSRBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 1570 0 1 {name=l239 lab=srb_m}
C {devices/lab_pin.sym} 2120 1540 0 0 {name=l240 lab=ib}
C {devices/lab_pin.sym} 2160 1510 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 2160 1540 0 1 {name=l242 lab=VDD}
T {NOR hold latch} 2290 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1710 0 0 {name=PSRBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 1740 0 1 {name=l243 lab=q}
C {devices/lab_pin.sym} 2120 1710 0 0 {name=l244 lab=qb}
C {devices/lab_pin.sym} 2160 1680 0 1 {name=l245 lab=srb_m}
C {devices/lab_pin.sym} 2160 1710 0 1 {name=l246 lab=VDD}
T {NOR hold latch} 2290 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1880 0 0 {name=NOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 1850 0 1 {name=l247 lab=CMP}
C {devices/lab_pin.sym} 2120 1880 0 0 {name=l248 lab=qb}
C {devices/lab_pin.sym} 2160 1910 0 1 {name=l249 lab=VSS}
C {devices/lab_pin.sym} 2160 1880 0 1 {name=l250 lab=VSS}
T {drives one standard-cell input} 2290 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 2050 0 0 {name=POUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 2080 0 1 {name=l251 lab=CMP}
C {devices/lab_pin.sym} 2120 2050 0 0 {name=l252 lab=qb}
C {devices/lab_pin.sym} 2160 2020 0 1 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 2160 2050 0 1 {name=l254 lab=VDD}
T {drives one standard-cell input} 2290 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 2220 0 0 {name=NDNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 2190 0 1 {name=l255 lab=dn}
C {devices/lab_pin.sym} 2120 2220 0 0 {name=l256 lab=ia}
C {devices/lab_pin.sym} 2160 2250 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 2160 2220 0 1 {name=l258 lab=VSS}
T {dn low once decided} 2290 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 2390 0 0 {name=NDNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 2360 0 1 {name=l259 lab=dn}
C {devices/lab_pin.sym} 2120 2390 0 0 {name=l260 lab=ib}
C {devices/lab_pin.sym} 2160 2420 0 1 {name=l261 lab=VSS}
C {devices/lab_pin.sym} 2160 2390 0 1 {name=l262 lab=VSS}
T {dn low once decided} 2290 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 2560 0 0 {name=PDNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 2590 0 1 {name=l263 lab=dn_m}
C {devices/lab_pin.sym} 2120 2560 0 0 {name=l264 lab=ia}
C {devices/lab_pin.sym} 2160 2530 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 2160 2560 0 1 {name=l266 lab=VDD}
T {dn low once decided} 2290 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 2730 0 0 {name=PDNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 2760 0 1 {name=l267 lab=dn}
C {devices/lab_pin.sym} 2120 2730 0 0 {name=l268 lab=ib}
C {devices/lab_pin.sym} 2160 2700 0 1 {name=l269 lab=dn_m}
C {devices/lab_pin.sym} 2160 2730 0 1 {name=l270 lab=VDD}
T {dn low once decided} 2290 2710 0 0 0.2 0.2 {}
T {Switch control} 2600 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -160 0 0 {name=ND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 -190 0 1 {name=l271 lab=p1bm}
C {devices/lab_pin.sym} 2640 -160 0 0 {name=l272 lab=P1B}
C {devices/lab_pin.sym} 2680 -130 0 1 {name=l273 lab=VSS}
C {devices/lab_pin.sym} 2680 -160 0 1 {name=l274 lab=VSS}
T {delays P1B so HOLD wins the race} 2810 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 10 0 0 {name=PD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 40 0 1 {name=l275 lab=p1bm}
C {devices/lab_pin.sym} 2640 10 0 0 {name=l276 lab=P1B}
C {devices/lab_pin.sym} 2680 -20 0 1 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 2680 10 0 1 {name=l278 lab=VDD}
T {delays P1B so HOLD wins the race} 2810 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 180 0 0 {name=ND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 150 0 1 {name=l279 lab=p1bd}
C {devices/lab_pin.sym} 2640 180 0 0 {name=l280 lab=p1bm}
C {devices/lab_pin.sym} 2680 210 0 1 {name=l281 lab=VSS}
C {devices/lab_pin.sym} 2680 180 0 1 {name=l282 lab=VSS}
T {delays P1B so HOLD wins the race} 2810 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 350 0 0 {name=PD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 380 0 1 {name=l283 lab=p1bd}
C {devices/lab_pin.sym} 2640 350 0 0 {name=l284 lab=p1bm}
C {devices/lab_pin.sym} 2680 320 0 1 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 2680 350 0 1 {name=l286 lab=VDD}
T {delays P1B so HOLD wins the race} 2810 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 520 0 0 {name=NHLDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 490 0 1 {name=l287 lab=holdb}
C {devices/lab_pin.sym} 2640 520 0 0 {name=l288 lab=STROBE}
C {devices/lab_pin.sym} 2680 550 0 1 {name=l289 lab=hld_m}
C {devices/lab_pin.sym} 2680 520 0 1 {name=l290 lab=VSS}
T {holdb: strobe high and undecided} 2810 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 690 0 0 {name=NHLDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 660 0 1 {name=l291 lab=hld_m}
C {devices/lab_pin.sym} 2640 690 0 0 {name=l292 lab=dn}
C {devices/lab_pin.sym} 2680 720 0 1 {name=l293 lab=VSS}
C {devices/lab_pin.sym} 2680 690 0 1 {name=l294 lab=VSS}
T {holdb: strobe high and undecided} 2810 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 860 0 0 {name=PHLDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 890 0 1 {name=l295 lab=holdb}
C {devices/lab_pin.sym} 2640 860 0 0 {name=l296 lab=STROBE}
C {devices/lab_pin.sym} 2680 830 0 1 {name=l297 lab=VDD}
C {devices/lab_pin.sym} 2680 860 0 1 {name=l298 lab=VDD}
T {holdb: strobe high and undecided} 2810 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1030 0 0 {name=PHLDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1060 0 1 {name=l299 lab=holdb}
C {devices/lab_pin.sym} 2640 1030 0 0 {name=l300 lab=dn}
C {devices/lab_pin.sym} 2680 1000 0 1 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 2680 1030 0 1 {name=l302 lab=VDD}
T {holdb: strobe high and undecided} 2810 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1200 0 0 {name=NYA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1170 0 1 {name=l303 lab=y}
C {devices/lab_pin.sym} 2640 1200 0 0 {name=l304 lab=p1bd}
C {devices/lab_pin.sym} 2680 1230 0 1 {name=l305 lab=y_m}
C {devices/lab_pin.sym} 2680 1200 0 1 {name=l306 lab=VSS}
T {y = P1 or HOLD} 2810 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1370 0 0 {name=NYB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1340 0 1 {name=l307 lab=y_m}
C {devices/lab_pin.sym} 2640 1370 0 0 {name=l308 lab=holdb}
C {devices/lab_pin.sym} 2680 1400 0 1 {name=l309 lab=VSS}
C {devices/lab_pin.sym} 2680 1370 0 1 {name=l310 lab=VSS}
T {y = P1 or HOLD} 2810 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1540 0 0 {name=PYA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1570 0 1 {name=l311 lab=y}
C {devices/lab_pin.sym} 2640 1540 0 0 {name=l312 lab=p1bd}
C {devices/lab_pin.sym} 2680 1510 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 2680 1540 0 1 {name=l314 lab=VDD}
T {y = P1 or HOLD} 2810 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1710 0 0 {name=PYB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1740 0 1 {name=l315 lab=y}
C {devices/lab_pin.sym} 2640 1710 0 0 {name=l316 lab=holdb}
C {devices/lab_pin.sym} 2680 1680 0 1 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 2680 1710 0 1 {name=l318 lab=VDD}
T {y = P1 or HOLD} 2810 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1880 0 0 {name=NS1BA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1850 0 1 {name=l319 lab=s1b}
C {devices/lab_pin.sym} 2640 1880 0 0 {name=l320 lab=CAL}
C {devices/lab_pin.sym} 2680 1910 0 1 {name=l321 lab=s1b_m}
C {devices/lab_pin.sym} 2680 1880 0 1 {name=l322 lab=VSS}
T {S1 only in calibration} 2810 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 2050 0 0 {name=NS1BB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2020 0 1 {name=l323 lab=s1b_m}
C {devices/lab_pin.sym} 2640 2050 0 0 {name=l324 lab=y}
C {devices/lab_pin.sym} 2680 2080 0 1 {name=l325 lab=VSS}
C {devices/lab_pin.sym} 2680 2050 0 1 {name=l326 lab=VSS}
T {S1 only in calibration} 2810 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 2220 0 0 {name=PS1BA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2250 0 1 {name=l327 lab=s1b}
C {devices/lab_pin.sym} 2640 2220 0 0 {name=l328 lab=CAL}
C {devices/lab_pin.sym} 2680 2190 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 2680 2220 0 1 {name=l330 lab=VDD}
T {S1 only in calibration} 2810 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 2390 0 0 {name=PS1BB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2420 0 1 {name=l331 lab=s1b}
C {devices/lab_pin.sym} 2640 2390 0 0 {name=l332 lab=y}
C {devices/lab_pin.sym} 2680 2360 0 1 {name=l333 lab=VDD}
C {devices/lab_pin.sym} 2680 2390 0 1 {name=l334 lab=VDD}
T {S1 only in calibration} 2810 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 2560 0 0 {name=NS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2530 0 1 {name=l335 lab=s1}
C {devices/lab_pin.sym} 2640 2560 0 0 {name=l336 lab=s1b}
C {devices/lab_pin.sym} 2680 2590 0 1 {name=l337 lab=VSS}
C {devices/lab_pin.sym} 2680 2560 0 1 {name=l338 lab=VSS}
T {drives the S1 NMOS gates} 2810 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 2730 0 0 {name=PS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2760 0 1 {name=l339 lab=s1}
C {devices/lab_pin.sym} 2640 2730 0 0 {name=l340 lab=s1b}
C {devices/lab_pin.sym} 2680 2700 0 1 {name=l341 lab=VDD}
C {devices/lab_pin.sym} 2680 2730 0 1 {name=l342 lab=VDD}
T {drives the S1 NMOS gates} 2810 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 2900 0 0 {name=NS1D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2870 0 1 {name=l343 lab=s1d}
C {devices/lab_pin.sym} 2640 2900 0 0 {name=l344 lab=s1}
C {devices/lab_pin.sym} 2680 2930 0 1 {name=l345 lab=VSS}
C {devices/lab_pin.sym} 2680 2900 0 1 {name=l346 lab=VSS}
T {S2 waits for S1 off} 2810 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 3070 0 0 {name=PS1D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 3100 0 1 {name=l347 lab=s1d}
C {devices/lab_pin.sym} 2640 3070 0 0 {name=l348 lab=s1}
C {devices/lab_pin.sym} 2680 3040 0 1 {name=l349 lab=VDD}
C {devices/lab_pin.sym} 2680 3070 0 1 {name=l350 lab=VDD}
T {S2 waits for S1 off} 2810 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 3240 0 0 {name=NXA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 3210 0 1 {name=l351 lab=x}
C {devices/lab_pin.sym} 2640 3240 0 0 {name=l352 lab=P2}
C {devices/lab_pin.sym} 2680 3270 0 1 {name=l353 lab=xm1}
C {devices/lab_pin.sym} 2680 3240 0 1 {name=l354 lab=VSS}
T {x low in P2 once S1 is off (after the decision)} 2810 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 3410 0 0 {name=NXB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 3380 0 1 {name=l355 lab=xm1}
C {devices/lab_pin.sym} 2640 3410 0 0 {name=l356 lab=s1d}
C {devices/lab_pin.sym} 2680 3440 0 1 {name=l357 lab=VSS}
C {devices/lab_pin.sym} 2680 3410 0 1 {name=l358 lab=VSS}
T {x low in P2 once S1 is off (after the decision)} 2810 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 3580 0 0 {name=NXC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 3550 0 1 {name=l359 lab=x}
C {devices/lab_pin.sym} 2640 3580 0 0 {name=l360 lab=calb}
C {devices/lab_pin.sym} 2680 3610 0 1 {name=l361 lab=VSS}
C {devices/lab_pin.sym} 2680 3580 0 1 {name=l362 lab=VSS}
T {x held low when CAL = 0: plates parked, no floating node} 2810 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 3750 0 0 {name=PXA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 3780 0 1 {name=l363 lab=x}
C {devices/lab_pin.sym} 2640 3750 0 0 {name=l364 lab=P2}
C {devices/lab_pin.sym} 2680 3720 0 1 {name=l365 lab=xm3}
C {devices/lab_pin.sym} 2680 3750 0 1 {name=l366 lab=VDD}
T {x low in P2 once S1 is off (after the decision)} 2810 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 3920 0 0 {name=PXB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 3950 0 1 {name=l367 lab=x}
C {devices/lab_pin.sym} 2640 3920 0 0 {name=l368 lab=s1d}
C {devices/lab_pin.sym} 2680 3890 0 1 {name=l369 lab=xm3}
C {devices/lab_pin.sym} 2680 3920 0 1 {name=l370 lab=VDD}
T {x low in P2 once S1 is off (after the decision)} 2810 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 4090 0 0 {name=PXC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 4120 0 1 {name=l371 lab=xm3}
C {devices/lab_pin.sym} 2640 4090 0 0 {name=l372 lab=calb}
C {devices/lab_pin.sym} 2680 4060 0 1 {name=l373 lab=VDD}
C {devices/lab_pin.sym} 2680 4090 0 1 {name=l374 lab=VDD}
T {x held low when CAL = 0: plates parked, no floating node} 2810 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 4260 0 0 {name=NS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 4230 0 1 {name=l375 lab=s2}
C {devices/lab_pin.sym} 2640 4260 0 0 {name=l376 lab=x}
C {devices/lab_pin.sym} 2680 4290 0 1 {name=l377 lab=VSS}
C {devices/lab_pin.sym} 2680 4260 0 1 {name=l378 lab=VSS}
T {S2 follows x: top plate opens first} 2810 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 4430 0 0 {name=PS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 4460 0 1 {name=l379 lab=s2}
C {devices/lab_pin.sym} 2640 4430 0 0 {name=l380 lab=x}
C {devices/lab_pin.sym} 2680 4400 0 1 {name=l381 lab=VDD}
C {devices/lab_pin.sym} 2680 4430 0 1 {name=l382 lab=VDD}
T {S2 follows x: top plate opens first} 2810 4410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 4600 0 0 {name=NS2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 4570 0 1 {name=l383 lab=s2b}
C {devices/lab_pin.sym} 2640 4600 0 0 {name=l384 lab=s2}
C {devices/lab_pin.sym} 2680 4630 0 1 {name=l385 lab=VSS}
C {devices/lab_pin.sym} 2680 4600 0 1 {name=l386 lab=VSS}
T {S2 PMOS gate one stage later} 2810 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 4770 0 0 {name=PS2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 4800 0 1 {name=l387 lab=s2b}
C {devices/lab_pin.sym} 2640 4770 0 0 {name=l388 lab=s2}
C {devices/lab_pin.sym} 2680 4740 0 1 {name=l389 lab=VDD}
C {devices/lab_pin.sym} 2680 4770 0 1 {name=l390 lab=VDD}
T {S2 PMOS gate one stage later} 2810 4750 0 0 0.2 0.2 {}
