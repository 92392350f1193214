v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sieve_ref: rppd ladder, k = 32/33 by unit count, reference polarity swap} 0 -320 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=VREFP}
C {devices/ipin.sym} -400 -150 0 0 {name=p4 lab=VREFN}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=POL}
C {devices/opin.sym} -400 -90 0 0 {name=p6 lab=VCALP}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=VCALN}
C {devices/opin.sym} -400 -30 0 0 {name=p8 lab=KCALP}
C {devices/opin.sym} -400 0 0 0 {name=p9 lab=KCALN}
T {Ladder, VCALP end} 0 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 60 -160 0 0 {name=R1 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 -190 0 1 {name=l1 lab=VCALP}
C {devices/lab_pin.sym} 60 -130 0 1 {name=l2 lab=KCALP}
T {unit 1.34 kOhm (w 2u l 10u): KCALP one unit in from the end} 210 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 10 0 0 {name=R2 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 -20 0 1 {name=l3 lab=KCALP}
C {devices/lab_pin.sym} 60 40 0 1 {name=l4 lab=r2}
T {equal unit, separate instance for matching} 210 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 180 0 0 {name=R3 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 150 0 1 {name=l5 lab=r2}
C {devices/lab_pin.sym} 60 210 0 1 {name=l6 lab=r3}
T {equal unit, separate instance for matching} 210 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 350 0 0 {name=R4 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 320 0 1 {name=l7 lab=r3}
C {devices/lab_pin.sym} 60 380 0 1 {name=l8 lab=r4}
T {equal unit, separate instance for matching} 210 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 520 0 0 {name=R5 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 490 0 1 {name=l9 lab=r4}
C {devices/lab_pin.sym} 60 550 0 1 {name=l10 lab=r5}
T {equal unit, separate instance for matching} 210 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 690 0 0 {name=R6 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 660 0 1 {name=l11 lab=r5}
C {devices/lab_pin.sym} 60 720 0 1 {name=l12 lab=r6}
T {equal unit, separate instance for matching} 210 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 860 0 0 {name=R7 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 830 0 1 {name=l13 lab=r6}
C {devices/lab_pin.sym} 60 890 0 1 {name=l14 lab=r7}
T {equal unit, separate instance for matching} 210 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 1030 0 0 {name=R8 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 1000 0 1 {name=l15 lab=r7}
C {devices/lab_pin.sym} 60 1060 0 1 {name=l16 lab=r8}
T {equal unit, separate instance for matching} 210 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 1200 0 0 {name=R9 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 1170 0 1 {name=l17 lab=r8}
C {devices/lab_pin.sym} 60 1230 0 1 {name=l18 lab=r9}
T {equal unit, separate instance for matching} 210 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 1370 0 0 {name=R10 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 1340 0 1 {name=l19 lab=r9}
C {devices/lab_pin.sym} 60 1400 0 1 {name=l20 lab=r10}
T {equal unit, separate instance for matching} 210 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 1540 0 0 {name=R11 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 1510 0 1 {name=l21 lab=r10}
C {devices/lab_pin.sym} 60 1570 0 1 {name=l22 lab=r11}
T {equal unit, separate instance for matching} 210 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 1710 0 0 {name=R12 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 1680 0 1 {name=l23 lab=r11}
C {devices/lab_pin.sym} 60 1740 0 1 {name=l24 lab=r12}
T {equal unit, separate instance for matching} 210 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 1880 0 0 {name=R13 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 1850 0 1 {name=l25 lab=r12}
C {devices/lab_pin.sym} 60 1910 0 1 {name=l26 lab=r13}
T {equal unit, separate instance for matching} 210 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 2050 0 0 {name=R14 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 2020 0 1 {name=l27 lab=r13}
C {devices/lab_pin.sym} 60 2080 0 1 {name=l28 lab=r14}
T {equal unit, separate instance for matching} 210 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 2220 0 0 {name=R15 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 2190 0 1 {name=l29 lab=r14}
C {devices/lab_pin.sym} 60 2250 0 1 {name=l30 lab=r15}
T {equal unit, separate instance for matching} 210 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 2390 0 0 {name=R16 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 2360 0 1 {name=l31 lab=r15}
C {devices/lab_pin.sym} 60 2420 0 1 {name=l32 lab=r16}
T {equal unit, separate instance for matching} 210 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 2560 0 0 {name=R17 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 2530 0 1 {name=l33 lab=r16}
C {devices/lab_pin.sym} 60 2590 0 1 {name=l34 lab=r17}
T {equal unit, separate instance for matching} 210 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 2730 0 0 {name=R18 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 2700 0 1 {name=l35 lab=r17}
C {devices/lab_pin.sym} 60 2760 0 1 {name=l36 lab=r18}
T {equal unit, separate instance for matching} 210 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 2900 0 0 {name=R19 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 2870 0 1 {name=l37 lab=r18}
C {devices/lab_pin.sym} 60 2930 0 1 {name=l38 lab=r19}
T {equal unit, separate instance for matching} 210 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 3070 0 0 {name=R20 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 3040 0 1 {name=l39 lab=r19}
C {devices/lab_pin.sym} 60 3100 0 1 {name=l40 lab=r20}
T {equal unit, separate instance for matching} 210 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 3240 0 0 {name=R21 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 3210 0 1 {name=l41 lab=r20}
C {devices/lab_pin.sym} 60 3270 0 1 {name=l42 lab=r21}
T {equal unit, separate instance for matching} 210 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 3410 0 0 {name=R22 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 3380 0 1 {name=l43 lab=r21}
C {devices/lab_pin.sym} 60 3440 0 1 {name=l44 lab=r22}
T {equal unit, separate instance for matching} 210 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 3580 0 0 {name=R23 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 3550 0 1 {name=l45 lab=r22}
C {devices/lab_pin.sym} 60 3610 0 1 {name=l46 lab=r23}
T {equal unit, separate instance for matching} 210 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 3750 0 0 {name=R24 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 3720 0 1 {name=l47 lab=r23}
C {devices/lab_pin.sym} 60 3780 0 1 {name=l48 lab=r24}
T {equal unit, separate instance for matching} 210 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 3920 0 0 {name=R25 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 3890 0 1 {name=l49 lab=r24}
C {devices/lab_pin.sym} 60 3950 0 1 {name=l50 lab=r25}
T {equal unit, separate instance for matching} 210 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 4090 0 0 {name=R26 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 4060 0 1 {name=l51 lab=r25}
C {devices/lab_pin.sym} 60 4120 0 1 {name=l52 lab=r26}
T {equal unit, separate instance for matching} 210 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 4260 0 0 {name=R27 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 4230 0 1 {name=l53 lab=r26}
C {devices/lab_pin.sym} 60 4290 0 1 {name=l54 lab=r27}
T {equal unit, separate instance for matching} 210 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 4430 0 0 {name=R28 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 4400 0 1 {name=l55 lab=r27}
C {devices/lab_pin.sym} 60 4460 0 1 {name=l56 lab=r28}
T {equal unit, separate instance for matching} 210 4410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 4600 0 0 {name=R29 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 4570 0 1 {name=l57 lab=r28}
C {devices/lab_pin.sym} 60 4630 0 1 {name=l58 lab=r29}
T {equal unit, separate instance for matching} 210 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 4770 0 0 {name=R30 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 4740 0 1 {name=l59 lab=r29}
C {devices/lab_pin.sym} 60 4800 0 1 {name=l60 lab=r30}
T {equal unit, separate instance for matching} 210 4750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 4940 0 0 {name=R31 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 4910 0 1 {name=l61 lab=r30}
C {devices/lab_pin.sym} 60 4970 0 1 {name=l62 lab=r31}
T {equal unit, separate instance for matching} 210 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 5110 0 0 {name=R32 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 5080 0 1 {name=l63 lab=r31}
C {devices/lab_pin.sym} 60 5140 0 1 {name=l64 lab=r32}
T {equal unit, separate instance for matching} 210 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 5280 0 0 {name=R33 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 5250 0 1 {name=l65 lab=r32}
C {devices/lab_pin.sym} 60 5310 0 1 {name=l66 lab=r33}
T {equal unit, separate instance for matching} 210 5260 0 0 0.2 0.2 {}
T {Ladder, VCALN end} 520 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 580 -160 0 0 {name=R34 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -190 0 1 {name=l67 lab=r33}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l68 lab=r34}
T {equal unit, separate instance for matching} 730 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 10 0 0 {name=R35 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -20 0 1 {name=l69 lab=r34}
C {devices/lab_pin.sym} 580 40 0 1 {name=l70 lab=r35}
T {equal unit, separate instance for matching} 730 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 180 0 0 {name=R36 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 150 0 1 {name=l71 lab=r35}
C {devices/lab_pin.sym} 580 210 0 1 {name=l72 lab=r36}
T {equal unit, separate instance for matching} 730 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 350 0 0 {name=R37 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 320 0 1 {name=l73 lab=r36}
C {devices/lab_pin.sym} 580 380 0 1 {name=l74 lab=r37}
T {equal unit, separate instance for matching} 730 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 520 0 0 {name=R38 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 490 0 1 {name=l75 lab=r37}
C {devices/lab_pin.sym} 580 550 0 1 {name=l76 lab=r38}
T {equal unit, separate instance for matching} 730 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 690 0 0 {name=R39 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 660 0 1 {name=l77 lab=r38}
C {devices/lab_pin.sym} 580 720 0 1 {name=l78 lab=r39}
T {equal unit, separate instance for matching} 730 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 860 0 0 {name=R40 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 830 0 1 {name=l79 lab=r39}
C {devices/lab_pin.sym} 580 890 0 1 {name=l80 lab=r40}
T {equal unit, separate instance for matching} 730 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 1030 0 0 {name=R41 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 1000 0 1 {name=l81 lab=r40}
C {devices/lab_pin.sym} 580 1060 0 1 {name=l82 lab=r41}
T {equal unit, separate instance for matching} 730 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 1200 0 0 {name=R42 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 1170 0 1 {name=l83 lab=r41}
C {devices/lab_pin.sym} 580 1230 0 1 {name=l84 lab=r42}
T {equal unit, separate instance for matching} 730 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 1370 0 0 {name=R43 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 1340 0 1 {name=l85 lab=r42}
C {devices/lab_pin.sym} 580 1400 0 1 {name=l86 lab=r43}
T {equal unit, separate instance for matching} 730 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 1540 0 0 {name=R44 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 1510 0 1 {name=l87 lab=r43}
C {devices/lab_pin.sym} 580 1570 0 1 {name=l88 lab=r44}
T {equal unit, separate instance for matching} 730 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 1710 0 0 {name=R45 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 1680 0 1 {name=l89 lab=r44}
C {devices/lab_pin.sym} 580 1740 0 1 {name=l90 lab=r45}
T {equal unit, separate instance for matching} 730 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 1880 0 0 {name=R46 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 1850 0 1 {name=l91 lab=r45}
C {devices/lab_pin.sym} 580 1910 0 1 {name=l92 lab=r46}
T {equal unit, separate instance for matching} 730 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 2050 0 0 {name=R47 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 2020 0 1 {name=l93 lab=r46}
C {devices/lab_pin.sym} 580 2080 0 1 {name=l94 lab=r47}
T {equal unit, separate instance for matching} 730 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 2220 0 0 {name=R48 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 2190 0 1 {name=l95 lab=r47}
C {devices/lab_pin.sym} 580 2250 0 1 {name=l96 lab=r48}
T {equal unit, separate instance for matching} 730 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 2390 0 0 {name=R49 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 2360 0 1 {name=l97 lab=r48}
C {devices/lab_pin.sym} 580 2420 0 1 {name=l98 lab=r49}
T {equal unit, separate instance for matching} 730 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 2560 0 0 {name=R50 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 2530 0 1 {name=l99 lab=r49}
C {devices/lab_pin.sym} 580 2590 0 1 {name=l100 lab=r50}
T {equal unit, separate instance for matching} 730 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 2730 0 0 {name=R51 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 2700 0 1 {name=l101 lab=r50}
C {devices/lab_pin.sym} 580 2760 0 1 {name=l102 lab=r51}
T {equal unit, separate instance for matching} 730 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 2900 0 0 {name=R52 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 2870 0 1 {name=l103 lab=r51}
C {devices/lab_pin.sym} 580 2930 0 1 {name=l104 lab=r52}
T {equal unit, separate instance for matching} 730 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 3070 0 0 {name=R53 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 3040 0 1 {name=l105 lab=r52}
C {devices/lab_pin.sym} 580 3100 0 1 {name=l106 lab=r53}
T {equal unit, separate instance for matching} 730 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 3240 0 0 {name=R54 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 3210 0 1 {name=l107 lab=r53}
C {devices/lab_pin.sym} 580 3270 0 1 {name=l108 lab=r54}
T {equal unit, separate instance for matching} 730 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 3410 0 0 {name=R55 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 3380 0 1 {name=l109 lab=r54}
C {devices/lab_pin.sym} 580 3440 0 1 {name=l110 lab=r55}
T {equal unit, separate instance for matching} 730 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 3580 0 0 {name=R56 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 3550 0 1 {name=l111 lab=r55}
C {devices/lab_pin.sym} 580 3610 0 1 {name=l112 lab=r56}
T {equal unit, separate instance for matching} 730 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 3750 0 0 {name=R57 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 3720 0 1 {name=l113 lab=r56}
C {devices/lab_pin.sym} 580 3780 0 1 {name=l114 lab=r57}
T {equal unit, separate instance for matching} 730 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 3920 0 0 {name=R58 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 3890 0 1 {name=l115 lab=r57}
C {devices/lab_pin.sym} 580 3950 0 1 {name=l116 lab=r58}
T {equal unit, separate instance for matching} 730 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 4090 0 0 {name=R59 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 4060 0 1 {name=l117 lab=r58}
C {devices/lab_pin.sym} 580 4120 0 1 {name=l118 lab=r59}
T {equal unit, separate instance for matching} 730 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 4260 0 0 {name=R60 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 4230 0 1 {name=l119 lab=r59}
C {devices/lab_pin.sym} 580 4290 0 1 {name=l120 lab=r60}
T {equal unit, separate instance for matching} 730 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 4430 0 0 {name=R61 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 4400 0 1 {name=l121 lab=r60}
C {devices/lab_pin.sym} 580 4460 0 1 {name=l122 lab=r61}
T {equal unit, separate instance for matching} 730 4410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 4600 0 0 {name=R62 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 4570 0 1 {name=l123 lab=r61}
C {devices/lab_pin.sym} 580 4630 0 1 {name=l124 lab=r62}
T {equal unit, separate instance for matching} 730 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 4770 0 0 {name=R63 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 4740 0 1 {name=l125 lab=r62}
C {devices/lab_pin.sym} 580 4800 0 1 {name=l126 lab=r63}
T {equal unit, separate instance for matching} 730 4750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 4940 0 0 {name=R64 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 4910 0 1 {name=l127 lab=r63}
C {devices/lab_pin.sym} 580 4970 0 1 {name=l128 lab=r64}
T {equal unit, separate instance for matching} 730 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 5110 0 0 {name=R65 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 5080 0 1 {name=l129 lab=r64}
C {devices/lab_pin.sym} 580 5140 0 1 {name=l130 lab=KCALN}
T {equal unit, separate instance for matching} 730 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 5280 0 0 {name=R66 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 5250 0 1 {name=l131 lab=KCALN}
C {devices/lab_pin.sym} 580 5310 0 1 {name=l132 lab=VCALN}
T {unit 1.34 kOhm: KCALN one unit in from the end, k = 64/66} 730 5260 0 0 0.2 0.2 {}
T {Polarity buffers} 1040 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=NI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l133 lab=polb1}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l134 lab=POL}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l136 lab=VSS}
T {small input load on the logic cell} 1250 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 10 0 0 {name=PI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l137 lab=polb1}
C {devices/lab_pin.sym} 1080 10 0 0 {name=l138 lab=POL}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1120 10 0 1 {name=l140 lab=VDD}
T {small input load on the logic cell} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 180 0 0 {name=NI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l141 lab=pold}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l142 lab=polb1}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l144 lab=VSS}
T {buffer stage} 1250 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 350 0 0 {name=PI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l145 lab=pold}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l146 lab=polb1}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l148 lab=VDD}
T {buffer stage} 1250 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=NI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l149 lab=polb}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l150 lab=pold}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l152 lab=VSS}
T {drives the swap gates (polb)} 1250 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 690 0 0 {name=PI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l153 lab=polb}
C {devices/lab_pin.sym} 1080 690 0 0 {name=l154 lab=pold}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l156 lab=VDD}
T {drives the swap gates (polb)} 1250 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 860 0 0 {name=NI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l157 lab=polx}
C {devices/lab_pin.sym} 1080 860 0 0 {name=l158 lab=polb}
C {devices/lab_pin.sym} 1120 890 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1120 860 0 1 {name=l160 lab=VSS}
T {drives the swap gates (polx)} 1250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1030 0 0 {name=PI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1060 0 1 {name=l161 lab=polx}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l162 lab=polb}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l164 lab=VDD}
T {drives the swap gates (polx)} 1250 1010 0 0 0.2 0.2 {}
T {Swap switches} 1560 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -160 0 0 {name=NS1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 -190 0 1 {name=l165 lab=VREFP}
C {devices/lab_pin.sym} 1600 -160 0 0 {name=l166 lab=polb}
C {devices/lab_pin.sym} 1640 -130 0 1 {name=l167 lab=VCALP}
C {devices/lab_pin.sym} 1640 -160 0 1 {name=l168 lab=VSS}
T {24u: swap on 0.45 to 0.95 V, dead zone near 0.6 V at ss_cold} 1770 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 10 0 0 {name=PS1 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 40 0 1 {name=l169 lab=VCALP}
C {devices/lab_pin.sym} 1600 10 0 0 {name=l170 lab=polx}
C {devices/lab_pin.sym} 1640 -20 0 1 {name=l171 lab=VREFP}
C {devices/lab_pin.sym} 1640 10 0 1 {name=l172 lab=VDD}
T {48u: with NS, Ron <= 1.1 kOhm at ss_cold} 1770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 180 0 0 {name=NS2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 150 0 1 {name=l173 lab=VREFN}
C {devices/lab_pin.sym} 1600 180 0 0 {name=l174 lab=polb}
C {devices/lab_pin.sym} 1640 210 0 1 {name=l175 lab=VCALN}
C {devices/lab_pin.sym} 1640 180 0 1 {name=l176 lab=VSS}
T {24u: swap on 0.45 to 0.95 V, dead zone near 0.6 V at ss_cold} 1770 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 350 0 0 {name=PS2 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 380 0 1 {name=l177 lab=VCALN}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l178 lab=polx}
C {devices/lab_pin.sym} 1640 320 0 1 {name=l179 lab=VREFN}
C {devices/lab_pin.sym} 1640 350 0 1 {name=l180 lab=VDD}
T {48u: with NS, Ron <= 1.1 kOhm at ss_cold} 1770 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 520 0 0 {name=NS3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 490 0 1 {name=l181 lab=VREFN}
C {devices/lab_pin.sym} 1600 520 0 0 {name=l182 lab=polx}
C {devices/lab_pin.sym} 1640 550 0 1 {name=l183 lab=VCALP}
C {devices/lab_pin.sym} 1640 520 0 1 {name=l184 lab=VSS}
T {24u: swap on 0.45 to 0.95 V, dead zone near 0.6 V at ss_cold} 1770 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 690 0 0 {name=PS3 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l185 lab=VCALP}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l186 lab=polb}
C {devices/lab_pin.sym} 1640 660 0 1 {name=l187 lab=VREFN}
C {devices/lab_pin.sym} 1640 690 0 1 {name=l188 lab=VDD}
T {48u: with NS, Ron <= 1.1 kOhm at ss_cold} 1770 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 860 0 0 {name=NS4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 830 0 1 {name=l189 lab=VREFP}
C {devices/lab_pin.sym} 1600 860 0 0 {name=l190 lab=polx}
C {devices/lab_pin.sym} 1640 890 0 1 {name=l191 lab=VCALN}
C {devices/lab_pin.sym} 1640 860 0 1 {name=l192 lab=VSS}
T {24u: swap on 0.45 to 0.95 V, dead zone near 0.6 V at ss_cold} 1770 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1030 0 0 {name=PS4 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 1060 0 1 {name=l193 lab=VCALN}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l194 lab=polb}
C {devices/lab_pin.sym} 1640 1000 0 1 {name=l195 lab=VREFP}
C {devices/lab_pin.sym} 1640 1030 0 1 {name=l196 lab=VDD}
T {48u: with NS, Ron <= 1.1 kOhm at ss_cold} 1770 1010 0 0 0.2 0.2 {}
T {Wire loads} 2080 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -160 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2140 -190 0 1 {name=l197 lab=VCALP}
C {devices/lab_pin.sym} 2140 -130 0 1 {name=l198 lab=VSS}
T {wire to the filter's S0 and Scal} 2290 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 10 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2140 -20 0 1 {name=l199 lab=VCALN}
C {devices/lab_pin.sym} 2140 40 0 1 {name=l200 lab=VSS}
T {wire to the filter's S0 and Scal} 2290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 180 0 0 {name=CKP model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2140 150 0 1 {name=l201 lab=KCALP}
C {devices/lab_pin.sym} 2140 210 0 1 {name=l202 lab=VSS}
T {wire to the latch's sampling switches} 2290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 350 0 0 {name=CKN model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2140 320 0 1 {name=l203 lab=KCALN}
C {devices/lab_pin.sym} 2140 380 0 1 {name=l204 lab=VSS}
T {wire to the latch's sampling switches} 2290 330 0 0 0.2 0.2 {}
