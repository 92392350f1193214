* latch decision bench
.option method=gear reltol=1e-4
.include ../build/xschem/sieve_clk.spice
.include ../build/xschem/sieve_ref.spice
.include ../build/xschem/sieve_latch.spice
.param cm=0.75
.param search_dcm=0.05
* the amplifier's gain at trim codes 0 and 63 against k, the nearest of the three corners (amp_gain)
.csparam code0_ratio=0.91 code63_ratio=1.14

* supplies, the latch on its own for its current
Vdd VDD 0 {vdd}
Vddl VDDL 0 {vdd}

* bench phases through 50 ohm
Vphi1 phi1_src 0 PULSE(0 {vdd} 2n 0.1n 0.1n 11.4n 25n)
Vphi2 phi2_src 0 PULSE(0 {vdd} 14.5n 0.1n 0.1n 11.4n 25n)
Rphi1 phi1_src PHI1 50
Rphi2 phi2_src PHI2 50

* logic levels through a cell's output resistance, strobes in cycles 4, 6, 8, 10 and 12
Ven en_src 0 PWL(0 0 77.3n 0 77.4n {vdd} 102.3n {vdd} 102.4n 0
+ 127.3n 0 127.4n {vdd} 152.3n {vdd} 152.4n 0 177.3n 0 177.4n {vdd} 202.3n {vdd} 202.4n 0
+ 227.3n 0 227.4n {vdd} 252.3n {vdd} 252.4n 0 277.3n 0 277.4n {vdd} 302.3n {vdd} 302.4n 0)
Ren en_src STROBE_EN 1k
Vcal cal_src 0 {vdd}
Rcal cal_src CAL 1k
Vpol pol_src 0 0
Rpol pol_src POL 1k

* reference through 500 ohm
Vrefp refp_src 0 {cm+0.1}
Vrefn refn_src 0 {cm-0.1}
Rrefp refp_src VREFP 500
Rrefn refn_src VREFN 500

* amplifier output: level taken from the k taps, plus steps against KCAL
* of -20 mV in cycle 4, then +1, -1, +1, -1 mV in cycles 6 to 12
Voutp_dc outp_a 0 dc 0.8
Voutn_dc outn_a 0 dc 0.8
Vstepp outp_src outp_a PWL(0 -10m 128n -10m 129n 0.5m 178n 0.5m 179n -0.5m 228n -0.5m 229n 0.5m 278n 0.5m 279n -0.5m)
Vstepn outn_src outn_a PWL(0 10m 128n 10m 129n -0.5m 178n -0.5m 179n 0.5m 228n 0.5m 229n -0.5m 278n -0.5m 279n 0.5m)
Routp outp_src OUTP 1k
Routn outn_src OUTN 1k
Coutp OUTP 0 0.5p
Coutn OUTN 0 0.5p

* phase lines loaded as in the filter, one logic input on CMP
Cp1 P1 0 200f
Cp1b P1B 0 200f
Cp2 P2 0 200f
Cp2b P2B 0 200f
Ccmp CMP 0 5f

* common-mode offset for the threshold search, read back as a node
Vsearch search_dcm 0 {search_dcm}

Xclk VDD 0 PHI1 PHI2 STROBE_EN P1 P1B P2 P2B STROBE CLK_CAL sieve_clk
Xref VDD 0 VREFP VREFN POL VCALP VCALN KCALP KCALN sieve_ref
Xlatch VDDL 0 OUTP OUTN KCALP KCALN P1 P1B P2 P2B CAL STROBE CMP sieve_latch
* Every transient starts from these initial conditions (uic), not from an operating point: with both phases low
* the plates float and the latches are bistable, and the operating point of the whole latch failed in some mismatch
* samples (gmin and source stepping, then "timestep too small"). The hold latch starts low, the top plates at about
* their preamplifier drains' level; the first P2, at 14.5 ns, ties them to the drains, and the first strobe comes in
* cycle 4
.ic v(xlatch.q)=0 v(xlatch.topp)=1.0 v(xlatch.topn)=1.0

.control
* a transient that stops early leaves its last plot, an empty one or a short one, and its reading would steer the search:
* each one is counted in failed_steps, and a threshold at the bracket's edge is flagged
set failed_steps = 0
save v(cmp) v(strobe) v(phi1) v(vdd) v(kcalp) v(kcaln) v(vcalp) v(vcaln) v(xlatch.s1) v(search_dcm) i(vddl)
* DC levels are read 10 ns into a transient, before the first P2 loads KCAL (in place of an operating point, above)
tran 50p 10n uic
meas tran vddm find v(vdd) at=10n
let vddv = vddm
let vh = vddv/2
set vddv = $&vddv
set vh = $&vh

