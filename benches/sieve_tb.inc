* sieve testbench: supply, clocks, reference, reset and loads around the filter
* The including deck sets the parameters below and drives the signal nodes SIGP and SIGN. The supply rises to
* first*vdd in ramp, stays there until hold and reaches vdd at settled (first=1 for a plain ramp). The signal's CM
* (vcm) and the reference's (vcm_ref) are separate, since the port table lets each sit anywhere in its window.
* trim_in is the code on TRIM_IN, which the search takes only with override=1.
.include ../spice/sieve.spice
.include ../spice/sieve_core.spice
.include ../spice/sieve_net.spice
.include ../spice/sieve_gain.spice
.include ../spice/sieve_logic.spice
.include ../build/xschem/sieve_tg.spice
.include ../build/xschem/sieve_amp_trim.spice
.include ../build/xschem/sieve_bias.spice
.include ../build/xschem/sieve_clk.spice
.include ../build/xschem/sieve_ref.spice
.include ../build/xschem/sieve_latch.spice

* supply: ramp from 0 (no DC start), a tone source in series, a low source impedance
Vsupply SUPPLYSRC TONE PWL(0 0 {ramp} {first*vdd} {hold} {first*vdd} {settled} {vdd})
Vtone TONE 0 SIN(0 {tone_amp} 2meg {tone_at})
Rsupply SUPPLYSRC VDD 0.2

* clocks: 25.0 ns period, highs of 11.5 ns and gaps of 1.0 ns at the 50 % points, 0.1 ns edges, 50 ohm
Vphi1 PHI1SRC 0 PULSE(0 {vdd} {clock_at+0.95n} 0.1n 0.1n 11.4n 25n)
Vphi2 PHI2SRC 0 PULSE(0 {vdd} {clock_at+13.45n} 0.1n 0.1n 11.4n 25n)
Rphi1 PHI1SRC PHI1 50
Rphi2 PHI2SRC PHI2 50

* calibration reference: CM +-100 mV through 500 ohm
Vrefp REFPSRC 0 PWL(0 0 {ramp} {vcm_ref+0.1})
Vrefn REFNSRC 0 PWL(0 0 {ramp} {vcm_ref-0.1})
Rrefp REFPSRC VREFP 500
Rrefn REFNSRC VREFN 500

* reset released 0.5 us after the supply is within 1 % of its final value; override and its code (trim_in, 0 to 63)
Vrstn RSTNSRC 0 PWL(0 0 {reset_at} 0 {reset_at+0.1n} {vdd})
Rrstn RSTNSRC RSTN 50
Vovr OVRSRC 0 PWL(0 0 {ramp} {override*vdd})
Rovr OVRSRC TRIM_OVR 50
Vtrimin0 TRIMIN0SRC 0 PWL(0 0 {ramp} {vdd*(floor(trim_in/1)-2*floor(trim_in/2))})
Vtrimin1 TRIMIN1SRC 0 PWL(0 0 {ramp} {vdd*(floor(trim_in/2)-2*floor(trim_in/4))})
Vtrimin2 TRIMIN2SRC 0 PWL(0 0 {ramp} {vdd*(floor(trim_in/4)-2*floor(trim_in/8))})
Vtrimin3 TRIMIN3SRC 0 PWL(0 0 {ramp} {vdd*(floor(trim_in/8)-2*floor(trim_in/16))})
Vtrimin4 TRIMIN4SRC 0 PWL(0 0 {ramp} {vdd*(floor(trim_in/16)-2*floor(trim_in/32))})
Vtrimin5 TRIMIN5SRC 0 PWL(0 0 {ramp} {vdd*(floor(trim_in/32)-2*floor(trim_in/64))})
Rtrimin0 TRIMIN0SRC TRIM_IN0 50
Rtrimin1 TRIMIN1SRC TRIM_IN1 50
Rtrimin2 TRIMIN2SRC TRIM_IN2 50
Rtrimin3 TRIMIN3SRC TRIM_IN3 50
Rtrimin4 TRIMIN4SRC TRIM_IN4 50
Rtrimin5 TRIMIN5SRC TRIM_IN5 50

* signal source: 1 kohm with 0.2 pF at each pin
Rsigp SIGP INP 1k
Rsign SIGN INN 1k
Cinp INP 0 0.2p
Cinn INN 0 0.2p

* the device
xdut VDD 0 INP INN OUTP OUTN PHI1 PHI2 VREFP VREFN RSTN TRIM_OVR TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4
+ TRIM_IN5 DONE SAT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sieve

* loads: the next stage on each output, a logic input on each flag
Coutp OUTP 0 0.5p
Coutn OUTN 0 0.5p
Cdone DONE 0 10f
Csat SAT 0 10f
Ctrim0 TRIM0 0 10f
Ctrim1 TRIM1 0 10f
Ctrim2 TRIM2 0 10f
Ctrim3 TRIM3 0 10f
Ctrim4 TRIM4 0 10f
Ctrim5 TRIM5 0 10f
