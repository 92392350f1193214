* response: calibration, pulse response and supply rejection of the whole filter
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param ramp=0.2u vcm=0.75 clock_at=0.25u reset_at=0.7u override=0 tone_amp=10m tone_at=9.35u
.include pulse_tone.inc
.end
