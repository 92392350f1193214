v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sieve_clk: phase drivers for the transmission gates, latch strobe, logic clock} 0 -320 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=PHI1}
C {devices/ipin.sym} -400 -150 0 0 {name=p4 lab=PHI2}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=STROBE_EN}
C {devices/opin.sym} -400 -90 0 0 {name=p6 lab=P1}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=P1B}
C {devices/opin.sym} -400 -30 0 0 {name=p8 lab=P2}
C {devices/opin.sym} -400 0 0 0 {name=p9 lab=P2B}
C {devices/opin.sym} -400 30 0 0 {name=p10 lab=STROBE}
C {devices/opin.sym} -400 60 0 0 {name=p11 lab=CLK_CAL}
T {Phase 1 driver} 0 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -160 0 0 {name=S1_1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -190 0 1 {name=l1 lab=a1}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l2 lab=PHI1}
C {devices/lab_pin.sym} 80 -130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 80 -160 0 1 {name=l4 lab=VSS}
T {first stage, small load on the bench phase} 210 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 10 0 0 {name=S1_1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 40 0 1 {name=l5 lab=a1}
C {devices/lab_pin.sym} 40 10 0 0 {name=l6 lab=PHI1}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 80 10 0 1 {name=l8 lab=VDD}
T {first stage, small load on the bench phase} 210 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 180 0 0 {name=S2_1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 150 0 1 {name=l9 lab=b1}
C {devices/lab_pin.sym} 40 180 0 0 {name=l10 lab=a1}
C {devices/lab_pin.sym} 80 210 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 80 180 0 1 {name=l12 lab=VSS}
T {taper x2} 210 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 350 0 0 {name=S2_1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 380 0 1 {name=l13 lab=b1}
C {devices/lab_pin.sym} 40 350 0 0 {name=l14 lab=a1}
C {devices/lab_pin.sym} 80 320 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 80 350 0 1 {name=l16 lab=VDD}
T {taper x2} 210 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 520 0 0 {name=S3_1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 490 0 1 {name=l17 lab=u1}
C {devices/lab_pin.sym} 40 520 0 0 {name=l18 lab=b1}
C {devices/lab_pin.sym} 80 550 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 80 520 0 1 {name=l20 lab=VSS}
T {taper x2.5, drives the final and the keeper} 210 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 690 0 0 {name=S3_1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 720 0 1 {name=l21 lab=u1}
C {devices/lab_pin.sym} 40 690 0 0 {name=l22 lab=b1}
C {devices/lab_pin.sym} 80 660 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 80 690 0 1 {name=l24 lab=VDD}
T {taper x2.5, drives the final and the keeper} 210 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 860 0 0 {name=F_1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 830 0 1 {name=l25 lab=P1}
C {devices/lab_pin.sym} 40 860 0 0 {name=l26 lab=u1}
C {devices/lab_pin.sym} 80 890 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 80 860 0 1 {name=l28 lab=VSS}
T {3u/6u: 200 fF in about 0.2 ns; P and PB finals equal} 210 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1030 0 0 {name=F_1P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1060 0 1 {name=l29 lab=P1}
C {devices/lab_pin.sym} 40 1030 0 0 {name=l30 lab=u1}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 80 1030 0 1 {name=l32 lab=VDD}
T {3u/6u: 200 fF in about 0.2 ns; P and PB finals equal} 210 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1200 0 0 {name=R1_1N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1170 0 1 {name=l33 lab=c1}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l34 lab=PHI1}
C {devices/lab_pin.sym} 80 1230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 80 1200 0 1 {name=l36 lab=VSS}
T {complement path, one stage fewer, sized to match delay} 210 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1370 0 0 {name=R1_1P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1400 0 1 {name=l37 lab=c1}
C {devices/lab_pin.sym} 40 1370 0 0 {name=l38 lab=PHI1}
C {devices/lab_pin.sym} 80 1340 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 80 1370 0 1 {name=l40 lab=VDD}
T {complement path, one stage fewer, sized to match delay} 210 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1540 0 0 {name=R2_1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1510 0 1 {name=l41 lab=v1}
C {devices/lab_pin.sym} 40 1540 0 0 {name=l42 lab=c1}
C {devices/lab_pin.sym} 80 1570 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 80 1540 0 1 {name=l44 lab=VSS}
T {same as S3 so both finals see equal drive} 210 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1710 0 0 {name=R2_1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1740 0 1 {name=l45 lab=v1}
C {devices/lab_pin.sym} 40 1710 0 0 {name=l46 lab=c1}
C {devices/lab_pin.sym} 80 1680 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 80 1710 0 1 {name=l48 lab=VDD}
T {same as S3 so both finals see equal drive} 210 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1880 0 0 {name=FB_1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1850 0 1 {name=l49 lab=P1B}
C {devices/lab_pin.sym} 40 1880 0 0 {name=l50 lab=v1}
C {devices/lab_pin.sym} 80 1910 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 80 1880 0 1 {name=l52 lab=VSS}
T {same as F: PB crosses with P} 210 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2050 0 0 {name=FB_1P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2080 0 1 {name=l53 lab=P1B}
C {devices/lab_pin.sym} 40 2050 0 0 {name=l54 lab=v1}
C {devices/lab_pin.sym} 80 2020 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 80 2050 0 1 {name=l56 lab=VDD}
T {same as F: PB crosses with P} 210 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2220 0 0 {name=XA_1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2190 0 1 {name=l57 lab=v1}
C {devices/lab_pin.sym} 40 2220 0 0 {name=l58 lab=u1}
C {devices/lab_pin.sym} 80 2250 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 80 2220 0 1 {name=l60 lab=VSS}
T {weak keeper: pulls u and v to cross together} 210 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2390 0 0 {name=XA_1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2420 0 1 {name=l61 lab=v1}
C {devices/lab_pin.sym} 40 2390 0 0 {name=l62 lab=u1}
C {devices/lab_pin.sym} 80 2360 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 80 2390 0 1 {name=l64 lab=VDD}
T {weak keeper: pulls u and v to cross together} 210 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2560 0 0 {name=XB_1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2530 0 1 {name=l65 lab=u1}
C {devices/lab_pin.sym} 40 2560 0 0 {name=l66 lab=v1}
C {devices/lab_pin.sym} 80 2590 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 80 2560 0 1 {name=l68 lab=VSS}
T {weak keeper, mirror of XA} 210 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2730 0 0 {name=XB_1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2760 0 1 {name=l69 lab=u1}
C {devices/lab_pin.sym} 40 2730 0 0 {name=l70 lab=v1}
C {devices/lab_pin.sym} 80 2700 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 80 2730 0 1 {name=l72 lab=VDD}
T {weak keeper, mirror of XA} 210 2710 0 0 0.2 0.2 {}
T {Phase 2 driver} 520 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -160 0 0 {name=S1_2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -190 0 1 {name=l73 lab=a2}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l74 lab=PHI2}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l76 lab=VSS}
T {first stage, small load on the bench phase} 730 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 10 0 0 {name=S1_2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 40 0 1 {name=l77 lab=a2}
C {devices/lab_pin.sym} 560 10 0 0 {name=l78 lab=PHI2}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 600 10 0 1 {name=l80 lab=VDD}
T {first stage, small load on the bench phase} 730 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 180 0 0 {name=S2_2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 150 0 1 {name=l81 lab=b2}
C {devices/lab_pin.sym} 560 180 0 0 {name=l82 lab=a2}
C {devices/lab_pin.sym} 600 210 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 600 180 0 1 {name=l84 lab=VSS}
T {taper x2} 730 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 350 0 0 {name=S2_2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 380 0 1 {name=l85 lab=b2}
C {devices/lab_pin.sym} 560 350 0 0 {name=l86 lab=a2}
C {devices/lab_pin.sym} 600 320 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 600 350 0 1 {name=l88 lab=VDD}
T {taper x2} 730 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 520 0 0 {name=S3_2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 490 0 1 {name=l89 lab=u2}
C {devices/lab_pin.sym} 560 520 0 0 {name=l90 lab=b2}
C {devices/lab_pin.sym} 600 550 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 600 520 0 1 {name=l92 lab=VSS}
T {taper x2.5, drives the final and the keeper} 730 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 690 0 0 {name=S3_2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 720 0 1 {name=l93 lab=u2}
C {devices/lab_pin.sym} 560 690 0 0 {name=l94 lab=b2}
C {devices/lab_pin.sym} 600 660 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 600 690 0 1 {name=l96 lab=VDD}
T {taper x2.5, drives the final and the keeper} 730 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 860 0 0 {name=F_2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 830 0 1 {name=l97 lab=P2}
C {devices/lab_pin.sym} 560 860 0 0 {name=l98 lab=u2}
C {devices/lab_pin.sym} 600 890 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 600 860 0 1 {name=l100 lab=VSS}
T {3u/6u: 200 fF in about 0.2 ns; P and PB finals equal} 730 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1030 0 0 {name=F_2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 1060 0 1 {name=l101 lab=P2}
C {devices/lab_pin.sym} 560 1030 0 0 {name=l102 lab=u2}
C {devices/lab_pin.sym} 600 1000 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l104 lab=VDD}
T {3u/6u: 200 fF in about 0.2 ns; P and PB finals equal} 730 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1200 0 0 {name=R1_2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l105 lab=c2}
C {devices/lab_pin.sym} 560 1200 0 0 {name=l106 lab=PHI2}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 600 1200 0 1 {name=l108 lab=VSS}
T {complement path, one stage fewer, sized to match delay} 730 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1370 0 0 {name=R1_2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 1400 0 1 {name=l109 lab=c2}
C {devices/lab_pin.sym} 560 1370 0 0 {name=l110 lab=PHI2}
C {devices/lab_pin.sym} 600 1340 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 600 1370 0 1 {name=l112 lab=VDD}
T {complement path, one stage fewer, sized to match delay} 730 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1540 0 0 {name=R2_2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 1510 0 1 {name=l113 lab=v2}
C {devices/lab_pin.sym} 560 1540 0 0 {name=l114 lab=c2}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 600 1540 0 1 {name=l116 lab=VSS}
T {same as S3 so both finals see equal drive} 730 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1710 0 0 {name=R2_2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 1740 0 1 {name=l117 lab=v2}
C {devices/lab_pin.sym} 560 1710 0 0 {name=l118 lab=c2}
C {devices/lab_pin.sym} 600 1680 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 600 1710 0 1 {name=l120 lab=VDD}
T {same as S3 so both finals see equal drive} 730 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1880 0 0 {name=FB_2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 1850 0 1 {name=l121 lab=P2B}
C {devices/lab_pin.sym} 560 1880 0 0 {name=l122 lab=v2}
C {devices/lab_pin.sym} 600 1910 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 600 1880 0 1 {name=l124 lab=VSS}
T {same as F: PB crosses with P} 730 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2050 0 0 {name=FB_2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 2080 0 1 {name=l125 lab=P2B}
C {devices/lab_pin.sym} 560 2050 0 0 {name=l126 lab=v2}
C {devices/lab_pin.sym} 600 2020 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 600 2050 0 1 {name=l128 lab=VDD}
T {same as F: PB crosses with P} 730 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2220 0 0 {name=XA_2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 2190 0 1 {name=l129 lab=v2}
C {devices/lab_pin.sym} 560 2220 0 0 {name=l130 lab=u2}
C {devices/lab_pin.sym} 600 2250 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 600 2220 0 1 {name=l132 lab=VSS}
T {weak keeper: pulls u and v to cross together} 730 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2390 0 0 {name=XA_2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 2420 0 1 {name=l133 lab=v2}
C {devices/lab_pin.sym} 560 2390 0 0 {name=l134 lab=u2}
C {devices/lab_pin.sym} 600 2360 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 600 2390 0 1 {name=l136 lab=VDD}
T {weak keeper: pulls u and v to cross together} 730 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2560 0 0 {name=XB_2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 2530 0 1 {name=l137 lab=u2}
C {devices/lab_pin.sym} 560 2560 0 0 {name=l138 lab=v2}
C {devices/lab_pin.sym} 600 2590 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 600 2560 0 1 {name=l140 lab=VSS}
T {weak keeper, mirror of XA} 730 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2730 0 0 {name=XB_2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 2760 0 1 {name=l141 lab=u2}
C {devices/lab_pin.sym} 560 2730 0 0 {name=l142 lab=v2}
C {devices/lab_pin.sym} 600 2700 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 600 2730 0 1 {name=l144 lab=VDD}
T {weak keeper, mirror of XA} 730 2710 0 0 0.2 0.2 {}
T {Strobe gate and logic clock} 1040 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=E1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l145 lab=enb}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l146 lab=STROBE_EN}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l148 lab=VSS}
T {local complement of STROBE_EN} 1250 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 10 0 0 {name=E1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l149 lab=enb}
C {devices/lab_pin.sym} 1080 10 0 0 {name=l150 lab=STROBE_EN}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1120 10 0 1 {name=l152 lab=VDD}
T {local complement of STROBE_EN} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 180 0 0 {name=NOR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l153 lab=sx}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l154 lab=PHI1}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l156 lab=VSS}
T {strobe gate NMOS} 1250 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 350 0 0 {name=NOR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l157 lab=sx}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l158 lab=enb}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l160 lab=VSS}
T {strobe gate NMOS} 1250 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=POR1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l161 lab=sm}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l162 lab=PHI1}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l164 lab=VDD}
T {strobe gate series PMOS, 4x for the stack} 1250 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 690 0 0 {name=POR2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l165 lab=sx}
C {devices/lab_pin.sym} 1080 690 0 0 {name=l166 lab=enb}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l167 lab=sm}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l168 lab=VDD}
T {strobe gate series PMOS, 4x for the stack} 1250 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 860 0 0 {name=SB1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l169 lab=sxb}
C {devices/lab_pin.sym} 1080 860 0 0 {name=l170 lab=sx}
C {devices/lab_pin.sym} 1120 890 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1120 860 0 1 {name=l172 lab=VSS}
T {strobe buffer} 1250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1030 0 0 {name=SB1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1060 0 1 {name=l173 lab=sxb}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l174 lab=sx}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l176 lab=VDD}
T {strobe buffer} 1250 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=SB2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l177 lab=STROBE}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l178 lab=sxb}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l180 lab=VSS}
T {drives the latch clock, about 20 fF} 1250 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1370 0 0 {name=SB2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l181 lab=STROBE}
C {devices/lab_pin.sym} 1080 1370 0 0 {name=l182 lab=sxb}
C {devices/lab_pin.sym} 1120 1340 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l184 lab=VDD}
T {drives the latch clock, about 20 fF} 1250 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1540 0 0 {name=C1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1510 0 1 {name=l185 lab=ck}
C {devices/lab_pin.sym} 1080 1540 0 0 {name=l186 lab=PHI1}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1120 1540 0 1 {name=l188 lab=VSS}
T {clock for the logic: first stage} 1250 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1710 0 0 {name=C1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1740 0 1 {name=l189 lab=ck}
C {devices/lab_pin.sym} 1080 1710 0 0 {name=l190 lab=PHI1}
C {devices/lab_pin.sym} 1120 1680 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 1120 1710 0 1 {name=l192 lab=VDD}
T {clock for the logic: first stage} 1250 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1880 0 0 {name=C2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1850 0 1 {name=l193 lab=CLK_CAL}
C {devices/lab_pin.sym} 1080 1880 0 0 {name=l194 lab=ck}
C {devices/lab_pin.sym} 1120 1910 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1120 1880 0 1 {name=l196 lab=VSS}
T {drives one standard-cell input} 1250 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2050 0 0 {name=C2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2080 0 1 {name=l197 lab=CLK_CAL}
C {devices/lab_pin.sym} 1080 2050 0 0 {name=l198 lab=ck}
C {devices/lab_pin.sym} 1120 2020 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 1120 2050 0 1 {name=l200 lab=VDD}
T {drives one standard-cell input} 1250 2030 0 0 0.2 0.2 {}
