* sieve_core: the analog core of the filter
* The calibration logic sits outside, in sieve; its bits arrive through kit standard cells.

.subckt sieve_core VDD VSS INP INN OUTP OUTN PHI1 PHI2 VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL POL
+ STROBE_EN CMP CLK_CAL
* phase drivers
xclk VDD VSS PHI1 PHI2 STROBE_EN P1 P1B P2 P2B STROBE CLK_CAL sieve_clk

* calibration enable for the switches, both senses
xcalb CALB CAL VDD VSS sg13g2_inv_2

* reference ladder and polarity swap
xref VDD VSS VREFP VREFN POL VCALP VCALN KCALP KCALN sieve_ref

* switch and capacitor network
xnet VDD VSS INP INN VCALP VCALN OUTP OUTN N4P N4N P1 P1B P2 P2B CAL CALB sieve_net

* amplifier with its trim DAC and bias
xgain VDD VSS N4P N4N OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sieve_gain

* comparator behind the sampled-capacitor subtraction
xlatch VDD VSS OUTP OUTN KCALP KCALN P1 P1B P2 P2B CAL STROBE CMP sieve_latch

* estimated wire loads: phase lines run the length of the network, outputs cross to the latch
xwp1 P1 VSS cparasitic c=30f
xwp1b P1B VSS cparasitic c=30f
xwp2 P2 VSS cparasitic c=30f
xwp2b P2B VSS cparasitic c=30f
xwop OUTP VSS cparasitic c=20f
xwon OUTN VSS cparasitic c=20f
xwvp VCALP VSS cparasitic c=15f
xwvn VCALN VSS cparasitic c=15f
xwkp KCALP VSS cparasitic c=10f
xwkn KCALN VSS cparasitic c=10f
.ends sieve_core
