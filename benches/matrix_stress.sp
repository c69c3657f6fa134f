matrix switch stress under a 2.4 GHz tank swing

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* 1.2 V peak differential, above the largest tank swing of any corner
.param amp=0.6

* tank drive, each side through 5 ohm
vsp sp 0 sin({vdd/2} {amp} 2.4e9)
vsn sn 0 sin({vdd/2} {-amp} 2.4e9)
rsp sp tp 5
rsn sn tn 5

* code inputs through 1 kohm, set by the loop below
vb0 src0 0 0
vb1 src1 0 0
vb2 src2 0 0
rb0 src0 b0 1k
rb1 src1 b1 1k
rb2 src2 b2 1k

* enable, held high through 1 kohm
ven srcen 0 {vdd}
ren srcen en 1k

xm tp tn b0 b1 b2 en vdd vss vco_matrix

.control
* largest voltage across any terminal pair of a switch, body (vss) included
define spread(d, g, s) max(max(max(vecmax(abs(d - g)), vecmax(abs(g - s))), max(vecmax(abs(d - s)), vecmax(abs(d)))), max(vecmax(abs(g)), vecmax(abs(s))))

op
let supply = v(vdd)
set supply = $&supply
set stress_off_v = 0
set stress_on_v = 0
set junction_min_v = 10
set tank_amp_min_v = 10

foreach code 0 1 2 3 4 5 6 7
  * set the code bits
  let bit = $code - 2 * floor($code / 2)
  set bit0 = $&bit
  let level = bit * $supply
  alter vb0 dc = $&level
  let bit = floor($code / 2) - 2 * floor($code / 4)
  set bit1 = $&bit
  let level = bit * $supply
  alter vb1 dc = $&level
  let bit = floor($code / 4)
  set bit2 = $&bit
  let level = bit * $supply
  alter vb2 dc = $&level
  tran 2p 4n 1n

  * swing that reaches the matrix through the source resistance
  let amplitude = vecmax(v(tp) - v(tn))
  if amplitude < $tank_amp_min_v
    set tank_amp_min_v = $&amplitude
  end

  * each switch, on or off
  let s0 = max(spread(v(xm.a0p), v(xm.g0), v(xm.xp)), spread(v(xm.a0n), v(xm.g0), v(xm.xn)))
  let s1 = max(spread(v(xm.a1p), v(xm.g1), v(xm.xp)), spread(v(xm.a1n), v(xm.g1), v(xm.xn)))
  let se = max(spread(v(xm.aep), v(xm.ge), v(xm.xp)), spread(v(xm.aen), v(xm.ge), v(xm.xn)))
  let s2 = max(spread(v(xm.xp), v(xm.g2), v(xm.xn)), spread(v(xm.cpp), v(xm.g2), v(xm.cpn)))
  let on = max(max($bit0 * s0, $bit1 * s1), max($bit0 * $bit1 * se, $bit2 * s2))
  let off = max(max((1 - $bit0) * s0, (1 - $bit1) * s1), max((1 - $bit0 * $bit1) * se, (1 - $bit2) * s2))
  let worst = max(on, off)
  echo "stress_code{$code} = $&worst"
  if on > $stress_on_v
    set stress_on_v = $&on
  end
  if off > $stress_off_v
    set stress_off_v = $&off
  end

  * lowest branch node, against junction forward bias
  let low = min(min(min(vecmin(v(xm.a0p)), vecmin(v(xm.a0n))), min(vecmin(v(xm.a1p)), vecmin(v(xm.a1n)))), min(min(vecmin(v(xm.aep)), vecmin(v(xm.aen))), min(vecmin(v(xm.cpp)), vecmin(v(xm.cpn)))))
  let low = min(low, min(vecmin(v(xm.xp)), vecmin(v(xm.xn))))
  if low < $junction_min_v
    set junction_min_v = $&low
  end
end

let switch_stress_v = max($stress_on_v, $stress_off_v)
echo "switch_stress_v = $&switch_stress_v"
echo "stress_off_v = $stress_off_v"
echo "stress_on_v = $stress_on_v"
let over = $stress_on_v - $supply
echo "stress_over_vdd_v = $&over"
echo "junction_min_v = $junction_min_v"
echo "tank_amp_min_v = $tank_amp_min_v"
.endc
.end
