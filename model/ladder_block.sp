* model block run: the reference ladder, its levels at both polarities (k and Vcal)
* model/model_bench.py puts the corner's header and netlist ahead of this text.
.param vcm=0.75
.csparam level_vdd={vdd}

Vsupply VDD 0 {vdd}

* the reference ladder between the reference's pins through 500 ohm, its CM at the input CM
Vrefp REFPS 0 {vcm+0.1}
Vrefn REFNS 0 {vcm-0.1}
Rrefp REFPS VREFP 500
Rrefn REFNS VREFN 500
Vpol POLS 0 0
Rpol POLS POL 1k
Xref VDD 0 VREFP VREFN POL VCALP VCALN KCALP KCALN sieve_ref

.control
* every analysis must make a new plot: a failed one leaves the last plot current or makes an empty one; each is
* counted in failed_analyses, which the bench requires to be 0
set failed = 0
setplot const
* the ladder's levels at both polarities
foreach pol 0 1
  let vpol = $pol * level_vdd
  alter vpol dc = $&vpol
  set before = $curplot
  op
  strcmp stale $curplot $before
  let probe_n = length(v(vcalp))
  set probe = "n$&probe_n"
  strcmp nodata $probe "n"
  if $stale = 0 or $nodata = 0
    let count = $failed + 1
    set failed = $&count
    echo "ladder_block: the ladder's operating point at POL $pol did not run"
  end
  let lv = v(vcalp)
  echo "ladder_vcalp_pol{$pol} = $&lv"
  let lv = v(vcaln)
  echo "ladder_vcaln_pol{$pol} = $&lv"
  let lv = v(kcalp)
  echo "ladder_kcalp_pol{$pol} = $&lv"
  let lv = v(kcaln)
  echo "ladder_kcaln_pol{$pol} = $&lv"
  setplot const
end
echo "failed_analyses = $failed"
.endc
.end
