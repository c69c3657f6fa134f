matrix differential capacitance and Q at 2.4 GHz
* Typed out by tools/matrix_benches.py, so change the script and run it again

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* tank drive, 1 V differential about 0.9 V
vtp tp 0 dc 0.9 ac 0.5
vtn tn 0 dc 0.9 ac 0.5 180

* code 0
vip0 tp tp0 0
vin0 tn tn0 0
vb0_0 src0_0 0 {0*vdd}
rb0_0 src0_0 b0_0 1k
vb1_0 src1_0 0 {0*vdd}
rb1_0 src1_0 b1_0 1k
vb2_0 src2_0 0 {0*vdd}
rb2_0 src2_0 b2_0 1k
xm0 tp0 tn0 b0_0 b1_0 b2_0 vdd vss vco_matrix

* code 1
vip1 tp tp1 0
vin1 tn tn1 0
vb0_1 src0_1 0 {1*vdd}
rb0_1 src0_1 b0_1 1k
vb1_1 src1_1 0 {0*vdd}
rb1_1 src1_1 b1_1 1k
vb2_1 src2_1 0 {0*vdd}
rb2_1 src2_1 b2_1 1k
xm1 tp1 tn1 b0_1 b1_1 b2_1 vdd vss vco_matrix

* code 2
vip2 tp tp2 0
vin2 tn tn2 0
vb0_2 src0_2 0 {0*vdd}
rb0_2 src0_2 b0_2 1k
vb1_2 src1_2 0 {1*vdd}
rb1_2 src1_2 b1_2 1k
vb2_2 src2_2 0 {0*vdd}
rb2_2 src2_2 b2_2 1k
xm2 tp2 tn2 b0_2 b1_2 b2_2 vdd vss vco_matrix

* code 3
vip3 tp tp3 0
vin3 tn tn3 0
vb0_3 src0_3 0 {1*vdd}
rb0_3 src0_3 b0_3 1k
vb1_3 src1_3 0 {1*vdd}
rb1_3 src1_3 b1_3 1k
vb2_3 src2_3 0 {0*vdd}
rb2_3 src2_3 b2_3 1k
xm3 tp3 tn3 b0_3 b1_3 b2_3 vdd vss vco_matrix

* code 4
vip4 tp tp4 0
vin4 tn tn4 0
vb0_4 src0_4 0 {0*vdd}
rb0_4 src0_4 b0_4 1k
vb1_4 src1_4 0 {0*vdd}
rb1_4 src1_4 b1_4 1k
vb2_4 src2_4 0 {1*vdd}
rb2_4 src2_4 b2_4 1k
xm4 tp4 tn4 b0_4 b1_4 b2_4 vdd vss vco_matrix

* code 5
vip5 tp tp5 0
vin5 tn tn5 0
vb0_5 src0_5 0 {1*vdd}
rb0_5 src0_5 b0_5 1k
vb1_5 src1_5 0 {0*vdd}
rb1_5 src1_5 b1_5 1k
vb2_5 src2_5 0 {1*vdd}
rb2_5 src2_5 b2_5 1k
xm5 tp5 tn5 b0_5 b1_5 b2_5 vdd vss vco_matrix

* code 6
vip6 tp tp6 0
vin6 tn tn6 0
vb0_6 src0_6 0 {0*vdd}
rb0_6 src0_6 b0_6 1k
vb1_6 src1_6 0 {1*vdd}
rb1_6 src1_6 b1_6 1k
vb2_6 src2_6 0 {1*vdd}
rb2_6 src2_6 b2_6 1k
xm6 tp6 tn6 b0_6 b1_6 b2_6 vdd vss vco_matrix

* code 7
vip7 tp tp7 0
vin7 tn tn7 0
vb0_7 src0_7 0 {1*vdd}
rb0_7 src0_7 b0_7 1k
vb1_7 src1_7 0 {1*vdd}
rb1_7 src1_7 b1_7 1k
vb2_7 src2_7 0 {1*vdd}
rb2_7 src2_7 b2_7 1k
xm7 tp7 tn7 b0_7 b1_7 b2_7 vdd vss vco_matrix

.control
ac lin 1 2.4e9 2.4e9
let w = 2*pi*2.4e9
let q_min = 1e9
let y = i(vip0)
let c_code0_pf = imag(y)/w*1e12
let q_code0 = imag(y)/real(y)
echo "c_code0_pf = $&c_code0_pf"
echo "q_code0 = $&q_code0"
if q_code0 < q_min
  let q_min = q_code0
end
let y = i(vip1)
let c_code1_pf = imag(y)/w*1e12
let q_code1 = imag(y)/real(y)
echo "c_code1_pf = $&c_code1_pf"
echo "q_code1 = $&q_code1"
if q_code1 < q_min
  let q_min = q_code1
end
let y = i(vip2)
let c_code2_pf = imag(y)/w*1e12
let q_code2 = imag(y)/real(y)
echo "c_code2_pf = $&c_code2_pf"
echo "q_code2 = $&q_code2"
if q_code2 < q_min
  let q_min = q_code2
end
let y = i(vip3)
let c_code3_pf = imag(y)/w*1e12
let q_code3 = imag(y)/real(y)
echo "c_code3_pf = $&c_code3_pf"
echo "q_code3 = $&q_code3"
if q_code3 < q_min
  let q_min = q_code3
end
let y = i(vip4)
let c_code4_pf = imag(y)/w*1e12
let q_code4 = imag(y)/real(y)
echo "c_code4_pf = $&c_code4_pf"
echo "q_code4 = $&q_code4"
if q_code4 < q_min
  let q_min = q_code4
end
let y = i(vip5)
let c_code5_pf = imag(y)/w*1e12
let q_code5 = imag(y)/real(y)
echo "c_code5_pf = $&c_code5_pf"
echo "q_code5 = $&q_code5"
if q_code5 < q_min
  let q_min = q_code5
end
let y = i(vip6)
let c_code6_pf = imag(y)/w*1e12
let q_code6 = imag(y)/real(y)
echo "c_code6_pf = $&c_code6_pf"
echo "q_code6 = $&q_code6"
if q_code6 < q_min
  let q_min = q_code6
end
let y = i(vip7)
let c_code7_pf = imag(y)/w*1e12
let q_code7 = imag(y)/real(y)
echo "c_code7_pf = $&c_code7_pf"
echo "q_code7 = $&q_code7"
if q_code7 < q_min
  let q_min = q_code7
end
echo "q_min = $&q_min"
.endc
.end
