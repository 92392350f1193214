TITLE = "sieve_clk: phase drivers for the transmission gates, latch strobe, logic clock"
PORTS = [("VDD","inout"),("VSS","inout"),("PHI1","in"),("PHI2","in"),("STROBE_EN","in"),
         ("P1","out"),("P1B","out"),("P2","out"),("P2B","out"),("STROBE","out"),("CLK_CAL","out")]
REASON = {}
for k in "12":
    for t in "NP":
        REASON["S1_%s%s" % (k, t)] = "first stage, small load on the bench phase"
        REASON["S2_%s%s" % (k, t)] = "taper x2"
        REASON["S3_%s%s" % (k, t)] = "taper x2.5, drives the final and the keeper"
        REASON["F_%s%s" % (k, t)] = "3u/6u: 200 fF in about 0.2 ns; P and PB finals equal"
        REASON["R1_%s%s" % (k, t)] = "complement path, one stage fewer, sized to match delay"
        REASON["R2_%s%s" % (k, t)] = "same as S3 so both finals see equal drive"
        REASON["FB_%s%s" % (k, t)] = "same as F: PB crosses with P"
        REASON["XA_%s%s" % (k, t)] = "weak keeper: pulls u and v to cross together"
        REASON["XB_%s%s" % (k, t)] = "weak keeper, mirror of XA"
for t in "NP":
    REASON["C1"+t] = "clock for the logic: first stage"
    REASON["C2"+t] = "drives one standard-cell input"
    REASON["E1"+t] = "local complement of STROBE_EN"
    REASON["SB1"+t] = "strobe buffer"
    REASON["SB2"+t] = "drives the latch clock, about 20 fF"
REASON["NOR1"] = REASON["NOR2"] = "strobe gate NMOS"
REASON["POR1"] = REASON["POR2"] = "strobe gate series PMOS, 4x for the stack"
def grp(k):
    return ["S1_%sN"%k,"S1_%sP"%k,"S2_%sN"%k,"S2_%sP"%k,"S3_%sN"%k,"S3_%sP"%k,"F_%sN"%k,"F_%sP"%k,
            "R1_%sN"%k,"R1_%sP"%k,"R2_%sN"%k,"R2_%sP"%k,"FB_%sN"%k,"FB_%sP"%k,
            "XA_%sN"%k,"XA_%sP"%k,"XB_%sN"%k,"XB_%sP"%k]
GROUPS = [("Phase 1 driver", grp(1)), ("Phase 2 driver", grp(2)),
          ("Strobe gate and logic clock", ["E1N","E1P","NOR1","NOR2","POR1","POR2","SB1N","SB1P","SB2N","SB2P","C1N","C1P","C2N","C2P"])]