* threshold search at both reference polarities, read after the decision in cycle 8
* the residue compares the odd part of the threshold with k times the loaded Vcal
alter @vstepp[pwl] = [ 0 0 128n 0 129n 0 178n 0 179n 0 228n 0 229n 0 278n 0 279n 0 ]
alter @vstepn[pwl] = [ 0 0 128n 0 129n 0 178n 0 179n 0 228n 0 229n 0 278n 0 279n 0 ]
set at_edge = 0
foreach pol 1 0
  let vpol = $pol*$vddv
  alter vpol dc = $&vpol
  tran 50p 10n uic
  meas tran kp find v(kcalp) at=10n
  meas tran kn find v(kcaln) at=10n
  meas tran cp find v(vcalp) at=10n
  meas tran cn find v(vcaln) at=10n
  let kd = kp-kn
  let kcm = (kp+kn)/2
  let kop = kd/(cp-cn)
  set kd = $&kd
  set kcm = $&kcm
  set kd_$pol = $kd
  set kcm_$pol = $kcm
  set kop = $&kop
  meas tran sdm find v(search_dcm) at=10n
  let sdcm = sdm
  set sdcm = $&sdcm
  set lo = -0.016
  set hi = 0.016
  repeat 10
    let mid = ($lo + $hi)/2
    set mid = $&mid
    let vp = $kcm + $sdcm + ($kd + $mid)/2
    let vn = $kcm + $sdcm - ($kd + $mid)/2
    alter voutp_dc dc = $&vp
    alter voutn_dc dc = $&vn
    set before = $curplot
    tran 50p 197n uic
    strcmp stale $curplot $before
    let probe_n = length(v(cmp))
    set probe = "n$&probe_n"
    strcmp nodata $probe "n"
    set tend = 0
    if $nodata ne 0
      let tend_v = time[length(time) - 1]
      set tend = "$&tend_v"
    end
    if $stale = 0 or $nodata = 0 or $tend lt 196.9n
      let count = $failed_steps + 1
      set failed_steps = $&count
      echo "search transient pol=$pol mid=$mid did not reach 196.9ns"
    end
    let cmp_end = v(cmp)[length(time) - 1]
    let vcal_diff = v(vcalp)-v(vcaln)
    meas tran vcal_avg avg vcal_diff from=147n to=197n
    set vavg_$pol = $&vcal_avg
    if cmp_end gt $vh
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let edge = ($lo lt -0.0159) + ($hi gt 0.0159)
  if edge gt 0
    set at_edge = 1
    echo "pol=$pol: the threshold lies at the edge of the search's bracket"
  end
  let t = ($lo + $hi)/2 + $kd
  set thr_$pol = $&t
  let tmv = 1000*t
  let kmv = 1000*$kd
  echo "pol=$pol threshold_mv = $&tmv kcal_mv = $&kmv k_unloaded = $kop"
end
let offset_mv = 1000*($thr_0 + $thr_1)/2
let thr_odd = ($thr_0 - $thr_1)/2
let vcal_odd = ($vavg_0 - $vavg_1)/2
let residue_pct = 100*(thr_odd/($kop*vcal_odd) - 1)
set offset_mv = $&offset_mv
set residue_pct = $&residue_pct
let kcal_mv = 1000*$kd_0
echo "kcal_mv = $&kcal_mv"

