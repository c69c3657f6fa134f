matrix bias at every code

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* tank nodes at a typical common mode
vtp tp 0 {vdd/2}
vtn tn 0 {vdd/2}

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
op
let supply = v(vdd)
set supply = $&supply
set vgs_on_min = 10
set shared_max_v = -10
set off_node_min_v = 10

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
  op

  * gate drive of each on switch, against the higher of its drain and source
  let vgs_code = 10
  if $bit0 > 0.5
    let vgs_code = min(vgs_code, v(xm.g0) - max(v(xm.a0p), v(xm.xp)))
    let vgs_code = min(vgs_code, v(xm.g0) - max(v(xm.a0n), v(xm.xn)))
  else
    let off = min(v(xm.a0p), v(xm.a0n))
    if off < $off_node_min_v
      set off_node_min_v = $&off
    end
  end
  if $bit1 > 0.5
    let vgs_code = min(vgs_code, v(xm.g1) - max(v(xm.a1p), v(xm.xp)))
    let vgs_code = min(vgs_code, v(xm.g1) - max(v(xm.a1n), v(xm.xn)))
  else
    let off = min(v(xm.a1p), v(xm.a1n))
    if off < $off_node_min_v
      set off_node_min_v = $&off
    end
  end
  if $bit0 * $bit1 > 0.5
    let vgs_code = min(vgs_code, v(xm.ge) - max(v(xm.aep), v(xm.xp)))
    let vgs_code = min(vgs_code, v(xm.ge) - max(v(xm.aen), v(xm.xn)))
  else
    let off = min(v(xm.aep), v(xm.aen))
    if off < $off_node_min_v
      set off_node_min_v = $&off
    end
  end
  if $bit2 > 0.5
    let vgs_code = min(vgs_code, v(xm.g2) - max(v(xm.xp), v(xm.xn)))
    let vgs_code = min(vgs_code, v(xm.g2) - max(v(xm.cpp), v(xm.cpn)))
  else
    let off = min(v(xm.cpp), v(xm.cpn))
    if off < $off_node_min_v
      set off_node_min_v = $&off
    end
  end
  if vgs_code < 9
    echo "vgs_code{$code} = $&vgs_code"
  end
  if vgs_code < $vgs_on_min
    set vgs_on_min = $&vgs_code
  end

  * shared nodes, held at vss in every code
  let shared = max(v(xm.xp), v(xm.xn))
  echo "shared_code{$code}_v = $&shared"
  if shared > $shared_max_v
    set shared_max_v = $&shared
  end
end

echo "vgs_on_min = $vgs_on_min"
echo "shared_max_v = $shared_max_v"
echo "off_node_min_v = $off_node_min_v"
.endc
.end
