* untrimmed: pulse response with the search skipped and the trim at its reset code 32
* No supply tone: the run ends once the 120 samples after the pulse are taken.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param ramp=0.2u vcm=0.75 clock_at=0.25u reset_at=0.7u override=1 tone_amp=0 tone_at=7.3u
.include pulse_tone.inc
.end
