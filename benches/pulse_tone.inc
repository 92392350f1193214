* pulse and supply tone: the stimulus and record shared by the response, untrimmed and slow_ramp benches
* The including deck sets pulse_period, the clock period whose sampling instant the pulse covers (its edges fall
* in PHI2), tone_at and the stop time.
.param pulse_at={clock_at+(pulse_period-1)*25n+18n}
.include sieve_tb.inc

Vsigp SIGP 0 PWL(0 0 {ramp} {vcm} {pulse_at} {vcm} {pulse_at+0.1n} {vcm+0.2} {pulse_at+25n} {vcm+0.2} {pulse_at+25.1n} {vcm})
Vsign SIGN 0 PWL(0 0 {ramp} {vcm} {pulse_at} {vcm} {pulse_at+0.1n} {vcm-0.2} {pulse_at+25n} {vcm-0.2} {pulse_at+25.1n} {vcm})

.control
save v(outp) v(outn) v(inp) v(inn) v(phi1) v(rstn) v(done) v(vdd) v(tone) i(vsupply) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(sat)
* trtol 1 through the search, ngspice's own choice for a deck with the logic's XSPICE devices. Raised to 5 or 7
* there, the step control stopped runs with "timestep too small" at a PHI1 fall, where the logic's clock crosses
* its bridge and the latch decides: two of 28 runs at 5. Once DONE is high (the bridges' 0.6 V) the latch is off
* and the trim holds, and the run goes on at trtol 3, for about a quarter less CPU in all (doc/design-notes.md,
* Simulation time)
set xtrtol=1
stop when v(done) > 0.6
tran 0.1n $&stop_time 0 1n
delete all
set xtrtol=3
resume
set wr_singlescale
set wr_vecnames
wrdata response.txt v(outp) v(outn) v(inp) v(inn) v(phi1) v(rstn) v(done) v(vdd) v(tone) i(vsupply) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(sat)
.endc
