TITLE = "sieve_ref: rppd ladder, k = 32/33 by unit count, reference polarity swap"
PORTS = [("VDD","inout"),("VSS","inout"),("VREFP","in"),("VREFN","in"),("POL","in"),
         ("VCALP","out"),("VCALN","out"),("KCALP","out"),("KCALN","out")]
REASON = {}
REASON["R1"] = "unit 1.34 kOhm (w 2u l 10u): KCALP one unit in from the end"
REASON["R66"] = "unit 1.34 kOhm: KCALN one unit in from the end, k = 64/66"
for i in range(2, 66):
    REASON["R%d" % i] = "equal unit, separate instance for matching"
REASON["NI1"] = REASON["PI1"] = "small input load on the logic cell"
REASON["NI2"] = REASON["PI2"] = "buffer stage"
REASON["NI3"] = REASON["PI3"] = "drives the swap gates (polb)"
REASON["NI4"] = REASON["PI4"] = "drives the swap gates (polx)"
for k in "1234":
    REASON["NS"+k] = "24u: swap on 0.45 to 0.95 V, dead zone near 0.6 V at ss_cold"
    REASON["PS"+k] = "48u: with NS, Ron <= 1.1 kOhm at ss_cold"
REASON["CWP"] = REASON["CWN"] = "wire to the filter's S0 and Scal"
REASON["CKP"] = REASON["CKN"] = "wire to the latch's sampling switches"
GROUPS = [("Ladder, VCALP end", ["R%d" % i for i in range(1, 34)]),
          ("Ladder, VCALN end", ["R%d" % i for i in range(34, 67)]),
          ("Polarity buffers", ["NI1","PI1","NI2","PI2","NI3","PI3","NI4","PI4"]),
          ("Swap switches", ["NS1","PS1","NS2","PS2","NS3","PS3","NS4","PS4"]),
          ("Wire loads", ["CWP","CWN","CKP","CKN"])]
