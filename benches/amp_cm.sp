* amp_cm: closed gain of the drawn sieve_amp_trim at codes 0, 32 and 63 across the input CM window
* The amplifier with its trim (extracted where signoff/amp.toml lists its layout), biased by sieve_bias, its inputs
* driven through a closed sieve_tg from node 4's capacitance (C4, 1 pF), its outputs loaded as in the filter (next
* stage, C6 into node 2, the latch's sampling caps). Figure: the largest change of the 1 kHz differential gain
* from CM 0.72 to 0.78 V, end to end, relative to the gain at 0.75 V, over the three codes: the port table lets the
* reference (where the search sets G) and the signal sit at opposite ends of the window.
.param vcm=0.75
.csparam level_vdd={vdd}
.include ../build/xschem/sieve_amp_trim.spice
.include ../build/xschem/sieve_bias.spice
.include ../build/xschem/sieve_tg.spice
.option method=gear reltol=1e-4

Vsupply VDD 0 {vdd}
Xbias VDD 0 VBN VBP sieve_bias
Xamp VDD 0 INP INN OUTP OUTN VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sieve_amp_trim

* inputs: node 4 (C4) through the closed switch S4
Vcm CM 0 {vcm}
Vdp N4P CM dc 0 ac 0.5
Vdn CM N4N dc 0 ac 0.5
Xs4p N4P INP VDD 0 VDD 0 sieve_tg
Xs4n N4N INN VDD 0 VDD 0 sieve_tg
C4p INP 0 1p
C4n INN 0 1p

* outputs: next stage, C6 into node 2, latch
Cnextp OUTP 0 0.5p
Cnextn OUTN 0 0.5p
C6p OUTP N2P 2.5p
C6n OUTN N2N 2.5p
C2p N2P 0 0.5p
C2n N2N 0 0.5p
Rn2p N2P 0 1g
Rn2n N2N 0 1g
Clatp OUTP 0 0.1p
Clatn OUTN 0 0.1p

* trim bits through a cell-like source resistance
Vt0 T0S 0 0
Vt1 T1S 0 0
Vt2 T2S 0 0
Vt3 T3S 0 0
Vt4 T4S 0 0
Vt5 T5S 0 0
Rt0 T0S TRIM0 1k
Rt1 T1S TRIM1 1k
Rt2 T2S TRIM2 1k
Rt3 T3S TRIM3 1k
Rt4 T4S TRIM4 1k
Rt5 T5S TRIM5 1k

.control
* every analysis must make a new plot that holds the output: a failed ac leaves the last plot current, whose gain
* would read as no change, and a failed op makes an empty plot
let worst = 0
set failed = 0
foreach code 0 32 63
  foreach bit 0 1 2 3 4 5
    let vbit = level_vdd * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vt{$bit} dc = $&vbit
  end
  let g = vector(3)
  let i = 0
  foreach cm 0.72 0.75 0.78
    alter vcm dc = $cm
    set before = $curplot
    ac lin 1 1k 1k
    strcmp stale $curplot $before
    let probe_n = length(v(outp))
    set probe = "n$&probe_n"
    strcmp nodata $probe "n"
    if $stale = 0 or $nodata = 0
      let count = $failed + 1
      set failed = $&count
      echo "amp_cm: the ac analysis at code $code, CM $cm did not run"
    end
    let g[i] = real(v(outp) - v(outn))
    let i = i + 1
  end
  let dlo = 100 * abs(g[0] - g[1]) / g[1]
  let dhi = 100 * abs(g[2] - g[1]) / g[1]
  let dspan = 100 * abs(g[2] - g[0]) / g[1]
  let gmid = g[1]
  echo "gain_code$code = $&gmid"
  echo "cm_low_pct_code$code = $&dlo"
  echo "cm_high_pct_code$code = $&dhi"
  echo "cm_span_pct_code$code = $&dspan"
  if dspan > worst
    let worst = dspan
  end
end
echo "failed_analyses = $failed"
if $failed = 0
  echo "gain_cm_change_pct = $&worst"
else
  echo "amp_cm: no gain_cm_change_pct, $failed analyses did not run"
end
.endc
.end