* decide 1 mV either side of the threshold at OUT CM 0.80 V and 50 mV either side
* PHI1 falls at 13.5 ns plus 25 ns a cycle; CMP is read at the next PHI1 rise
alter @vstepp[pwl] = [ 0 -10m 128n -10m 129n 0.5m 178n 0.5m 179n -0.5m 228n -0.5m 229n 0.5m 278n 0.5m 279n -0.5m ]
alter @vstepn[pwl] = [ 0 10m 128n 10m 129n -0.5m 178n -0.5m 179n 0.5m 228n 0.5m 229n -0.5m 278n -0.5m 279n 0.5m ]
set decide_worst = 0
set strobe_worst = 0
set wrong = 0
set s1_dip = 2
foreach dcm 0.05 0.1 0
  let vp = $kcm_0 + $dcm + $thr_0/2
  let vn = $kcm_0 + $dcm - $thr_0/2
  alter voutp_dc dc = $&vp
  alter voutn_dc dc = $&vn
  set before = $curplot
  tran 50p 305n uic
  strcmp stale $curplot $before
  let probe_n = length(v(cmp))
  set probe = "n$&probe_n"
  strcmp nodata $probe "n"
  set tend = 0
  if $nodata ne 0
    let tend_v = time[length(time) - 1]
    set tend = "$&tend_v"
  end
  if $stale = 0 or $nodata = 0 or $tend lt 304.9n
    let count = $failed_steps + 1
    set failed_steps = $&count
    echo "decision transient dcm=$dcm did not reach 304.9ns"
  end
  foreach n 4 6 8 10 12
    let tread = 2e-9 + 25e-9*$n
    meas tran cmp_at find v(cmp) at=$&tread
    let expect = ($n = 6) + ($n = 10)
    let bit = cmp_at gt $vh
    if bit ne expect
      let wrong = $wrong + 1
      set wrong = $&wrong
      echo "wrong decision: dcm=$dcm cycle=$n"
    end
    if $n gt 4
      let tstart = 12.5e-9 + 25e-9*($n - 1)
      meas tran tphi when v(phi1)=$vh fall=1 td=$&tstart
      meas tran tstb when v(strobe)=$vh rise=1 td=$&tstart
      meas tran tcmp when v(cmp)=$vh cross=1 td=$&tstart
      let dphi = 1e9*(tcmp - tphi)
      let dstb = 1e9*(tcmp - tstb)
      let tholdend = tphi + 1e-9*min(dphi, 3)
      meas tran s1_min min v(xlatch.s1) from=$&tphi to=$&tholdend
      let s1r = s1_min/$vddv
      echo "dcm=$dcm cycle=$n decide_from_phi1_ns=$&dphi decide_from_strobe_ns=$&dstb s1_hold_min=$&s1r"
      if dphi gt $decide_worst
        set decide_worst = $&dphi
      end
      if dstb gt $strobe_worst
        set strobe_worst = $&dstb
      end
      if s1r lt $s1_dip
        set s1_dip = $&s1r
      end
    end
  end
  if $dcm eq 0.05
    meas tran ilatch avg i(vddl) from=77n to=302n
    let idd_cal = -1e6*ilatch
    set idd_cal = $&idd_cal
  end
end

* decide at the amplifier's output for trim codes 0 and 63, OUT CM 0.80 V: every strobe low, then every one high
alter @vstepp[pwl] = [ 0 0 128n 0 129n 0 178n 0 179n 0 228n 0 229n 0 278n 0 279n 0 ]
alter @vstepn[pwl] = [ 0 0 128n 0 129n 0 178n 0 179n 0 228n 0 229n 0 278n 0 279n 0 ]
foreach code 0 63
  if $code eq 0
    let ratio = code0_ratio
  else
    let ratio = code63_ratio
  end
  let vp = $kcm_0 + 0.05 + ratio*$kd_0/2
  let vn = $kcm_0 + 0.05 - ratio*$kd_0/2
  alter voutp_dc dc = $&vp
  alter voutn_dc dc = $&vn
  set before = $curplot
  tran 50p 305n uic
  strcmp stale $curplot $before
  let probe_n = length(v(cmp))
  set probe = "n$&probe_n"
  strcmp nodata $probe "n"
  set tend = 0
  if $nodata ne 0
    let tend_v = time[length(time) - 1]
    set tend = "$&tend_v"
  end
  if $stale = 0 or $nodata = 0 or $tend lt 304.9n
    let count = $failed_steps + 1
    set failed_steps = $&count
    echo "decision transient code=$code did not reach 304.9ns"
  end
  foreach n 4 6 8 10 12
    let tread = 2e-9 + 25e-9*$n
    meas tran cmp_at find v(cmp) at=$&tread
    let bit = cmp_at gt $vh
    if bit ne ($code eq 63)
      let wrong = $wrong + 1
      set wrong = $&wrong
      echo "wrong decision: code=$code cycle=$n"
    end
  end
end

* latch current with CAL low and the clocks running
alter vcal dc = 0
tran 50p 100n uic
meas tran ioff avg i(vddl) from=50n to=100n
let idd_off = -1e6*ioff
set idd_off = $&idd_off

echo "decide_ns = $decide_worst"
echo "decide_from_strobe_ns = $strobe_worst"
echo "wrong_decisions = $wrong"
echo "failed_steps = $failed_steps"
echo "threshold_at_edge = $at_edge"
echo "s1_hold_min = $s1_dip"
echo "offset_mv = $offset_mv"
echo "residue_pct = $residue_pct"
echo "idd_cal_ua = $idd_cal"
echo "idd_off_ua = $idd_off"
.endc
.end
