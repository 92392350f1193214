* amp_gain: gain over trim, CM gain, output offset, HD3, settling and current of sieve_gain
.param vcm=0.75 gain_only=0
.csparam level_cm={vcm}
.csparam gain_only_run={gain_only}
.csparam level_vdd={vdd}
.include ../build/xschem/sieve_amp_trim.spice
.include ../build/xschem/sieve_bias.spice
.option method=gear reltol=1e-4

* leaves wired as in sieve_gain, each on its own supply branch to split the current
Vsupply VSUP 0 {vdd}
Rsupply VSUP VDD 2
Vibias VDD VDDB 0
Viamp VDD VDDA 0
Xbias VDDB 0 VBN VBP sieve_bias
Xamp VDDA 0 INP INN OUTP OUTN VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sieve_amp_trim

* differential input through the source impedance of node 4 (1 pF)
Vcm CM 0 {vcm}
Vdp INPS STP dc 0 ac 0.5 sin(0 0 100k)
Vdn STN INNS dc 0 ac 0.5 sin(0 0 100k)
Vstp STP CM pwl(0 0 1n 0)
Vstn CM STN pwl(0 0 1n 0)
Rinp INPS INP 100
Rinn INNS INN 100
Cinp INP 0 1p
Cinn INN 0 1p

* filter load per output: next stage, C6 into node 2, latch, wiring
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

* test current into the outputs for the output resistance
Iinjp 0 OUTP dc 0 ac 0
Iinjn 0 OUTN dc 0 ac 0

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
* every analysis must make a new plot that holds the output: a failed ac leaves the last plot current, and its
* figures would be stale; a failed op or tran makes an empty plot
set failed = 0

* gain at every trim code; range against k = 32/33, steps against the gain
let gains = vector(64)
let c = 0
while c < 64
  foreach bit 0 1 2 3 4 5
    let vbit = level_vdd * (floor(c / 2^$bit) - 2 * floor(c / 2^($bit + 1)))
    alter vt{$bit} dc = $&vbit
  end
  set before = $curplot
  ac lin 1 1k 1k
  strcmp stale $curplot $before
  let probe_n = length(v(outp))
  set probe = "n$&probe_n"
  strcmp nodata $probe "n"
  if $stale = 0 or $nodata = 0
    let count = $failed + 1
    set failed = $&count
    echo "amp_gain: the ac analysis at code $&c did not run"
  end
  let gains[c] = real(v(outp) - v(outn))
  let c = c + 1
end
let steps = 100 * (gains[1,63] - gains[0,62]) / gains[0,62]
let g0 = gains[0]
let g32 = gains[32]
let g63 = gains[63]
let range_low = 100 * (g0 * 33 / 32 - 1)
let range_high = 100 * (g63 * 33 / 32 - 1)
let lsb_max = maximum(steps)
let lsb_min = minimum(steps)
let rising = steps gt 0
let not_rising = floor(length(steps) * (1 - mean(rising)) + 0.5)
echo "gain_code0 = $&g0"
echo "gain_code32 = $&g32"
echo "gain_code63 = $&g63"
echo "range_low_pct = $&range_low"
echo "range_high_pct = $&range_high"
echo "lsb_max_pct = $&lsb_max"
echo "lsb_min_pct = $&lsb_min"
echo "steps_not_rising = $&not_rising"

* the trim rows need the gains alone
if gain_only_run > 0
  echo "failed_analyses = $failed"
  quit
end

* CM gain and supply current at code 32
foreach bit 0 1 2 3 4
  alter vt{$bit} dc = 0
end
let vhigh = level_vdd
alter vt5 dc = $&vhigh
alter vdn acphase = 180
set before = $curplot
ac lin 1 1k 1k
strcmp stale $curplot $before
let probe_n = length(v(outp))
set probe = "n$&probe_n"
strcmp nodata $probe "n"
if $stale = 0 or $nodata = 0
  let count = $failed + 1
  set failed = $&count
  echo "amp_gain: the CM-gain ac analysis did not run"
