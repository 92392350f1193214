* slow_ramp: calibration with VDD 1 % below its final value, as a slow supply ramp leaves it (review case R11)
* The port table lets RSTN rise 0.5 us after VDD is within 1 % of its final value. A ramp of 1 ms covers that last
* 1 % in 10 us, so the whole search (3.05 us) can run at 99 % of VDD. Here VDD reaches 99 % in 0.2 us, stays
* there through the search (a little lower than the slow ramp would be), reaches its final value 0.25 us after
* DONE, and the pulse response is then taken as in the response bench. No supply tone.
* first: 99 % of VDD, and never below the specified floor of 1.14 V
.param ramp=0.2u vcm=0.75 vcm_ref=0.75 clock_at=0.25u reset_at=0.7u override=0 trim_in=32 first={max(0.99, 1.14/vdd)}
.param hold=3.8u settled=4.0u
.param pulse_period=190 tone_amp=0 tone_at=1
.csparam stop_time=7.05u
.include pulse_tone.inc
.end
