TITLE = "sieve_latch: sampled-capacitor subtraction, preamplifier, StrongARM with hold latch"
PORTS = [("VDD","inout"),("VSS","inout"),("OUTP","in"),("OUTN","in"),("KCALP","in"),("KCALN","in"),
         ("P1","in"),("P1B","in"),("P2","in"),("P2B","in"),("CAL","in"),("STROBE","in"),("CMP","out")]
R = {}
R["CSP"] = R["CSN"] = "150 fF: kT/C and preamp gate load against offset"
R["CBP"] = R["CBN"] = "bottom-plate parasitic, 10 % of Cs"
R["CTP"] = R["CTN"] = "top-plate wire"
R["NS1P"] = R["NS1N"] = "S1 to OUT: 2u, settles Cs in P1 at ss_cold"
R["PS1P"] = R["PS1N"] = "S1 PMOS 4u; held closed until the decision is made"
R["NS2P"] = R["NS2N"] = "S2 to KCAL: 8u, bottom settles to 1e-4 in P2 at ss_cold"
R["PS2P"] = R["PS2N"] = "S2 PMOS 16u; opens after the top plate"
R["PTP"] = R["PTN"] = "top reset 0.5u: small charge, its split is signal-dependent"
R["PTE"] = "top-plate equaliser, 0.5u"
R["RTOP1"] = "bias divider unit 28 kOhm: 5/6 VDD, 7 uA in calibration"
for i in range(1,6): R["RBOT%d"%i] = "bias divider unit, matched to RTOP1"
R["NFOOT"] = "turns the divider off when CAL = 0"
R["CVB"] = "0.5 pF holds vb against the top-plate resets"
R["NCALB"] = R["PCALB"] = "local complement of CAL"
R["PBON"] = "preamp bias on only in calibration"
for i in range(1,4): R["RBIAS%d"%i] = "bias resistor, about 8 uA"
R["NMB"] = "bias diode, L 1u"
R["NBOFF"] = "holds the mirror off when CAL = 0"
R["PPOFF"] = "parks the preamp source high when CAL = 0 (defined DC state)"
R["NMT"] = "preamp tail 8 uA, L 1u"
R["NAP"] = R["NAN"] = "preamp pair 8u/0.5u: offset about 2 mV, constant Cgs"
for s in ("LP","LN"):
    for i in (1,2): R["R%s%d"%(s,i)] = "load 57 kOhm: gain about 5, output near VDD-0.2 V"
R["PISP"] = R["PISN"] = "opens at STROBE: StrongARM kick never reaches Cs"
R["CHP"] = R["CHN"] = "20 fF hold on the StrongARM inputs"
R["NSK1"] = R["PSK1"] = "StrongARM clock lags the isolation switches"
R["NSK2"] = R["PSK2"] = "drives tail and resets"
R["NT"] = "tail 2u"
R["NIP"] = R["NIN"] = "StrongARM input 2u, offset divided by preamp gain"
R["NXP"] = R["NXN"] = "cross-coupled NMOS, L 0.2u for matching"
R["PXP"] = R["PXN"] = "cross-coupled PMOS, L 0.2u"
for i in range(1,5): R["PR%d"%i] = "reset while STROBE is low"
R["CSTB"] = "clock wire"
R["NIA"] = R["PIA"] = R["NIB"] = R["PIB"] = "equal output loads on o1 and o2"
for n in ("NSRAA","NSRAB","PSRAA","PSRAB","NSRBA","NSRBB","PSRBA","PSRBB"): R[n] = "NOR hold latch"
R["NOUT"] = R["POUT"] = "drives one standard-cell input"
for n in ("NDNA","NDNB","PDNA","PDNB"): R[n] = "dn low once decided"
R["ND1"] = R["PD1"] = R["ND2"] = R["PD2"] = "delays P1B so HOLD wins the race"
for n in ("NHLDA","NHLDB","PHLDA","PHLDB"): R[n] = "holdb: strobe high and undecided"
for n in ("NYA","NYB","PYA","PYB"): R[n] = "y = P1 or HOLD"
for n in ("NS1BA","NS1BB","PS1BA","PS1BB"): R[n] = "S1 only in calibration"
R["NS1"] = R["PS1"] = "drives the S1 NMOS gates"
R["NS1D"] = R["PS1D"] = "S2 waits for S1 off"
for n in ("NXA","NXB","PXA","PXB"): R[n] = "x low in P2 once S1 is off (after the decision)"
R["NXC"] = R["PXC"] = "x held low when CAL = 0: plates parked, no floating node"
R["NS2"] = R["PS2"] = "S2 follows x: top plate opens first"
R["NS2B"] = R["PS2B"] = "S2 PMOS gate one stage later"
REASON = R
GROUPS = [("Sampling capacitors and switches", ["CSP","CSN","CBP","CBN","CTP","CTN","NS1P","PS1P","NS1N","PS1N","NS2P","PS2P","NS2N","PS2N","PTP","PTN","PTE"]),
          ("Top-plate bias", ["RTOP1","RBOT1","RBOT2","RBOT3","RBOT4","RBOT5","NFOOT","CVB"]),
          ("Preamplifier", ["NCALB","PCALB","PBON","RBIAS1","RBIAS2","RBIAS3","NMB","NBOFF","PPOFF","NMT","NAP","NAN","RLP1","RLP2","RLN1","RLN2"]),
          ("StrongARM", ["PISP","PISN","CHP","CHN","NSK1","PSK1","NSK2","PSK2","NT","NIP","NIN","NXP","NXN","PXP","PXN","PR1","PR2","PR3","PR4","CSTB"]),
          ("Hold latch", ["NIA","PIA","NIB","PIB","NSRAA","NSRAB","PSRAA","PSRAB","NSRBA","NSRBB","PSRBA","PSRBB","NOUT","POUT","NDNA","NDNB","PDNA","PDNB"]),
          ("Switch control", ["ND1","PD1","ND2","PD2","NHLDA","NHLDB","PHLDA","PHLDB","NYA","NYB","PYA","PYB","NS1BA","NS1BB","PS1BA","PS1BB","NS1","PS1","NS1D","PS1D","NXA","NXB","NXC","PXA","PXB","PXC","NS2","PS2","NS2B","PS2B"])]
