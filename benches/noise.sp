* noise: output noise density of the amplifier at its operating point, trim at code 32
.param vcm=0.75
.include ../build/xschem/sieve_amp_trim.spice
.include ../build/xschem/sieve_bias.spice
.include ../spice/sieve_gain.spice

Vdd VDD 0 {vdd}
* node 4 with its capacitor, driven at the input CM
Vinp SRCP 0 DC {vcm} AC 1
Vinn SRCN 0 DC {vcm}
Rinp SRCP N4P 10
Rinn SRCN N4N 10
Cn4p N4P 0 1p
Cn4n N4N 0 1p
Vtrim5 TRIM5 0 {vdd}
xgain VDD 0 N4P N4N OUTP OUTN 0 0 0 0 0 TRIM5 sieve_gain

* the filter's load on each output: next stage, C6 into node 2, latch sampling
Coutp OUTP 0 0.5p
Coutn OUTN 0 0.5p
Csp OUTP N2P 2.5p
Csn OUTN N2N 2.5p
Cn2p N2P 0 0.5p
Cn2n N2N 0 0.5p
* node 2 has only capacitors to it here (the switches that set its level are left out): a noiseless path gives the
* operating point a DC level there, and nothing else
Rdc2p N2P 0 1e12 noisy=0
Rdc2n N2N 0 1e12 noisy=0
Clp OUTP 0 0.1p
Cln OUTN 0 0.1p

.control
option sparse
noise v(outp,outn) vinp dec 20 1k 10g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
