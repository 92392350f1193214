* startup: bias and amplifier from a VDD ramp
.param vcm=0.75
.include ../build/xschem/sieve_amp_trim.spice
.include ../build/xschem/sieve_bias.spice
.include ../spice/sieve_gain.spice
.option method=gear reltol=1e-4

* supply ramp 0 to vdd in 0.2 us through the source resistance
Vsupply VSUP 0 pwl(0 0 0.2u {vdd})
Rsupply VSUP VDD 2

* input CM rises with the supply, as the driving stage would
Vcm CMS 0 pwl(0 0 0.2u {vcm})
Rinp CMS INP 1k
Rinn CMS INN 1k
Cinp INP 0 1p
Cinn INN 0 1p

* trim code 32: TRIM5 high from a cell powered by VDD, the rest low
Rt5 VDD TRIM5 1k
Rt4 TRIM4 0 1k
Rt3 TRIM3 0 1k
Rt2 TRIM2 0 1k
Rt1 TRIM1 0 1k
Rt0 TRIM0 0 1k

X1 VDD 0 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sieve_gain
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p

.save v(vdd) v(outp) v(outn) i(vsupply) @n.x1.xbias.xmb.nsg13_lv_nmos[ids]
.tran 1n 3u 0 2n uic

.csparam level_vdd={vdd}

.control
run
* settling of the bias diode current from VDD passing 90 %
let ib = @n.x1.xbias.xmb.nsg13_lv_nmos[ids]
let v90 = 0.9 * level_vdd
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran ibias_final avg ib from=2.8u to=3u
let err = abs(ib - ibias_final) / ibias_final
meas tran tout2 when err=0.02 cross=last
meas tran tout01 when err=0.001 cross=last
let settle_us = (tout2 - t90) * 1e6
let settle_0p1_us = (tout01 - t90) * 1e6
echo "settle_us = $&settle_us"
echo "settle_0p1_us = $&settle_0p1_us"
echo "ibias_final = $&ibias_final"

* the same for the total supply current (amplifier, trim and bias)
let isup = -i(vsupply)
meas tran isup_final avg isup from=2.8u to=3u
let erra = abs(isup - isup_final) / isup_final
meas tran touta when erra=0.001 cross=last
let settle_total_0p1_us = (touta - t90) * 1e6
echo "settle_total_0p1_us = $&settle_total_0p1_us"
.endc
.end
