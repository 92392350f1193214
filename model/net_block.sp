* model block run: one half of the switch and capacitor network: its capacitances at nodes 1 to 4 and at the output
* model/model_bench.py puts the corner's header and netlist ahead of this text, the hand-written network
* (spice/sieve_net.spice) after them, and lone copies of the network's MIM capacitors (XMIM1 to XMIM6, each on its
* own probe VMIM1 to VMIM6) at the end.
.param vcm=0.75 vout=0.80
.csparam level_vdd={vdd}

Vsupply VDD 0 {vdd}

* every switch open (both phases low, calibration off), so each node keeps its own capacitance; S0 passes the input
Vp1 P1 0 0
Vp1b P1B 0 {vdd}
Vp2 P2 0 0
Vp2b P2B 0 {vdd}
Vcal CAL 0 0
Vcalb CALB 0 {vdd}
Vin IN 0 {vcm}
Vvcal VCAL 0 {vcm}
Xhalf IN VCAL OUT N4 VDD 0 P1 P1B P2 P2B CAL CALB sieve_net_half

* a probe on each node at its operating level: the input CM on nodes 1 to 4, the output CM on OUT
Vn1 XHALF.N1 0 dc {vcm} ac 0
Vn2 XHALF.N2 0 dc {vcm} ac 0
Vn3 XHALF.N3 0 dc {vcm} ac 0
Vn4 N4 0 dc {vcm} ac 0
Vno OUT 0 dc {vout} ac 0

.control
* every analysis must make a new plot: a failed one leaves the last plot current or makes an empty one; each is
* counted in failed_analyses, which the bench requires to be 0
set failed = 0
setplot const
let w = 2 * pi * 1e6

* capacitance at 1 MHz: a unit ac step on one node with the others held; the current into a held node is its
* coupling to the stepped one, the current out of the stepped node its whole capacitance
foreach node n1 n2 n3 n4 no
  alter v{$node} ac = 1
  set before = $curplot
  ac lin 1 1meg 1meg
  strcmp stale $curplot $before
  let probe_n = length(v(vdd))
  set probe = "n$&probe_n"
  strcmp nodata $probe "n"
  if $stale = 0 or $nodata = 0
    let count = $failed + 1
    set failed = $&count
    echo "net_block: the ac analysis on $node did not run"
  end
  foreach other n1 n2 n3 n4 no
    let cap = imag(i(v{$other})) / const.w
    echo "cap_{$node}_{$other} = $&cap"
  end
  foreach mim 1 2 3 4 5 6
    let cap = -imag(i(vmim{$mim})) / const.w
    echo "mim_c{$mim} = $&cap"
  end
  alter v{$node} ac = 0
  setplot const
end

echo "failed_analyses = $failed"
.endc
