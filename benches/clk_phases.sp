* phase driver bench
.option method=gear reltol=1e-4
.include ../build/xschem/sieve_clk.spice

* supply
Vdd VDD 0 {vdd}

* bench phases: 25 ns period, 11.5 ns high and 1.0 ns gaps at the 50 % points, through 50 ohm
Vphi1 phi1_src 0 PULSE(0 {vdd} 2n 0.1n 0.1n 11.4n 25n)
Vphi2 phi2_src 0 PULSE(0 {vdd} 14.5n 0.1n 0.1n 11.4n 25n)
Rphi1 phi1_src PHI1 50
Rphi2 phi2_src PHI2 50

* strobe enable from a logic cell, raised just after PHI1 rises in cycle 5 for one cycle
Ven en_src 0 PWL(0 0 102.3n 0 102.4n {vdd} 127.3n {vdd} 127.4n 0)
Ren en_src STROBE_EN 1k

* loads: transmission-gate gates, latch clock, one logic input
Cp1 P1 0 200f
Cp1b P1B 0 200f
Cp2 P2 0 200f
Cp2b P2B 0 200f
Cstb STROBE 0 20f
Cclk CLK_CAL 0 5f

X1 VDD 0 PHI1 PHI2 STROBE_EN P1 P1B P2 P2B STROBE CLK_CAL sieve_clk

.control
save v(p1) v(p1b) v(p2) v(p2b) v(strobe) v(clk_cal) v(phi1) v(vdd) i(vdd)
tran 10p 227n
let vh = v(vdd)[0]/2
let vlo = v(vdd)[0]*0.1
let vhi = v(vdd)[0]*0.9

* four gaps at the 50 % points in cycle 7 (PHI1 rises at 152 ns)
meas tran p1_fall when v(p1)=$&vh fall=7
meas tran p2_rise when v(p2)=$&vh rise=7
meas tran p2_fall when v(p2)=$&vh fall=7
meas tran p1_rise when v(p1)=$&vh rise=8
meas tran p1b_rise when v(p1b)=$&vh rise=7
meas tran p2b_fall when v(p2b)=$&vh fall=7
meas tran p2b_rise when v(p2b)=$&vh rise=7
meas tran p1b_fall when v(p1b)=$&vh fall=8
let g1 = p2_rise - p1_fall
let g2 = p1_rise - p2_fall
let g3 = p2b_fall - p1b_rise
let g4 = p1b_fall - p2b_rise
let nonoverlap_ns = 1e9*min(min(g1, g2), min(g3, g4))
echo "gaps_ns = $&g1 $&g2 $&g3 $&g4"

* same gaps with each NMOS gate line at 10 % and each PMOS gate line at 90 % of the supply
meas tran p1_f10g when v(p1)=$&vlo fall=7
meas tran p2_r10g when v(p2)=$&vlo rise=7
meas tran p2_f10g when v(p2)=$&vlo fall=7
meas tran p1_r10g when v(p1)=$&vlo rise=8
meas tran p1b_r90g when v(p1b)=$&vhi rise=7
meas tran p2b_f90g when v(p2b)=$&vhi fall=7
meas tran p2b_r90g when v(p2b)=$&vhi rise=7
meas tran p1b_f90g when v(p1b)=$&vhi fall=8
let h1 = p2_r10g - p1_f10g
let h2 = p1_r10g - p2_f10g
let h3 = p2b_f90g - p1b_r90g
let h4 = p1b_f90g - p2b_r90g
let nonoverlap_10_90_ns = 1e9*min(min(h1, h2), min(h3, h4))

* crossing skew of each pair at both edges
meas tran p1_rise7 when v(p1)=$&vh rise=7
meas tran p1b_fall7 when v(p1b)=$&vh fall=7
meas tran p2_rise7 when v(p2)=$&vh rise=7
meas tran p2b_fall7 when v(p2b)=$&vh fall=7
let skew_off1 = abs(p1_fall - p1b_rise)
let skew_on1 = abs(p1_rise7 - p1b_fall7)
let skew_off2 = abs(p2_fall - p2b_rise)
let skew_on2 = abs(p2_rise7 - p2b_fall7)
let skew_p1_ns = 1e9*max(skew_off1, skew_on1)
let skew_p2_ns = 1e9*max(skew_off2, skew_on2)

* edge times at the gates
meas tran p1_f90 when v(p1)=$&vhi fall=7
meas tran p1_f10 when v(p1)=$&vlo fall=7
meas tran p1b_r10 when v(p1b)=$&vlo rise=7
meas tran p1b_r90 when v(p1b)=$&vhi rise=7
let p1_fall_ns = 1e9*(p1_f10 - p1_f90)
let p1b_rise_ns = 1e9*(p1b_r90 - p1b_r10)

* driver delay from the bench phase
meas tran phi1_fall when v(phi1)=$&vh fall=7
let p1_delay_ns = 1e9*(p1_fall - phi1_fall)

* strobe: one pulse in cycle 5 only, rising soon after PHI1 falls
meas tran phi1_fall5 when v(phi1)=$&vh fall=5
meas tran stb_rise when v(strobe)=$&vh rise=1
meas tran stb_fall when v(strobe)=$&vh fall=1
meas tran stb_max max v(strobe) from=0 to=100n
meas tran stb_max2 max v(strobe) from=130n to=227n
let strobe_delay_ns = 1e9*(stb_rise - phi1_fall5)
let strobe_width_ns = 1e9*(stb_fall - stb_rise)
let strobe_stray = max(stb_max, stb_max2)
meas tran clk_rise when v(clk_cal)=$&vh rise=7
meas tran phi1_rise7 when v(phi1)=$&vh rise=7
let clk_cal_delay_ns = 1e9*(clk_rise - phi1_rise7)

* supply current over three idle cycles and over the strobe cycle
meas tran iavg_idle avg i(vdd) from=152n to=227n
meas tran iavg_stb avg i(vdd) from=102n to=127n
let idd_ua = -1e6*iavg_idle
let idd_strobe_ua = -1e6*iavg_stb

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_10_90_ns = $&nonoverlap_10_90_ns"
echo "skew_p1_ns = $&skew_p1_ns"
echo "skew_p2_ns = $&skew_p2_ns"
echo "idd_ua = $&idd_ua"
echo "idd_strobe_cycle_ua = $&idd_strobe_ua"
echo "p1_fall_ns = $&p1_fall_ns"
echo "p1b_rise_ns = $&p1b_rise_ns"
echo "p1_delay_ns = $&p1_delay_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "strobe_stray_v = $&strobe_stray"
echo "clk_cal_delay_ns = $&clk_cal_delay_ns"
.endc
.end
