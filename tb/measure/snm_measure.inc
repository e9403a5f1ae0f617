* hold SNM, largest square of the butterfly in 45-degree coordinates
*
* The deck places "xsnm <q> <qb> snm_probe" on the two storage nodes and
* defines the parameter vdd. The sweep runs along the diagonal d, with
* q - qb = vdd*d. With the selector low, q is forced and the cell's own qb
* follows (the curve qb = f(q)); with the selector high, qb is forced and q
* follows (the curve q = g(qb)). At equal d the two points lie on one line
* of slope 1, so (q + qb) differs between the curves by twice the side of the
* square that fits there. Each lobe's SNM is the largest such half-difference
* of its own sign.

.subckt snm_probe q qb
vdiag d 0 0
vselect select 0 0
vsupply supply 0 {vdd}
vmiddle middle 0 {vdd/2}

* sense buffers
esense_q sense_q 0 q 0 1
esense_qb sense_qb 0 qb 0 1

* forcing on q, then on qb
eforce_q force_q sense_qb d 0 {vdd}
sforce_q force_q q select 0 snm_force_low
eforce_qb force_qb sense_q d 0 {-vdd}
sforce_qb force_qb qb select 0 snm_force_high

* 1 ohm closed, so the latch's own drive moves a forced node by under 0.1 mV;
* 1 Tohm open, so the free node is loaded by about 1 pA.
.model snm_force_low sw vt=0.5 vh=0.1 ron=1e12 roff=1
.model snm_force_high sw vt=0.5 vh=0.1 ron=1 roff=1e12

* An open switch carries nothing, because its far end tracks the free node.
* These pull a node that the latch does not drive to mid-supply, so that the
* range check below fails instead of the sweep tracing the forcing itself.
rmiddle_q q middle 1e12
rmiddle_qb qb middle 1e12
.ends snm_probe

.control
let snm_steps = 800
let snm_rows = 2 * (snm_steps + 1)
dc v.xsnm.vdiag -1 1 0.0025 v.xsnm.vselect 0 1 1

* checks, each before the next can be computed
let snm_ok = 0
set snm_fault = "the sweep did not complete"
let snm_q = v(xsnm.sense_q)
let snm_qb = v(xsnm.sense_qb)
if length(snm_q) = snm_rows
  set snm_fault = "a storage node leaves the supply range"
  let snm_supply = v(xsnm.supply)[0]
  let snm_highest = (vecmax(snm_q) + vecmax(snm_qb) + abs(vecmax(snm_q) - vecmax(snm_qb))) / 2
  let snm_lowest = (vecmin(snm_q) + vecmin(snm_qb) - abs(vecmin(snm_q) - vecmin(snm_qb))) / 2
  if snm_highest < 1.02 * snm_supply
    if snm_lowest > -0.02 * snm_supply
      * ends of the diagonal: a working latch holds both rails there
      set snm_fault = "the latch misses a rail at an end of the sweep"
      let snm_first = abs(snm_q[0]) + abs(snm_supply - snm_qb[0]) + abs(snm_supply - snm_q[snm_steps]) + abs(snm_qb[snm_steps])
      let snm_second = abs(snm_q[snm_steps+1]) + abs(snm_supply - snm_qb[snm_steps+1]) + abs(snm_supply - snm_q[snm_rows-1]) + abs(snm_qb[snm_rows-1])
      if snm_first + snm_second < 0.04 * snm_supply
        let snm_ok = 1
      end
    end
  end
end

* largest square of each lobe, and the smaller of the two
if snm_ok = 1
  let snm_sum = snm_q + snm_qb
  let snm_gap = snm_sum[0,snm_steps] - snm_sum[snm_steps+1,snm_rows-1]
  let snm_lobe_first = vecmax(snm_gap) / 2
  let snm_lobe_second = vecmax(-snm_gap) / 2
  let snm_smaller = (snm_lobe_first + snm_lobe_second - abs(snm_lobe_first - snm_lobe_second)) / 2
  let hold_snm_mv = 1000 * snm_smaller
  echo "hold_snm_mv = $&hold_snm_mv"
else
  echo "Error: hold SNM: $snm_fault"
  quit 1
end
.endc
