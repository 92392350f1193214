* model block run: the amplifier with its trim and bias, for G(code), its input and output capacitance and its offset
* model/model_bench.py puts the corner's header and netlist (the drawn amplifier extracted) ahead of this text. The
* reference's levels at the amplifier's inputs in calibration (VCALP, VCALN) come from the ladder's block run: the
* bench sets vcalp and vcaln ahead of this text, curve_code (-1 for the runs at every code) and gains_run (0 skips
* the runs at every code, for the input and output figures at code 32 alone: the bench amp_netlist).
.param vcm=0.75
.csparam curve_run={curve_code}
.csparam codes_run={gains_run}
.csparam level_vdd={vdd}
.csparam level_vcm={vcm}
.csparam level_vcalp={vcalp}
.csparam level_vcaln={vcaln}

Vsupply VDD 0 {vdd}
Xbias VDD 0 VBN VBP sieve_bias
Xamp VDD 0 INP INN OUTP OUTN VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sieve_amp_trim

* inputs through 100 ohm into node 4's 1 pF, as in amp_gain; ac differential 1 V
Vinp INPS 0 dc {vcm} ac 0.5
Vinn INNS 0 dc {vcm} ac 0.5 180
Rinp INPS INP 100
Rinn INNS INN 100
Cinp INP 0 1p
Cinn INN 0 1p

* the filter's load per output, as in amp_gain: next stage, C6 into node 2, latch, wiring
Cnextp OUTP 0 0.5p
Cnextn OUTN 0 0.5p
C6p OUTP N2P 2.5p
C6n OUTN N2N 2.5p
C2p N2P 0 0.5p
C2n N2N 0 0.5p
Clatp OUTP 0 0.1p
Clatn OUTN 0 0.1p
Cwirep OUTP 0 20f
Cwiren OUTN 0 20f
Rn2p N2P 0 1g
Rn2n N2N 0 1g

* test current into the outputs: output resistance and capacitance
Iinjp 0 OUTP dc 0 ac 0
Iinjn 0 OUTN dc 0 ac 0 180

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
* every analysis must make a new plot that holds the output: a failed analysis leaves the last plot current (stale
* figures) or makes an empty one; each is counted in failed_analyses, which the bench requires to be 0
set failed = 0
setplot const
let w1m = 2 * pi * 1e6
let w10m = 2 * pi * 10e6

* with curve_code set (0 to 63), only the output against the differential input at that code, -0.5 to +0.5 V in
* 12.5 mV steps about the reference's CM: the curve that the model's THD record takes
if curve_run > -1
  foreach bit 0 1 2 3 4 5
    let vbit = level_vdd * (floor(curve_run / 2^$bit) - 2 * floor(curve_run / 2^($bit + 1)))
    alter vt{$bit} dc = $&vbit
  end
  let index = 0
  while index < 81
    let vd = 0.0125 * index - 0.5
    let vp = level_vcm + vd / 2
    let vn = level_vcm - vd / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    set before = $curplot
    op
    strcmp stale $curplot $before
    let probe_n = length(v(outp))
    set probe = "n$&probe_n"
    strcmp nodata $probe "n"
    if $stale = 0 or $nodata = 0
      let count = $failed + 1
      set failed = $&count
      echo "amp_block: the operating point at $&vd V did not run"
    end
    let vo = v(outp) - v(outn)
    echo "curve_in_$&index = $&vd"
    echo "curve_out_$&index = $&vo"
    setplot const
    let index = index + 1
  end
  echo "failed_analyses = $failed"
  quit
end

* at every code: G, the small-signal differential gain at 1 kHz with the inputs at the reference's CM, and the chord
* gain with the inputs at +Vcal and at -Vcal (the calibration's levels), whose even part is the output offset
let c = 0
if codes_run = 0
  let c = 64
end
while c < 64
  foreach bit 0 1 2 3 4 5
    let vbit = level_vdd * (floor(c / 2^$bit) - 2 * floor(c / 2^($bit + 1)))
    alter vt{$bit} dc = $&vbit
  end
  alter vinp dc = $&level_vcm
  alter vinn dc = $&level_vcm
  set before = $curplot
  ac lin 1 1k 1k
  strcmp stale $curplot $before
  let probe_n = length(v(outp))
  set probe = "n$&probe_n"
  strcmp nodata $probe "n"
  if $stale = 0 or $nodata = 0
    let count = $failed + 1
    set failed = $&count
    echo "amp_block: the ac analysis at code $&c did not run"
  end
  let g = real(v(outp) - v(outn))
  echo "gain_$&c = $&g"
  setplot const
  let out_side = vector(2)
  foreach side 0 1
    if $side = 0
      alter vinp dc = $&level_vcalp
      alter vinn dc = $&level_vcaln
    else
      alter vinp dc = $&level_vcaln
      alter vinn dc = $&level_vcalp
    end
    set before = $curplot
    op
    strcmp stale $curplot $before
    let probe_n = length(v(outp))
    set probe = "n$&probe_n"
    strcmp nodata $probe "n"
    if $stale = 0 or $nodata = 0
      let count = $failed + 1
      set failed = $&count
      echo "amp_block: the operating point at code $&c, side $side did not run"
    end
    let const.out_side[$side] = v(outp) - v(outn)
    setplot const
  end
  let gc = (out_side[0] - out_side[1]) / (2 * (level_vcalp - level_vcaln))
  let off = (out_side[0] + out_side[1]) / 2
  echo "gain_cal_$&c = $&gc"
  echo "offset_cal_$&c = $&off"
  let c = c + 1
end

* input capacitance at 1 MHz, code 32, inputs at the reference's CM, the output loaded as in the filter
foreach bit 0 1 2 3 4
  alter vt{$bit} dc = 0
end
alter vt5 dc = $&level_vdd
alter vinp dc = $&level_vcm
alter vinn dc = $&level_vcm
set before = $curplot
ac lin 1 1meg 1meg
strcmp stale $curplot $before
let probe_n = length(v(outp))
set probe = "n$&probe_n"
strcmp nodata $probe "n"
if $stale = 0 or $nodata = 0
  let count = $failed + 1
  set failed = $&count
  echo "amp_block: the input-capacitance ac analysis did not run"
end
let ipin = (v(inps) - v(inp)) / 100 - j(const.w1m * 1p) * v(inp)
let cin = imag(ipin / v(inp)) / const.w1m
echo "cin_amp = $&cin"

* output resistance at 1 kHz and output capacitance at 10 MHz, inputs held, with no load on the outputs
alter vinp ac = 0
alter vinn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = 0.5
alter cnextp = 1e-21
alter cnextn = 1e-21
alter c6p = 1e-21
alter c6n = 1e-21
alter clatp = 1e-21
alter clatn = 1e-21
alter cwirep = 1e-21
alter cwiren = 1e-21
setplot const
let yout = vector(2)
let index = 0
foreach freq 1k 10meg
  set before = $curplot
  ac lin 1 $freq $freq
  strcmp stale $curplot $before
  let probe_n = length(v(outp))
  set probe = "n$&probe_n"
  strcmp nodata $probe "n"
  if $stale = 0 or $nodata = 0
    let count = $failed + 1
    set failed = $&count
    echo "amp_block: the output ac analysis at $freq did not run"
  end
  let y = 1 / (v(outp) - v(outn))
  let const.yout[const.index] = real(y) * (const.index = 0) + imag(y) * (const.index = 1)
  setplot const
  let index = index + 1
end
let rout = 1 / yout[0]
let cout = yout[1] / w10m
echo "rout_amp = $&rout"
echo "cout_amp = $&cout"
echo "failed_analyses = $failed"
.endc
.end
