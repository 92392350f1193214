* response: calibration, pulse response and supply rejection of the whole filter
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param ramp=0.2u vcm=0.75 clock_at=0.25u reset_at=0.7u override=0 first=1
.param hold={ramp+1n} settled={ramp+2n}
* DONE rises at period 140 (3.75 us); the pulse comes 100 periods later, once the calibration's +-Vcal has died
* away in the network (about 1 uV left: 10 uV, 24 periods earlier, moved fc by 0.2 %); 80 samples of its response,
* then the tone from 8.25 us: 0.5 us to settle and two periods of 2 MHz measured
.param pulse_period=240 tone_amp=10m tone_at=8.25u
.csparam stop_time=9.8u
.include pulse_tone.inc
.end
