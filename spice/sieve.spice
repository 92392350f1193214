* sieve: the filter IP with its calibration logic

.subckt sieve VDD VSS INP INN OUTP OUTN PHI1 PHI2 VREFP VREFN RSTN TRIM_OVR TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3
+ TRIM_IN4 TRIM_IN5 DONE SAT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xcore VDD VSS INP INN OUTP OUTN PHI1 PHI2 VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL POL STROBE_EN CMP
+ CLK_CAL sieve_core
xlogic VDD VSS CLK_CAL RSTN TRIM_OVR TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 CMP TRIM0 TRIM1 TRIM2
+ TRIM3 TRIM4 TRIM5 CAL POL STROBE_EN DONE SAT sieve_logic
.ends sieve
