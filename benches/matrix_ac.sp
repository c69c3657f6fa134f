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

* An on switch rests at a few fV of drain voltage, where the kit's model
* gives a different conductance for either sign. A 0.1 mA loop around each
* on switch sets the sign (0.04 mV across the series switches to 3 mV across
* the 20 um one), and each code is read both ways. The ideal current sources
* add no admittance.
iloop0p xmatrix.xp xmatrix.a0p 0
iloop0n xmatrix.xn xmatrix.a0n 0
iloop1p xmatrix.xp xmatrix.a1p 0
iloop1n xmatrix.xn xmatrix.a1n 0
iloopep xmatrix.xp xmatrix.aep 0
iloopen xmatrix.xn xmatrix.aen 0
iloops xmatrix.xn xmatrix.xp 0
iloopp xmatrix.cpn xmatrix.cpp 0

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

  * find the on switches
  op
  foreach gate g0 g1 ge g2
    let on = v(xmatrix.$gate) > $supply / 2
    set on_$gate = $&on
  end

  * read the admittance into tankp with the drains above, then below, the sources
  set q_code = 1e9
  foreach polarity 1 -1
    let drive = 0.1m * $polarity
    let level = $on_g0 * drive
    alter iloop0p dc = $&level
    alter iloop0n dc = $&level
    let level = $on_g1 * drive
    alter iloop1p dc = $&level
    alter iloop1n dc = $&level
    let level = $on_ge * drive
    alter iloopep dc = $&level
    alter iloopen dc = $&level
    let level = $on_g2 * drive
    alter iloops dc = $&level
    alter iloopp dc = $&level

    ac lin 1 2.4e9 2.4e9
    let y = i(vip)
    let c_pf = imag(y) / (2 * pi * 2.4e9) * 1e12
    let q = imag(y) / real(y)
    if q < $q_code
      set q_code = $&q
      set c_code = $&c_pf
    end
  end
  echo "c_code{$code}_pf = $c_code"
  echo "q_code{$code} = $q_code"
  if $q_code < $q_min
    set q_min = $q_code
  end
end

echo "q_min = $q_min"
.endc
.end
