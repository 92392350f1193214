* amp_headroom: current-source margins of sieve_gain over the input CM window
.param vcm=0.75
.csparam level_cm={vcm}
.csparam level_vdd={vdd}
.include ../build/xschem/sieve_amp_trim.spice
.include ../build/xschem/sieve_bias.spice
.include ../spice/sieve_gain.spice
.option method=gear reltol=1e-4

* supply with its source resistance
Vsupply VSUP 0 {vdd}
Rsupply VSUP VDD 2

* inputs from node 4 of the filter
Vinp INPS 0 {vcm}
Vinn INNS 0 {vcm}
Rinp INPS INP 1k
Rinn INNS INN 1k
Cinp INP 0 1p
Cinn INN 0 1p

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

X1 VDD 0 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sieve_gain
Cloadp OUTP 0 0.5p
Cloadn OUTN 0 0.5p

.control
* margin = |vds| - vdss, vdss read from the PSP operating point
set nsrc = ( xamp.xm4pa xamp.xm4pb xamp.xm4na xamp.xm4nb xbias.xmdp )
set nsnk = ( xamp.xtrim.xmtp0 xamp.xtrim.xmtn0 xbias.xmbp xamp.xtrim.xmup0_0 xamp.xtrim.xmup1_0 xamp.xtrim.xmup2_0 xamp.xtrim.xmup3_0 xamp.xtrim.xmup4_0 xamp.xtrim.xmup5_0 xamp.xtrim.xmun0_0 xamp.xtrim.xmun1_0 xamp.xtrim.xmun2_0 xamp.xtrim.xmun3_0 xamp.xtrim.xmun4_0 xamp.xtrim.xmun5_0 )
set ninfo = ( xamp.xm1pa xamp.xm1na xamp.xm6p xamp.xm6n )
set pinfo = ( xamp.xm2pa xamp.xm2na )
let worst_center = 1
let worst_ends = 1
let nfail = 0
* a failed operating point makes an empty plot or leaves the last one current, whose margins would pass: each one
* is counted
set failed = 0
* the input CM window of the README's port table, 0.75 V +-0.03 V: each current source keeps 0.1 V at its centre
* and 0.05 V at its ends (review finding R14); the least margins are the figures
foreach shift -0.03 0 0.03
  if $shift = 0
    let need = 0.1
  else
    let need = 0.05
  end
  let cm = level_cm + $shift
  foreach code 0 63
    if $code = 0
      let vbit = 0
    else
      let vbit = level_vdd
    end
    alter vt0 dc = vbit
    alter vt1 dc = vbit
    alter vt2 dc = vbit
    alter vt3 dc = vbit
    alter vt4 dc = vbit
    alter vt5 dc = vbit
    foreach case 1 2 3 4
      if $case = 1
        set cname = cm_high
        let vp = cm + 0.1
        let vn = cm + 0.1
      end
      if $case = 2
        set cname = cm_low
        let vp = cm - 0.1
        let vn = cm - 0.1
      end
      if $case = 3
        set cname = cal_pos
        let vp = cm + 0.1
        let vn = cm - 0.1
      end
      if $case = 4
        set cname = cal_neg
        let vp = cm - 0.1
        let vn = cm + 0.1
      end
      alter vinp dc = vp
      alter vinn dc = vn
      set before = $curplot
      op
      strcmp stale $curplot $before
      let probe_n = length(v(outp))
      set probe = "n$&probe_n"
      strcmp nodata $probe "n"
      if $stale = 0 or $nodata = 0
        let count = $failed + 1
        set failed = $&count
        echo "amp_headroom: the operating point at CM $&cm, code $code, case $cname did not run"
      end
      echo "cm $&cm code $code case $cname"
      print v(outp) v(outn) v(x1.xamp.tailp) v(x1.xamp.tailn) v(x1.xamp.shiftp) v(x1.xamp.shiftn)
      foreach d $nsrc
        let m = abs(@n.x1.{$d}.nsg13_lv_pmos[vds]) - @n.x1.{$d}.nsg13_lv_pmos[vdss]
        let ids = abs(@n.x1.{$d}.nsg13_lv_pmos[ids])
        echo "  source $d margin $&m V ids $&ids A"
        if $shift = 0
          let worst_center = min(worst_center, m)
        else
          let worst_ends = min(worst_ends, m)
        end
        if m < need
          echo "  FAIL $d cm $&cm code $code case $cname margin $&m"
          let nfail = nfail + 1
        end
      end
      foreach d $nsnk
        let m = abs(@n.x1.{$d}.nsg13_lv_nmos[vds]) - @n.x1.{$d}.nsg13_lv_nmos[vdss]
        let ids = abs(@n.x1.{$d}.nsg13_lv_nmos[ids])
        echo "  sink $d margin $&m V ids $&ids A"
        if $shift = 0
          let worst_center = min(worst_center, m)
        else
          let worst_ends = min(worst_ends, m)
        end
        if m < need
          echo "  FAIL $d cm $&cm code $code case $cname margin $&m"
          let nfail = nfail + 1
        end
      end
      foreach d $ninfo
        let m = abs(@n.x1.{$d}.nsg13_lv_nmos[vds]) - @n.x1.{$d}.nsg13_lv_nmos[vdss]
        echo "  signal $d margin $&m V"
      end
      foreach d $pinfo
        let m = abs(@n.x1.{$d}.nsg13_lv_pmos[vds]) - @n.x1.{$d}.nsg13_lv_pmos[vdss]
        echo "  signal $d margin $&m V"
      end
    end
  end
end
echo "failed_analyses = $failed"
if $failed = 0
  echo "margin_center = $&worst_center"
  echo "margin_ends = $&worst_ends"
  echo "failures = $&nfail"
else
  echo "amp_headroom: no margins, an operating point did not run"
end
.endc
.end
