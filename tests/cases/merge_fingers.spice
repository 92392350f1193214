* test input for tests/test_merge_parallel.py, written here: three parallel fingers (one written source first),
* one finger of another length, one PMOS, a resistor and a capacitor; dummies with every terminal on one net (X6,
* X7, X10) and one with only its drain and source shorted (X8)
.subckt t OUT VSS VBN VDD
X1 OUT VBN VSS VSS sg13_lv_nmos ad=1p pd=7u as=3p ps=9u w=3.2u l=3u pre_layout=0
X2 OUT VBN VSS VSS sg13_lv_nmos ad=1p pd=7u as=3p ps=9u w=3.2u l=3u pre_layout=0
X3 VSS VBN OUT VSS sg13_lv_nmos ad=0.5p pd=2u as=2p ps=8u w=3.2u l=3u pre_layout=0
X4 OUT VBN VSS VSS sg13_lv_nmos ad=1p pd=7u as=3p ps=9u w=3.2u l=6u pre_layout=0
X5 OUT VBN VDD VDD sg13_lv_pmos ad=1p pd=7u as=3p ps=9u w=3.2u l=3u pre_layout=0
X6 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=7u as=3p ps=9u w=3.2u l=3u pre_layout=0
X7 OUT OUT OUT OUT sg13_lv_pmos ad=1p pd=7u as=3p ps=9u w=4.75u l=0.2u pre_layout=0
X8 VSS VBN VSS VSS sg13_lv_nmos ad=1p pd=7u as=3p ps=9u w=3.2u l=6u pre_layout=0
X9 OUT VSS VSS rppd l=13u w=1u
X10 VSS VSS VSS rppd l=73.4u w=1u
Cw0 OUT VSS 1.5e-15
.ends
