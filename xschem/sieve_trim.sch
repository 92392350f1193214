v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sieve_trim: 6-bit steered current DAC on the pair tails} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -600 -210 0 0 {name=p4 lab=TAILP}
C {devices/iopin.sym} -600 -180 0 0 {name=p5 lab=TAILN}
C {devices/ipin.sym} -600 -150 0 0 {name=p6 lab=TRIM0}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -600 -90 0 0 {name=p8 lab=TRIM2}
C {devices/ipin.sym} -600 -60 0 0 {name=p9 lab=TRIM3}
C {devices/ipin.sym} -600 -30 0 0 {name=p10 lab=TRIM4}
C {devices/ipin.sym} -600 0 0 0 {name=p11 lab=TRIM5}
T {Bit b is one device of 2^b fingers of the unit (W 3.2u L 3u per finger; wide for a low Vdsat at the window's low end (R14), long for matching): the kit mismatch scales with total area, as 2^b separate units.} -600 100 0 0 0.2 0.2 {}
T {Switches scale with the bit so every unit sees the same drop. Dump to VDD keeps the unit sources in saturation.} -600 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MIP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l13 lab=TRIM0}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l14 lab=TRIMB0}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l15 lab=VDD}
T {complement inverter} 60 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=MIN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l16 lab=TRIMB0}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l17 lab=TRIM0}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MUP0 w=3.2u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l20 lab=DP0}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l21 lab=VBN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l23 lab=VSS}
T {1 units} 60 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MSP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l24 lab=TAILP}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l25 lab=TRIM0}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l26 lab=DP0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l27 lab=VSS}
T {to the tail} 60 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MDP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l29 lab=TRIMB0}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l30 lab=DP0}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l31 lab=VSS}
T {to the dump} 260 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MUN0 w=3.2u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l32 lab=DN0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 lab=VBN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l35 lab=VSS}
T {1 units} 60 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MSN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l36 lab=TAILN}
C {devices/lab_pin.sym} -20 100 0 0 {name=l37 lab=TRIM0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l38 lab=DN0}
C {devices/lab_pin.sym} 20 100 0 1 {name=l39 lab=VSS}
T {to the tail} 60 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MDN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 180 100 0 0 {name=l41 lab=TRIMB0}
C {devices/lab_pin.sym} 220 130 0 1 {name=l42 lab=DN0}
C {devices/lab_pin.sym} 220 100 0 1 {name=l43 lab=VSS}
T {to the dump} 260 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=MIP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l45 lab=TRIM1}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l46 lab=TRIMB1}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -550 0 0 {name=MIN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -580 0 1 {name=l48 lab=TRIMB1}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l49 lab=TRIM1}
C {devices/lab_pin.sym} 720 -520 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MUP1 w=6.4u l=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l52 lab=DP1}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l55 lab=VSS}
T {2 units} 760 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MSP1 w=1u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l56 lab=TAILP}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l57 lab=TRIM1}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l58 lab=DP1}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MDP1 w=1u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l61 lab=TRIMB1}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l62 lab=DP1}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MUN1 w=6.4u l=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l64 lab=DN1}
C {devices/lab_pin.sym} 680 300 0 0 {name=l65 lab=VBN}
C {devices/lab_pin.sym} 720 330 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 720 300 0 1 {name=l67 lab=VSS}
T {2 units} 760 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MSN1 w=1u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l68 lab=TAILN}
C {devices/lab_pin.sym} 680 100 0 0 {name=l69 lab=TRIM1}
C {devices/lab_pin.sym} 720 130 0 1 {name=l70 lab=DN1}
C {devices/lab_pin.sym} 720 100 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MDN1 w=1u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 880 100 0 0 {name=l73 lab=TRIMB1}
C {devices/lab_pin.sym} 920 130 0 1 {name=l74 lab=DN1}
C {devices/lab_pin.sym} 920 100 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=MIP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l77 lab=TRIM2}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l78 lab=TRIMB2}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -550 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -580 0 1 {name=l80 lab=TRIMB2}
C {devices/lab_pin.sym} 1380 -550 0 0 {name=l81 lab=TRIM2}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MUP2 w=12.8u l=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l84 lab=DP2}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l85 lab=VBN}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l87 lab=VSS}
T {4 units} 1460 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MSP2 w=2u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l88 lab=TAILP}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l89 lab=TRIM2}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l90 lab=DP2}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MDP2 w=2u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l93 lab=TRIMB2}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l94 lab=DP2}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MUN2 w=12.8u l=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l96 lab=DN2}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l97 lab=VBN}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l99 lab=VSS}
T {4 units} 1460 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MSN2 w=2u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l100 lab=TAILN}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l101 lab=TRIM2}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l102 lab=DN2}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MDN2 w=2u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l105 lab=TRIMB2}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l106 lab=DN2}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -700 0 0 {name=MIP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l109 lab=TRIM3}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l110 lab=TRIMB3}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l111 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -550 0 0 {name=MIN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -580 0 1 {name=l112 lab=TRIMB3}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=l113 lab=TRIM3}
C {devices/lab_pin.sym} 2120 -520 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MUP3 w=25.6u l=3u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l116 lab=DP3}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l117 lab=VBN}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l119 lab=VSS}
T {8 units} 2160 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MSP3 w=4u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l120 lab=TAILP}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l121 lab=TRIM3}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l122 lab=DP3}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MDP3 w=4u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l125 lab=TRIMB3}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l126 lab=DP3}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MUN3 w=25.6u l=3u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l128 lab=DN3}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l129 lab=VBN}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l131 lab=VSS}
T {8 units} 2160 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MSN3 w=4u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l132 lab=TAILN}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l133 lab=TRIM3}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l134 lab=DN3}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MDN3 w=4u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l137 lab=TRIMB3}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l138 lab=DN3}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -700 0 0 {name=MIP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -730 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 2780 -700 0 0 {name=l141 lab=TRIM4}
C {devices/lab_pin.sym} 2820 -670 0 1 {name=l142 lab=TRIMB4}
C {devices/lab_pin.sym} 2820 -700 0 1 {name=l143 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -550 0 0 {name=MIN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -580 0 1 {name=l144 lab=TRIMB4}
C {devices/lab_pin.sym} 2780 -550 0 0 {name=l145 lab=TRIM4}
C {devices/lab_pin.sym} 2820 -520 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2820 -550 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=MUP4 w=51.2u l=3u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l148 lab=DP4}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l149 lab=VBN}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l151 lab=VSS}
T {16 units} 2860 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MSP4 w=8u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l152 lab=TAILP}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l153 lab=TRIM4}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l154 lab=DP4}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=MDP4 w=8u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l157 lab=TRIMB4}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l158 lab=DP4}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MUN4 w=51.2u l=3u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l160 lab=DN4}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l161 lab=VBN}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l163 lab=VSS}
T {16 units} 2860 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MSN4 w=8u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l164 lab=TAILN}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l165 lab=TRIM4}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l166 lab=DN4}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l167 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MDN4 w=8u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l169 lab=TRIMB4}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l170 lab=DN4}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -700 0 0 {name=MIP5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -730 0 1 {name=l172 lab=VDD}
C {devices/lab_pin.sym} 3480 -700 0 0 {name=l173 lab=TRIM5}
C {devices/lab_pin.sym} 3520 -670 0 1 {name=l174 lab=TRIMB5}
C {devices/lab_pin.sym} 3520 -700 0 1 {name=l175 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -550 0 0 {name=MIN5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -580 0 1 {name=l176 lab=TRIMB5}
C {devices/lab_pin.sym} 3480 -550 0 0 {name=l177 lab=TRIM5}
C {devices/lab_pin.sym} 3520 -520 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 3520 -550 0 1 {name=l179 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -100 0 0 {name=MUP5 w=102.4u l=3u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l180 lab=DP5}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l181 lab=VBN}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l183 lab=VSS}
T {32 units} 3560 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -300 0 0 {name=MSP5 w=16u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l184 lab=TAILP}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l185 lab=TRIM5}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l186 lab=DP5}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l187 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -300 0 0 {name=MDP5 w=16u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l188 lab=VDD}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l189 lab=TRIMB5}
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l190 lab=DP5}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l191 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=MUN5 w=102.4u l=3u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 270 0 1 {name=l192 lab=DN5}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l193 lab=VBN}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 3520 300 0 1 {name=l195 lab=VSS}
T {32 units} 3560 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 100 0 0 {name=MSN5 w=16u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l196 lab=TAILN}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l197 lab=TRIM5}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l198 lab=DN5}
C {devices/lab_pin.sym} 3520 100 0 1 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 100 0 0 {name=MDN5 w=16u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 70 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l201 lab=TRIMB5}
C {devices/lab_pin.sym} 3720 130 0 1 {name=l202 lab=DN5}
C {devices/lab_pin.sym} 3720 100 0 1 {name=l203 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4300 -300 0 0 {name=CTP model=cparasitic spiceprefix=X C=10f}
C {devices/lab_pin.sym} 4300 -330 0 1 {name=l204 lab=TAILP}
C {devices/lab_pin.sym} 4300 -270 0 1 {name=l205 lab=VSS}
T {tail line to the amp, estimate} 4360 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4300 100 0 0 {name=CTN model=cparasitic spiceprefix=X C=10f}
C {devices/lab_pin.sym} 4300 70 0 1 {name=l206 lab=TAILN}
C {devices/lab_pin.sym} 4300 130 0 1 {name=l207 lab=VSS}
T {tail line to the amp, estimate} 4360 55 0 0 0.2 0.2 {}
