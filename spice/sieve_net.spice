* sieve_net: switch and capacitor network, both halves
* S0 input select, S1..S4 filter switches, Scal reference at node 4, C1..C6 as the architecture lists them.
* cap_cmim is 1.5 fF/um2: sizes below are w = l in um. Node parasitics (TG junctions, amplifier input, MIM
* plates) are absorbed: each grounded MIM is its target less the estimated parasitic at its node.
* MIM plate parasitics are estimates until extraction: bottom plate (Metal5) 2 % of the MIM to VSS,
* top plate wiring 1 %.

.subckt sieve_net VDD VSS INP INN VCALP VCALN OUTP OUTN N4P N4N P1 P1B P2 P2B CAL CALB
xhalfp INP VCALP OUTP N4P VDD VSS P1 P1B P2 P2B CAL CALB sieve_net_half
xhalfn INN VCALN OUTN N4N VDD VSS P1 P1B P2 P2B CAL CALB sieve_net_half
.ends sieve_net

.subckt sieve_net_half IN VCAL OUT N4 VDD VSS P1 P1B P2 P2B CAL CALB
* input select S0: signal in normal operation, Vcal during calibration
xs0a IN N0 CALB CAL VDD VSS sieve_tg
xs0b VCAL N0 CAL CALB VDD VSS sieve_tg

* filter switches
xs1 N0 N1 P1 P1B VDD VSS sieve_tg
xs2 N1 N2 P2 P2B VDD VSS sieve_tg
xs3 N2 N3 P1 P1B VDD VSS sieve_tg
xs4 N3 N4 P2 P2B VDD VSS sieve_tg

* Scal holds the amplifier input at Vcal through the whole calibration
xscal VCAL N4 CAL CALB VDD VSS sieve_tg

* C1 and C3 (0.308 pF) centred the calibrated cutoff at tt with the real amplifier, its input and the switch junctions
xc1 N1 VSS cap_cmim w=14.33u l=14.33u
* C2 0.15 pF target less C6's top-plate parasitic and the switch junctions
xc2 N2 VSS cap_cmim w=9.20u l=9.20u
xc3 N3 VSS cap_cmim w=14.33u l=14.33u
* C4 1.0 pF target less the amplifier input and the switch junctions; 23.40 um centres the calibrated cutoff at tt
* with the amplifier's input capacitance as the extraction gives it, 118 fF a side (0.98186 MHz at 23.75 um)
xc4 N4 VSS cap_cmim w=23.40u l=23.40u
* C5 small: it drops out near G = 1 and only absorbs the amplifier's input-to-output capacitance
xc5 N4 OUT cap_cmim w=5.60u l=5.60u
* C6 2.5 pF, bottom plate on the output (the low-impedance side)
xc6 N2 OUT cap_cmim w=40.82u l=40.82u

* MIM plate parasitics (estimates)
xpb1 N1 VSS cparasitic c=7f
xpb2 N2 VSS cparasitic c=3f
xpb3 N3 VSS cparasitic c=7f
xpb4 N4 VSS cparasitic c=20f
xpt6 N2 VSS cparasitic c=25f
xpb6 OUT VSS cparasitic c=50f
xpb5 OUT VSS cparasitic c=1f
.ends sieve_net_half
