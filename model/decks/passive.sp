coil and matrix admittance at every code

* supplies
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* coil, driven differentially about a floating midpoint
vcoilp coilp coilmid dc 0 ac 0.5
vcoiln coilmid coiln dc 0 ac 0.5
rcoilmid coilmid cm 1g
xcoil coilp coiln coil_2n

* matrix, driven the same way
vmatrixp matrixp matrixmid dc 0 ac 0.5
vmatrixn matrixmid matrixn dc 0 ac 0.5
rmatrixmid matrixmid cm 1g
xmatrix matrixp matrixn b0 b1 b2 vdd vdd 0 vco_matrix

* code inputs through 1 kohm, set by the loop below
vb0 src0 0 0
vb1 src1 0 0
vb2 src2 0 0
rb0 src0 b0 1k
rb1 src1 b1 1k
rb2 src2 b2 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let supply = v(vdd)
set supply = $&supply

* sweep the coil once
ac lin 161 1.6e9 3.2e9
let g = real(-i(vcoilp))
let b = imag(-i(vcoilp))
wrdata coil.txt g b

foreach code 0 1 2 3 4 5 6 7
  * set the code bits
  let level = ($code - 2 * floor($code / 2)) * $supply
  alter vb0 dc = $&level
  let level = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  alter vb1 dc = $&level
  let level = floor($code / 4) * $supply
  alter vb2 dc = $&level

  * sweep the matrix at this code
  ac lin 161 1.6e9 3.2e9
  let g = real(-i(vmatrixp))
  let b = imag(-i(vmatrixp))
  wrdata matrix_code{$code}.txt g b
end
.endc
.end
