* slow_ramp: calibration after a 10 us supply ramp, RSTN at the earliest time the port table allows
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
* VDD is within 1 % of its final value at 9.9 us, so RSTN may rise at 10.4 us; the clocks start as VDD settles
.param ramp=10u vcm=0.75 clock_at=10.05u reset_at=10.4u override=0 tone_amp=10m tone_at=19.1u
.include pulse_tone.inc
.end
