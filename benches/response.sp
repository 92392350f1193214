* response: calibration, pulse response and supply rejection of the whole filter
.param ramp=0.2u vcm=0.75 vcm_ref=0.75 clock_at=0.25u reset_at=0.7u override=0 trim_in=32 first=1
.param hold={ramp+1n} settled={ramp+2n}
* DONE rises at period 140 (3.75 us) and the pulse comes 50 periods later. The +-Vcal that the network holds from the
* calibration is still decaying then, and the measurement fits that decay on the 30 samples before the pulse and
* takes it away. 80 samples of the response, then the tone from 7.0 us: 0.5 us to settle and two periods measured
.param pulse_period=190 tone_amp=10m tone_at=7.0u
.csparam stop_time=8.55u
.include pulse_tone.inc
.end
