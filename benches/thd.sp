* thd: calibrated filter, 400 mVpp differential at 200 kHz, one period after settling
.param ramp=0.2u vcm=0.75 vcm_ref=0.75 clock_at=0.25u reset_at=0.7u override=0 trim_in=32 tone_amp=0 tone_at=1 first=1
.param hold={ramp+1n} settled={ramp+2n}
* the sine starts after the calibration; the last period (5 us) is analysed, about 2 us after DONE
.param sine_at=4.0u
* reltol 1e-4 here, against the configuration's 4e-4 (review case R22): the harmonics lie about 80 dB down, where the
* step control's error shows; THD read -79.44 dB at 1e-4, -78.09 at 2e-4, -77.06 at 3e-4 and -79.96 at 5e-4
* (doc/design-notes.md, CI cost in R)
.option reltol=1e-4
.include sieve_tb.inc

Vcommon COMMON 0 PWL(0 0 {ramp} {vcm})
Vsigp SIGP COMMON SIN(0 0.1 200k {sine_at})
Vsign SIGN COMMON SIN(0 -0.1 200k {sine_at})

.control
save v(outp) v(outn) v(phi1) v(vdd) v(done)
* trtol 1 for the whole run, as in the response bench's search (benches/pulse_tone.inc). trtol 3 after DONE, as the
* response bench takes it, moved THD from -79.05 to -76.95 dB at tt: the step control's error at 3 reaches the
* harmonics (doc/design-notes.md, Simulation time)
set xtrtol=1
tran 0.1n 10.7u 0 1n
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(outp) v(outn) v(phi1) v(vdd) v(done)
.endc
.end
