* reference ladder bench
.option method=gear reltol=1e-4
.param cm=0.75
.param polv=0
.include ../build/xschem/sieve_ref.spice

* supply and reference through their source impedance
Vdd VDD 0 {vdd}
Vrefp refp_src 0 {cm+0.1}
Vrefn refn_src 0 {cm-0.1}
Rrefp refp_src VREFP 500
Rrefn refn_src VREFN 500
Vpol pol_src 0 {polv*vdd}
Rpol pol_src POL 1k

* tap probes: zero DC, unit AC current into one output at a time
Iprobe_vp 0 VCALP dc 0 ac 0
Iprobe_vn 0 VCALN dc 0 ac 0

* loads: the switch networks' plates and the latch's sampling caps
Cvp VCALP 0 1.5p
Cvn VCALN 0 1.5p
Ckp KCALP 0 120f
Ckn KCALN 0 120f

X1 VDD 0 VREFP VREFN POL VCALP VCALN KCALP KCALN sieve_ref

.control
* every analysis must make a new plot that holds the levels: a failed ac leaves the last plot current, whose levels
* would pass, and a failed op makes an empty plot
set failed = 0
set k_worst = 0.969697
set k_err = 0
set vcal_min = 1
set tap_worst = 0
set swap_bad = 0
foreach cmv 0.72 0.75 0.78
  alterparam cm = $cmv
  reset
  foreach polv 0 1
    alterparam polv = $polv
    reset
    set before = $curplot
    op
    strcmp stale $curplot $before
    let probe_n = length(v(vcalp))
    set probe = "n$&probe_n"
    strcmp nodata $probe "n"
    if $stale = 0 or $nodata = 0
      let count = $failed + 1
      set failed = $&count
      echo "ref_ladder: the operating point at CM $cmv, POL $polv did not run"
    end
    let vcal = v(vcalp)-v(vcaln)
    let kcal = v(kcalp)-v(kcaln)
    let k = kcal/vcal
    let kerr = abs(k-32/33)
    let sgn = vcal*(1-2*$polv)
    echo "cm=$cmv pol=$polv vcal=$&vcal kcal=$&kcal k=$&k"
    if sgn lt 0
      let swap_bad = $swap_bad + 1
      set swap_bad = $&swap_bad
    end
    if kerr gt $k_err
      set k_err = $&kerr
      set k_worst = $&k
    end
    if abs(vcal) lt $vcal_min
      let av = abs(vcal)
      set vcal_min = $&av
    end
    alter iprobe_vp ac = 1
    alter iprobe_vn ac = 0
    set before = $curplot
    ac lin 1 1k 1k
    strcmp stale $curplot $before
    let probe_n = length(v(vcalp))
    set probe = "n$&probe_n"
    strcmp nodata $probe "n"
    if $stale = 0 or $nodata = 0
      let count = $failed + 1
      set failed = $&count
      echo "ref_ladder: the ac analysis (VCALP) at CM $cmv, POL $polv did not run"
    end
    let zp = mag(v(vcalp))
    set zp = $&zp
    alter iprobe_vp ac = 0
    alter iprobe_vn ac = 1
    set before = $curplot
    ac lin 1 1k 1k
    strcmp stale $curplot $before
    let probe_n = length(v(vcalp))
    set probe = "n$&probe_n"
    strcmp nodata $probe "n"
    if $stale = 0 or $nodata = 0
      let count = $failed + 1
      set failed = $&count
      echo "ref_ladder: the ac analysis (VCALN) at CM $cmv, POL $polv did not run"
    end
    let zn = mag(v(vcaln))
    alter iprobe_vn ac = 0
    echo "cm=$cmv pol=$polv tap_p=$zp tap_n=$&zn"
    let zw = max(zn, $zp)
    if zw gt $tap_worst
      set tap_worst = $&zw
    end
  end
end
let vcal_mv = $vcal_min*1000
let tap_kohm = $tap_worst/1000
echo "failed_analyses = $failed"
if $failed = 0
  echo "k_ratio = $k_worst"
  echo "vcal_mv = $&vcal_mv"
  echo "tap_kohm = $&tap_kohm"
  echo "swap_errors = $swap_bad"
else
  echo "ref_ladder: no figures, $failed analyses did not run"
end
.endc
.end
