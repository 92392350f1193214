v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sieve_tg: sg13_lv transmission gate} 0 -200 0 0 0.4 0.4 {}
T {Each switch moves charge between about 0.25 and 0.34 pF in series: Ron <= 2.5 kOhm at ss_cold, 0.65 V} 0 -170 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -90 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 -30 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -200 0 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u/0.13u: minimum L; W for Ron} 130 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {12u/0.13u: twice the NMOS for the weaker hole mobility} 330 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
