v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sieve_amp: voltage-combiner amplifier, degenerated NMOS pair with PMOS followers} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -600 -210 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -600 -180 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -600 -150 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -600 -90 0 0 {name=p8 lab=VBP}
C {devices/iopin.sym} -600 -60 0 0 {name=p9 lab=TAILP}
C {devices/iopin.sym} -600 -30 0 0 {name=p10 lab=TAILN}
T {Per half: M1 sinks the pair current from the output, M2 follows the level-shifted opposite input, so both terms add.} -600 40 0 0 0.2 0.2 {}
T {OUTP rises with INP: M2P follows INP through M6P and M1N (gate INN) pulls OUTP down when INN rises.} -600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M4P w=160u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l12 lab=VBP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l14 lab=VDD}
T {output source: 8 fingers of 20u for a low Vdsat, so it stays saturated over the 0.75 +/- 0.03 V input CM window at ss_cold (R14)} 60 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2P w=38u l=0.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l15 lab=OUTP}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l16 lab=SHIFTP}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l18 lab=OUTP}
T {follower: 1/gm2 sets Rout and x = Gm1/gm2; wide for low Vsg and output CM} 60 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M1N w=52u l=0.3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l20 lab=INN}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l21 lab=TAILN}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l22 lab=VSS}
T {pair: wide for low Vgs (tail headroom at ss_cold)} 360 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M6P w=3.2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l24 lab=INP}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l25 lab=SHIFTP}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l26 lab=VSS}
T {level shifter: narrow so its Vgs lowers SHIFT and the output CM} 360 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RLP w=1u l=73.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l27 lab=SHIFTP}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l28 lab=VSS}
T {shifter load: sets its current and, with gmb, the follower path gain A} 660 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M3N w=80u l=3u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l29 lab=TAILN}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l30 lab=VBN}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l32 lab=VSS}
T {fixed tail: 25 trim units, sets G at code 0} 660 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 150 0 0 {name=CWP model=cparasitic spiceprefix=X C=15f}
C {devices/lab_pin.sym} 0 120 0 1 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 0 180 0 1 {name=l34 lab=VSS}
T {M2 n-well to substrate and output wire, estimate} 60 105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 150 0 0 {name=CSP model=cparasitic spiceprefix=X C=5f}
C {devices/lab_pin.sym} 300 120 0 1 {name=l35 lab=SHIFTP}
C {devices/lab_pin.sym} 300 180 0 1 {name=l36 lab=VSS}
T {SHIFT wire, estimate} 360 105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 150 0 0 {name=CTP model=cparasitic spiceprefix=X C=5f}
C {devices/lab_pin.sym} 600 120 0 1 {name=l37 lab=TAILP}
C {devices/lab_pin.sym} 600 180 0 1 {name=l38 lab=VSS}
T {tail wire, estimate} 660 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M4N w=160u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l40 lab=VBP}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l42 lab=VDD}
T {output source: 8 fingers of 20u for a low Vdsat, so it stays saturated over the 0.75 +/- 0.03 V input CM window at ss_cold (R14)} 960 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M2N w=38u l=0.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l44 lab=SHIFTN}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l46 lab=OUTN}
T {follower: 1/gm2 sets Rout and x = Gm1/gm2; wide for low Vsg and output CM} 960 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M1P w=52u l=0.3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l47 lab=OUTN}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l48 lab=INP}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l49 lab=TAILP}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l50 lab=VSS}
T {pair: wide for low Vgs (tail headroom at ss_cold)} 1260 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M6N w=3.2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l52 lab=INN}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l53 lab=SHIFTN}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l54 lab=VSS}
T {level shifter: narrow so its Vgs lowers SHIFT and the output CM} 1260 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -300 0 0 {name=RLN w=1u l=73.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l55 lab=SHIFTN}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l56 lab=VSS}
T {shifter load: sets its current and, with gmb, the follower path gain A} 1560 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=M3P w=80u l=3u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l57 lab=TAILP}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l60 lab=VSS}
T {fixed tail: 25 trim units, sets G at code 0} 1560 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 150 0 0 {name=CWN model=cparasitic spiceprefix=X C=15f}
C {devices/lab_pin.sym} 900 120 0 1 {name=l61 lab=OUTN}
C {devices/lab_pin.sym} 900 180 0 1 {name=l62 lab=VSS}
T {M2 n-well to substrate and output wire, estimate} 960 105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 150 0 0 {name=CSN model=cparasitic spiceprefix=X C=5f}
C {devices/lab_pin.sym} 1200 120 0 1 {name=l63 lab=SHIFTN}
C {devices/lab_pin.sym} 1200 180 0 1 {name=l64 lab=VSS}
T {SHIFT wire, estimate} 1260 105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 150 0 0 {name=CTN model=cparasitic spiceprefix=X C=5f}
C {devices/lab_pin.sym} 1500 120 0 1 {name=l65 lab=TAILN}
C {devices/lab_pin.sym} 1500 180 0 1 {name=l66 lab=VSS}
T {tail wire, estimate} 1560 105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=RDEG w=1u l=13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l67 lab=TAILP}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l68 lab=TAILN}
T {degeneration between the sources: no DC drop, sets Gm1 and the HD3 balance against M2} 1860 -145 0 0 0.2 0.2 {}
