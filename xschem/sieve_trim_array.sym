v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 7 -120 -100 -100 -100 {}
L 7 -120 -80 -100 -80 {}
L 7 -120 -60 -100 -60 {}
L 7 100 -100 120 -100 {}
L 7 100 -80 120 -80 {}
L 7 -120 0 -100 0 {}
L 7 -120 20 -100 20 {}
L 7 -120 40 -100 40 {}
L 7 -120 60 -100 60 {}
L 7 -120 80 -100 80 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VBN dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=TAILP dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=TAILN dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=TRIM3 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM4 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM5 dir=in}
T {@symname} -70 -140 0 0 0.3 0.3 {}
T {@name} 105 100 0 0 0.2 0.2 {}
T {VDD} -95 -106 0 0 0.15 0.15 {}
T {VSS} -95 -86 0 0 0.15 0.15 {}
T {VBN} -95 -66 0 0 0.15 0.15 {}
T {TAILP} 55 -106 0 0 0.15 0.15 {}
T {TAILN} 55 -86 0 0 0.15 0.15 {}
T {TRIM[0..5]} -95 -6 0 0 0.15 0.15 {}
