* sieve_gain: amplifier with its trim DAC and bias
.subckt sieve_gain VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
Xbias VDD VSS VBN VBP sieve_bias
Xamp VDD VSS INP INN OUTP OUTN VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sieve_amp_trim
.ends sieve_gain
