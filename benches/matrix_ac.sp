matrix differential capacitance and Q at 2.4 GHz

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* tank drive, 1 V differential about 0.9 V
vtp tp 0 dc 0.9 ac 0.5
vtn tn 0 dc 0.9 ac 0.5 180
vip tp tankp 0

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

xmatrix tankp tn b0 b1 b2 en vdd vss vco_matrix

.control
op
let supply = v(vdd)
set supply = $&supply
set q_min = 1e9

foreach code 0 1 2 3 4 5 6 7
  * set the code bits
  let level = ($code - 2 * floor($code / 2)) * $supply
  alter vb0 dc = $&level
  let level = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  alter vb1 dc = $&level
  let level = floor($code / 4) * $supply
  alter vb2 dc = $&level

  * read the admittance into tankp
  ac lin 1 2.4e9 2.4e9
  let y = i(vip)
  let c_pf = imag(y) / (2 * pi * 2.4e9) * 1e12
  let q = imag(y) / real(y)
  echo "c_code{$code}_pf = $&c_pf"
  echo "q_code{$code} = $&q"
  if q < $q_min
    set q_min = $&q
  end
end

echo "q_min = $q_min"
.endc
.end