end
let gcm = real((v(outp) + v(outn)) / 2) / 0.5
echo "cm_gain = $&gcm"
let gd = real(v(outp) - v(outn))
alter vdn acphase = 0
set before = $curplot
op
strcmp stale $curplot $before
let probe_n = length(v(outp))
set probe = "n$&probe_n"
strcmp nodata $probe "n"
if $stale = 0 or $nodata = 0
  let count = $failed + 1
  set failed = $&count
  echo "amp_gain: the operating point did not run"
end
let io = -i(vsupply)
let ib = i(vibias)
let ia = i(viamp)
let ocm = (v(outp) + v(outn)) / 2
let offset_out = 1000 * (v(outp) - v(outn))
echo "idd_total = $&io"
echo "idd_bias = $&ib"
echo "idd_amp_trim = $&ia"
echo "out_cm = $&ocm"
echo "offset_out_mv = $&offset_out"

* output offset with the inputs at +Vcal and at -Vcal (the reference's +-100 mV a side), as each pass of the
* search holds them: the even part is the offset that a pass sees beside the latch's
setplot const
let out_vcal = vector(2)
foreach side 1 2
  let vside = 0.1 * (3 - 2 * $side)
  alter @vstp[pwl] = [ 0 $&vside 1n $&vside ]
  alter @vstn[pwl] = [ 0 $&vside 1n $&vside ]
  set before = $curplot
  op
  strcmp stale $curplot $before
  let probe_n = length(v(outp))
  set probe = "n$&probe_n"
  strcmp nodata $probe "n"
  if $stale = 0 or $nodata = 0
    let count = $failed + 1
    set failed = $&count
    echo "amp_gain: the operating point at $&vside V a side did not run"
  end
  let out_vcal[$side - 1] = v(outp) - v(outn)
end
alter @vstp[pwl] = [ 0 0 1n 0 ]
alter @vstn[pwl] = [ 0 0 1n 0 ]
let offset_vcal = 1000 * (out_vcal[0] + out_vcal[1]) / 2
let chord_vcal = (out_vcal[0] - out_vcal[1]) / 0.4
echo "offset_vcal_mv = $&offset_vcal"
echo "chord_gain_vcal = $&chord_vcal"

* input capacitance at 1 MHz, code 32
set before = $curplot
ac lin 1 1meg 1meg
strcmp stale $curplot $before
let probe_n = length(v(outp))
set probe = "n$&probe_n"
strcmp nodata $probe "n"
if $stale = 0 or $nodata = 0
  let count = $failed + 1
  set failed = $&count
  echo "amp_gain: the DM input ac analysis did not run"
end
let ipin = (v(inps) - v(inp)) / 100 - j(2 * pi * 1e6 * 1p) * v(inp)
let cin_dm = imag(ipin / v(inp)) / (2 * pi * 1e6)
echo "cin_dm_f = $&cin_dm"
alter vdn acphase = 180
set before = $curplot
ac lin 1 1meg 1meg
strcmp stale $curplot $before
let probe_n = length(v(outp))
set probe = "n$&probe_n"
strcmp nodata $probe "n"
if $stale = 0 or $nodata = 0
  let count = $failed + 1
  set failed = $&count
  echo "amp_gain: the CM input ac analysis did not run"
end
let ipin = (v(inps) - v(inp)) / 100 - j(2 * pi * 1e6 * 1p) * v(inp)
let cin_cm = imag(ipin / v(inp)) / (2 * pi * 1e6)
echo "cin_cm_f = $&cin_cm"
alter vdn acphase = 0

* differential output resistance at 1 kHz, inputs held
alter vdp ac = 0
alter vdn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = 0.5
alter iinjn acphase = 180
set before = $curplot
ac lin 1 1k 1k
strcmp stale $curplot $before
let probe_n = length(v(outp))
set probe = "n$&probe_n"
strcmp nodata $probe "n"
if $stale = 0 or $nodata = 0
  let count = $failed + 1
  set failed = $&count
  echo "amp_gain: the output-resistance ac analysis did not run"
end
let rout = real(v(outp) - v(outn))
echo "rout_per_side = $&rout"
alter iinjp ac = 0
alter iinjn ac = 0
alter vdp ac = 0.5
alter vdn ac = 0.5

* differential output per volt of supply at 2 MHz (the response bench's tone), at codes 27, 32 and 37: with both
* halves alike it is nil, so what is left is the layout's asymmetry
alter vdp ac = 0
alter vdn ac = 0
alter vsupply ac = 1
setplot const
let supply_db = vector(3)
let index = 0
foreach code 27 32 37
  foreach bit 0 1 2 3 4 5
    let vbit = level_vdd * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vt{$bit} dc = $&vbit
  end
  set before = $curplot
  ac lin 1 2meg 2meg
  strcmp stale $curplot $before
  let probe_n = length(v(outp))
  set probe = "n$&probe_n"
  strcmp nodata $probe "n"
  if $stale = 0 or $nodata = 0
    let count = $failed + 1
    set failed = $&count
    echo "amp_gain: the supply ac analysis at code $code did not run"
  end
  let supply_db[index] = db(v(outp) - v(outn))
  let sdb = supply_db[index]
  echo "supply_db_code$code = $&sdb"
  let index = index + 1
end
let supply_spread = maximum(supply_db) - minimum(supply_db)
echo "supply_spread_db = $&supply_spread"
foreach bit 0 1 2 3 4
  alter vt{$bit} dc = 0
end
let vhigh = level_vdd
alter vt5 dc = $&vhigh
alter vsupply ac = 0
alter vdp ac = 0.5
alter vdn ac = 0.5

* HD3 at full scale: 400 mVpp differential, 100 kHz, second period analysed
alter @vdp[sin] = [ 0 0.1 100k ]
alter @vdn[sin] = [ 0 0.1 100k ]
set before = $curplot
tran 10n 20u 0 10n
strcmp stale $curplot $before
let probe_n = length(v(outp))
set probe = "n$&probe_n"
strcmp nodata $probe "n"
if $stale = 0 or $nodata = 0
  let count = $failed + 1
  set failed = $&count
  echo "amp_gain: the HD3 transient did not run"
end
let tend = time[length(time) - 1]
if tend < 19.99u
  let count = $failed + 1
  set failed = $&count
  echo "amp_gain: the HD3 transient stopped at $&tend s"
end
linearize v(outp) v(outn)
let od = v(outp) - v(outn)
let t = time
let n = length(t)
let w = 2 * pi * 100k
let sel = t ge 10u
let a1 = mean(sel * od * sin(w * t))
let b1 = mean(sel * od * cos(w * t))
let a3 = mean(sel * od * sin(3 * w * t))
let b3 = mean(sel * od * cos(3 * w * t))
let hd3 = 10 * log10((a3^2 + b3^2) / (a1^2 + b1^2))
let amp1 = 2 * sqrt(a1^2 + b1^2) / mean(sel)
let chord = amp1 / 0.2
echo "hd3_db = $&hd3"
echo "fund_amp = $&amp1"
echo "chord_gain = $&chord"

* settling of a 200 mV differential step (-100 mV to +100 mV) into the filter load
alter @vdp[sin] = [ 0 0 100k ]
alter @vdn[sin] = [ 0 0 100k ]
alter @vstp[pwl] = [ 0 -0.05 20n -0.05 20.1n 0.05 ]
alter @vstn[pwl] = [ 0 -0.05 20n -0.05 20.1n 0.05 ]
set before = $curplot
tran 10p 60n 0 20p
strcmp stale $curplot $before
let probe_n = length(v(outp))
set probe = "n$&probe_n"
strcmp nodata $probe "n"
if $stale = 0 or $nodata = 0
  let count = $failed + 1
  set failed = $&count
  echo "amp_gain: the settling transient did not run"
end
let tend = time[length(time) - 1]
if tend < 59.99n
  let count = $failed + 1
  set failed = $&count
  echo "amp_gain: the settling transient stopped at $&tend s"
end
let od = v(outp) - v(outn)
meas tran vinit avg od from=15n to=20n
meas tran vfinal avg od from=55n to=60n
let err = abs(od - vfinal) / abs(vfinal - vinit)
meas tran tlast when err=0.01 cross=last
let tset = (tlast - 20n) * 1e9
echo "settle_1pct_ns = $&tset"
echo "failed_analyses = $failed"
.endc
.end
