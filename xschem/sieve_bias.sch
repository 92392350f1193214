v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sieve_bias: resistor-set bias, NMOS and PMOS lines} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -600 -240 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -600 -210 0 0 {name=p4 lab=VBP}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RB w=0.5u l=110u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l6 lab=VBN}
T {sets the reference current; no zero-current state, so no start-up circuit} 60 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB w=48u l=3u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=VBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 lab=VSS}
T {15 trim units in parallel: unit current = reference / 15} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MBP w=48u l=3u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 lab=VBN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l14 lab=VSS}
T {feeds the PMOS diode} 360 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MDP w=20u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l16 lab=VBP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l18 lab=VDD}
T {PMOS diode: same finger as M4, so M4 is 8 fingers of it} 360 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CWN model=cparasitic spiceprefix=X C=30f}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l19 lab=VBN}
C {devices/lab_pin.sym} 600 30 0 1 {name=l20 lab=VSS}
T {VBN line to amp and trim, estimate} 660 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=CWP model=cparasitic spiceprefix=X C=20f}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l22 lab=VDD}
T {VBP line to M4, estimate} 660 -245 0 0 0.2 0.2 {}
