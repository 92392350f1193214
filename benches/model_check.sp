* model_check: the transistor filter at the code that the model's search found, for the bench `model`
* Not a bench of its own: model/model_bench.py sets trim_in to the model's code and runs this deck with the corner's
* header and netlist. As the untrimmed bench: TRIM_OVR high, so no search runs and DONE rises two periods after RSTN
* (period 20); the pulse comes 50 periods later (period 70, 1.99 us), while the +-Vcal that the network holds in reset
* still decays; the run ends after the 80 samples of its response. No supply tone.
.param ramp=0.2u vcm=0.75 vcm_ref=0.75 clock_at=0.25u reset_at=0.7u override=1 first=1
.param hold={ramp+1n} settled={ramp+2n}
.param pulse_period=70 tone_amp=0 tone_at=1
.csparam stop_time=4.05u
.include pulse_tone.inc
.end
