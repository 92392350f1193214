* sieve_ref flat netlist, hand-written; leaf_schematic.py types out its schematic
.subckt sieve_ref VDD VSS VREFP VREFN POL VCALP VCALN KCALP KCALN
XR1 VCALP KCALP VSS rppd w=2u l=10u m=1 b=0
XR2 KCALP r2 VSS rppd w=2u l=10u m=1 b=0
XR3 r2 r3 VSS rppd w=2u l=10u m=1 b=0
XR4 r3 r4 VSS rppd w=2u l=10u m=1 b=0
XR5 r4 r5 VSS rppd w=2u l=10u m=1 b=0
XR6 r5 r6 VSS rppd w=2u l=10u m=1 b=0
XR7 r6 r7 VSS rppd w=2u l=10u m=1 b=0
XR8 r7 r8 VSS rppd w=2u l=10u m=1 b=0
XR9 r8 r9 VSS rppd w=2u l=10u m=1 b=0
XR10 r9 r10 VSS rppd w=2u l=10u m=1 b=0
XR11 r10 r11 VSS rppd w=2u l=10u m=1 b=0
XR12 r11 r12 VSS rppd w=2u l=10u m=1 b=0
XR13 r12 r13 VSS rppd w=2u l=10u m=1 b=0
XR14 r13 r14 VSS rppd w=2u l=10u m=1 b=0
XR15 r14 r15 VSS rppd w=2u l=10u m=1 b=0
XR16 r15 r16 VSS rppd w=2u l=10u m=1 b=0
XR17 r16 r17 VSS rppd w=2u l=10u m=1 b=0
XR18 r17 r18 VSS rppd w=2u l=10u m=1 b=0
XR19 r18 r19 VSS rppd w=2u l=10u m=1 b=0
XR20 r19 r20 VSS rppd w=2u l=10u m=1 b=0
XR21 r20 r21 VSS rppd w=2u l=10u m=1 b=0
XR22 r21 r22 VSS rppd w=2u l=10u m=1 b=0
XR23 r22 r23 VSS rppd w=2u l=10u m=1 b=0
XR24 r23 r24 VSS rppd w=2u l=10u m=1 b=0
XR25 r24 r25 VSS rppd w=2u l=10u m=1 b=0
XR26 r25 r26 VSS rppd w=2u l=10u m=1 b=0
XR27 r26 r27 VSS rppd w=2u l=10u m=1 b=0
XR28 r27 r28 VSS rppd w=2u l=10u m=1 b=0
XR29 r28 r29 VSS rppd w=2u l=10u m=1 b=0
XR30 r29 r30 VSS rppd w=2u l=10u m=1 b=0
XR31 r30 r31 VSS rppd w=2u l=10u m=1 b=0
XR32 r31 r32 VSS rppd w=2u l=10u m=1 b=0
XR33 r32 r33 VSS rppd w=2u l=10u m=1 b=0
XR34 r33 r34 VSS rppd w=2u l=10u m=1 b=0
XR35 r34 r35 VSS rppd w=2u l=10u m=1 b=0
XR36 r35 r36 VSS rppd w=2u l=10u m=1 b=0
XR37 r36 r37 VSS rppd w=2u l=10u m=1 b=0
XR38 r37 r38 VSS rppd w=2u l=10u m=1 b=0
XR39 r38 r39 VSS rppd w=2u l=10u m=1 b=0
XR40 r39 r40 VSS rppd w=2u l=10u m=1 b=0
XR41 r40 r41 VSS rppd w=2u l=10u m=1 b=0
XR42 r41 r42 VSS rppd w=2u l=10u m=1 b=0
XR43 r42 r43 VSS rppd w=2u l=10u m=1 b=0
XR44 r43 r44 VSS rppd w=2u l=10u m=1 b=0
XR45 r44 r45 VSS rppd w=2u l=10u m=1 b=0
XR46 r45 r46 VSS rppd w=2u l=10u m=1 b=0
XR47 r46 r47 VSS rppd w=2u l=10u m=1 b=0
XR48 r47 r48 VSS rppd w=2u l=10u m=1 b=0
XR49 r48 r49 VSS rppd w=2u l=10u m=1 b=0
XR50 r49 r50 VSS rppd w=2u l=10u m=1 b=0
XR51 r50 r51 VSS rppd w=2u l=10u m=1 b=0
XR52 r51 r52 VSS rppd w=2u l=10u m=1 b=0
XR53 r52 r53 VSS rppd w=2u l=10u m=1 b=0
XR54 r53 r54 VSS rppd w=2u l=10u m=1 b=0
XR55 r54 r55 VSS rppd w=2u l=10u m=1 b=0
XR56 r55 r56 VSS rppd w=2u l=10u m=1 b=0
XR57 r56 r57 VSS rppd w=2u l=10u m=1 b=0
XR58 r57 r58 VSS rppd w=2u l=10u m=1 b=0
XR59 r58 r59 VSS rppd w=2u l=10u m=1 b=0
XR60 r59 r60 VSS rppd w=2u l=10u m=1 b=0
XR61 r60 r61 VSS rppd w=2u l=10u m=1 b=0
XR62 r61 r62 VSS rppd w=2u l=10u m=1 b=0
XR63 r62 r63 VSS rppd w=2u l=10u m=1 b=0
XR64 r63 r64 VSS rppd w=2u l=10u m=1 b=0
XR65 r64 KCALN VSS rppd w=2u l=10u m=1 b=0
XR66 KCALN VCALN VSS rppd w=2u l=10u m=1 b=0
XNI1 polb1 POL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPI1 polb1 POL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNI2 pold polb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPI2 pold polb1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNI3 polb pold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPI3 polb pold VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNI4 polx polb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPI4 polx polb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNS1 VREFP polb VCALP VSS sg13_lv_nmos w=24u l=0.13u ng=4 m=1
XPS1 VCALP polx VREFP VDD sg13_lv_pmos w=48u l=0.13u ng=8 m=1
XNS2 VREFN polb VCALN VSS sg13_lv_nmos w=24u l=0.13u ng=4 m=1
XPS2 VCALN polx VREFN VDD sg13_lv_pmos w=48u l=0.13u ng=8 m=1
XNS3 VREFN polx VCALP VSS sg13_lv_nmos w=24u l=0.13u ng=4 m=1
XPS3 VCALP polb VREFN VDD sg13_lv_pmos w=48u l=0.13u ng=8 m=1
XNS4 VREFP polx VCALN VSS sg13_lv_nmos w=24u l=0.13u ng=4 m=1
XPS4 VCALN polb VREFP VDD sg13_lv_pmos w=48u l=0.13u ng=8 m=1
XCWP VCALP VSS cparasitic c=20f
XCWN VCALN VSS cparasitic c=20f
XCKP KCALP VSS cparasitic c=10f
XCKN KCALN VSS cparasitic c=10f
.ends
