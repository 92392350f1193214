* a network with every capacitor at 1 pF (25.82 um square at 1.5 fF/um2), for the noise estimate's test
.subckt half IN OUT N4 VSS
xc1 N1 VSS cap_cmim w=25.81989u l=25.81989u
xc2 N2 VSS cap_cmim w=25.81989u l=25.81989u
xc3 N3 VSS cap_cmim w=25.81989u l=25.81989u
xc4 N4 VSS cap_cmim w=25.81989u l=25.81989u
xc5 N4 OUT cap_cmim w=25.81989u l=25.81989u
xc6 N2 OUT cap_cmim w=25.81989u l=25.81989u
.ends half
