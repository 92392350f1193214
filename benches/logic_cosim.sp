Calibration logic co-simulation bench
.include $ROOT/spice/sieve_logic.spice

* Comparator stand-in
* The threshold sits at code 37.3, and the offset of 1.6 LSB moves pass A to
* 35.7 and pass B to 38.9, so the chopped average must return 37.
.param target=37.3 offset=1.6 sharpness=20

* Supply and clock
Vsupply VDD 0 1.2
Vclock clock_source 0 pulse(0 1.2 5n 0.1n 0.1n 11.4n 25n)
Rclock clock_source CLK 50

* Reset, released between clock edges
Vreset reset_source 0 pwl(0 0 215n 0 215.1n 1.2)
Rreset reset_source RSTN 50

* Override off, override code 32
Roverride TRIM_OVR 0 1k
Rin5 TRIM_IN5 VDD 1k
Rin4 TRIM_IN4 0 1k
Rin3 TRIM_IN3 0 1k
Rin2 TRIM_IN2 0 1k
Rin1 TRIM_IN1 0 1k
Rin0 TRIM_IN0 0 1k

* Logic under test
Xlogic VDD 0 CLK RSTN TRIM_OVR TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 CMP
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL POL STROBE_EN DONE SAT sieve_logic

* Load outputs
Ctrim0 TRIM0 0 50f
Ctrim1 TRIM1 0 50f
Ctrim2 TRIM2 0 50f
Ctrim3 TRIM3 0 50f
Ctrim4 TRIM4 0 50f
Ctrim5 TRIM5 0 50f
Ccal CAL 0 50f
Cpol POL 0 50f
Cstrobe STROBE_EN 0 50f
Cdone DONE 0 50f
Csat SAT 0 50f

* Decide from the trim bits and polarity
* The decision is a smooth step of the code error, delayed 2 ns by a matched line.
Bcode code 0 V = (v(TRIM0) + 2*v(TRIM1) + 4*v(TRIM2) + 8*v(TRIM3) + 16*v(TRIM4)
+ + 32*v(TRIM5)) / 1.2
Bdecision decision 0 V = 0.6 + 0.6*tanh(sharpness*((1 - 2*v(POL)/1.2)*(v(code) - target)
+ + offset))
Tlatch decision 0 decision_late 0 Z0=50 TD=2n
Rmatch decision_late 0 50
Rcompare decision_late CMP 1k

.options method=gear reltol=1e-4

.control
save v(CLK) v(RSTN) v(CMP) v(DONE) v(CAL) v(POL) v(STROBE_EN) v(SAT) v(TRIM0) v(TRIM1)
+ v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5)
tran 0.5n 3.3u

* Measure timing
meas tran first_edge when v(CLK)=0.6 rise=1
meas tran reset_release when v(RSTN)=0.6 rise=1
meas tran done_time when v(DONE)=0.6 rise=1
meas tran strobe_time when v(STROBE_EN)=0.6 rise=1
meas tran strobe_rise trig v(STROBE_EN) val=0.12 rise=1 targ v(STROBE_EN) val=1.08 rise=1
meas tran strobe_fall trig v(STROBE_EN) val=1.08 fall=1 targ v(STROBE_EN) val=0.12 fall=1

* Read codes during reset and at the end
meas tran reset_bit0 find v(TRIM0) at=150n
meas tran reset_bit1 find v(TRIM1) at=150n
meas tran reset_bit2 find v(TRIM2) at=150n
meas tran reset_bit3 find v(TRIM3) at=150n
meas tran reset_bit4 find v(TRIM4) at=150n
meas tran reset_bit5 find v(TRIM5) at=150n
meas tran reset_cal find v(CAL) at=150n
let last = length(time) - 1
let period = 25n
let cal_cycles = floor((done_time - first_edge)/period) - floor((reset_release - first_edge)/period)
let strobe_edge = first_edge + period*floor((strobe_time - first_edge)/period)
let clk_to_strobe_ns = (strobe_time - strobe_edge)*1e9
let strobe_rise_ns = strobe_rise*1e9
let strobe_fall_ns = strobe_fall*1e9
let reset_code = (reset_bit0 gt 0.6) + 2*(reset_bit1 gt 0.6) + 4*(reset_bit2 gt 0.6)
+ + 8*(reset_bit3 gt 0.6) + 16*(reset_bit4 gt 0.6) + 32*(reset_bit5 gt 0.6)
let reset_cal_level = reset_cal gt 0.6
let trim_code = (v(TRIM0)[last] gt 0.6) + 2*(v(TRIM1)[last] gt 0.6) + 4*(v(TRIM2)[last] gt 0.6)
+ + 8*(v(TRIM3)[last] gt 0.6) + 16*(v(TRIM4)[last] gt 0.6) + 32*(v(TRIM5)[last] gt 0.6)
let strobe_level = v(STROBE_EN) gt 0.6
let strobe_step = strobe_level[1,last] - strobe_level[0,last - 1]
let strobe_count = mean(strobe_step gt 0.5)*length(strobe_step)
let done_level = v(DONE)[last] gt 0.6
let cal_level = v(CAL)[last] gt 0.6
let sat_level = v(SAT)[last] gt 0.6

* Print figures
echo "reset_code = $&reset_code"
echo "reset_cal = $&reset_cal_level"
echo "cal_cycles = $&cal_cycles"
echo "trim_code = $&trim_code"
echo "done = $&done_level"
echo "cal = $&cal_level"
echo "sat = $&sat_level"
echo "strobe_count = $&strobe_count"
echo "clk_to_strobe_ns = $&clk_to_strobe_ns"
echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"
.endc
.end
