v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sieve_amp_trim: voltage-combiner amplifier (degenerated NMOS pair, PMOS followers) with its trim DAC; the drawn leaf and the LVS reference} 0 -900 0 0 0.4 0.4 {}
T {Per half: M1 sinks the pair current from the output, M2 follows the level-shifted opposite input, so both terms add. OUTP rises with INP: M2P follows INP through M6P, and M1N (gate INN) pulls OUTP down when INN rises.} 0 -850 0 0 0.2 0.2 {}
T {Matched devices are separate instances, drawn as in the layout: each pair, follower and top source split in two (A, B) for a common-centroid row ABBA with dummies; the trim units in sieve_trim_array.} 0 -825 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -580 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -550 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 -520 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -400 -490 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -400 -460 0 0 {name=p9 lab=TRIM0}
C {devices/ipin.sym} -400 -430 0 0 {name=p10 lab=TRIM1}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=TRIM2}
C {devices/ipin.sym} -400 -370 0 0 {name=p12 lab=TRIM3}
C {devices/ipin.sym} -400 -340 0 0 {name=p13 lab=TRIM4}
C {devices/ipin.sym} -400 -310 0 0 {name=p14 lab=TRIM5}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=M4PA w=80u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output source, half of 8 fingers of 20u: low Vdsat keeps it saturated over the 0.75 +/- 0.03 V input CM window at ss_cold (R14)} 160 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l3 lab=VDD}
N 120 -570 120 -500 {lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M4PB w=80u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M4PB: the other half of M4P, sized as M4PA, for the common-centroid row} 360 -645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l6 lab=VDD}
N 320 -570 320 -500 {lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=M1NA w=26u l=0.3u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, half of 10 fingers of 5.2u: wide for a low Vgs (tail headroom at ss_cold)} 160 -420 0 0 0.2 0.2 {}
N 120 -430 120 -500 {lab=OUTP}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l7 lab=INN}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l8 lab=VSS}
N 120 -370 120 -300 {lab=TAILN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=M1NB w=26u l=0.3u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1NB: the other half of M1N, sized as M1NA, for the common-centroid row} 360 -445 0 0 0.2 0.2 {}
N 320 -430 320 -500 {lab=OUTP}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l9 lab=INN}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l10 lab=VSS}
N 320 -370 320 -300 {lab=TAILN}
N 120 -500 320 -500 {lab=OUTP}
N 320 -500 520 -500 {lab=OUTP}
N 520 -500 720 -500 {lab=OUTP}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l11 lab=OUTP}
N 120 -300 320 -300 {lab=TAILN}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l12 lab=TAILN}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M2PA w=19u l=0.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower, half of 8 fingers of 4.75u: 1/gm2 sets Rout and x = Gm1/gm2; wide for a low Vsg and output CM; own n-well on the output} 560 -475 0 0 0.2 0.2 {}
N 520 -430 520 -500 {lab=OUTP}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l14 lab=OUTP}
N 480 -400 480 -250 {lab=SHIFTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M2PB w=19u l=0.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M2PB: the other half of M2P, sized as M2PA, for the common-centroid row} 760 -445 0 0 0.2 0.2 {}
N 720 -430 720 -500 {lab=OUTP}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l16 lab=OUTP}
N 680 -400 680 -250 {lab=SHIFTP}
N 480 -250 680 -250 {lab=SHIFTP}
N 680 -250 860 -250 {lab=SHIFTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -400 0 0 {name=M6P w=12.8u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level shifter: dense current so its Vgs lowers SHIFT and the output CM; four fingers of 3.2/0.3, each with the current one had, halve the offset at the same Vgs} 880 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l19 lab=VSS}
N 860 -370 860 -250 {lab=SHIFTP}
C {devices/lab_pin.sym} 860 -250 0 1 {name=l20 lab=SHIFTP}
C {sg13g2_pr/rppd.sym} 860 -150 0 0 {name=RLP w=1u l=18.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {shifter load: sets its current (a quarter of 73.4 um for four fingers) and, with gmb, the follower path gain A} 880 -170 0 0 0.2 0.2 {}
N 860 -250 860 -180 {lab=SHIFTP}
C {devices/lab_pin.sym} 860 -120 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=M4NA w=80u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output source, half of 8 fingers of 20u: low Vdsat keeps it saturated over the 0.75 +/- 0.03 V input CM window at ss_cold (R14)} 1160 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l24 lab=VDD}
N 1120 -570 1120 -500 {lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=M4NB w=80u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M4NB: the other half of M4N, sized as M4NA, for the common-centroid row} 1360 -645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l27 lab=VDD}
N 1320 -570 1320 -500 {lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=M1PA w=26u l=0.3u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, half of 10 fingers of 5.2u: wide for a low Vgs (tail headroom at ss_cold)} 1160 -420 0 0 0.2 0.2 {}
N 1120 -430 1120 -500 {lab=OUTN}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l28 lab=INP}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l29 lab=VSS}
N 1120 -370 1120 -300 {lab=TAILP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=M1PB w=26u l=0.3u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1PB: the other half of M1P, sized as M1PA, for the common-centroid row} 1360 -445 0 0 0.2 0.2 {}
N 1320 -430 1320 -500 {lab=OUTN}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l30 lab=INP}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l31 lab=VSS}
N 1320 -370 1320 -300 {lab=TAILP}
N 1120 -500 1320 -500 {lab=OUTN}
N 1320 -500 1520 -500 {lab=OUTN}
N 1520 -500 1720 -500 {lab=OUTN}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l32 lab=OUTN}
N 1120 -300 1320 -300 {lab=TAILP}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l33 lab=TAILP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M2NA w=19u l=0.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower, half of 8 fingers of 4.75u: 1/gm2 sets Rout and x = Gm1/gm2; wide for a low Vsg and output CM; own n-well on the output} 1560 -475 0 0 0.2 0.2 {}
N 1520 -430 1520 -500 {lab=OUTN}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l35 lab=OUTN}
N 1480 -400 1480 -250 {lab=SHIFTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=M2NB w=19u l=0.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M2NB: the other half of M2N, sized as M2NA, for the common-centroid row} 1760 -445 0 0 0.2 0.2 {}
N 1720 -430 1720 -500 {lab=OUTN}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l37 lab=OUTN}
N 1680 -400 1680 -250 {lab=SHIFTN}
N 1480 -250 1680 -250 {lab=SHIFTN}
N 1680 -250 1860 -250 {lab=SHIFTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -400 0 0 {name=M6N w=12.8u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level shifter: dense current so its Vgs lowers SHIFT and the output CM; four fingers of 3.2/0.3, each with the current one had, halve the offset at the same Vgs} 1880 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 -430 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l39 lab=INN}
C {devices/lab_pin.sym} 1860 -400 0 1 {name=l40 lab=VSS}
N 1860 -370 1860 -250 {lab=SHIFTN}
C {devices/lab_pin.sym} 1860 -250 0 1 {name=l41 lab=SHIFTN}
C {sg13g2_pr/rppd.sym} 1860 -150 0 0 {name=RLN w=1u l=18.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {shifter load: sets its current (a quarter of 73.4 um for four fingers) and, with gmb, the follower path gain A} 1880 -170 0 0 0.2 0.2 {}
N 1860 -250 1860 -180 {lab=SHIFTN}
C {devices/lab_pin.sym} 1860 -120 0 1 {name=l42 lab=VSS}
N 320 -300 320 -50 {lab=TAILN}
N 320 -50 970 -50 {lab=TAILN}
N 1120 -300 1120 -50 {lab=TAILP}
N 1030 -50 1120 -50 {lab=TAILP}
C {sg13g2_pr/rppd.sym} 1000 -50 1 0 {name=RDEG w=1u l=13u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration between the sources: no DC drop, sets Gm1 and the HD3 balance against M2} 900 -20 0 0 0.2 0.2 {}
C {sieve_trim_array.sym} 1000 250 0 0 {name=xtrim}
T {trim DAC: 25 fixed tail units and 6 binary bits of units per half, steered onto TAILP and TAILN} 1140 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 150 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 880 170 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 880 190 0 0 {name=l45 lab=VBN}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l46 lab=TAILP}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l47 lab=TAILN}
C {devices/lab_pin.sym} 880 250 0 0 {name=l48 lab=TRIM0}
C {devices/lab_pin.sym} 880 270 0 0 {name=l49 lab=TRIM1}
C {devices/lab_pin.sym} 880 290 0 0 {name=l50 lab=TRIM2}
C {devices/lab_pin.sym} 880 310 0 0 {name=l51 lab=TRIM3}
C {devices/lab_pin.sym} 880 330 0 0 {name=l52 lab=TRIM4}
C {devices/lab_pin.sym} 880 350 0 0 {name=l53 lab=TRIM5}
