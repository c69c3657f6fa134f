matrix bias at every code
* Typed out by tools/matrix_benches.py, so change the script and run it again

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* tank nodes at a typical common mode
vtp tp 0 {vdd/2}
vtn tn 0 {vdd/2}

* code 0
vb0_0 src0_0 0 {0*vdd}
rb0_0 src0_0 b0_0 1k
vb1_0 src1_0 0 {0*vdd}
rb1_0 src1_0 b1_0 1k
vb2_0 src2_0 0 {0*vdd}
rb2_0 src2_0 b2_0 1k
xm0 tp tn b0_0 b1_0 b2_0 vdd vss vco_matrix

* code 1
vb0_1 src0_1 0 {1*vdd}
rb0_1 src0_1 b0_1 1k
vb1_1 src1_1 0 {0*vdd}
rb1_1 src1_1 b1_1 1k
vb2_1 src2_1 0 {0*vdd}
rb2_1 src2_1 b2_1 1k
xm1 tp tn b0_1 b1_1 b2_1 vdd vss vco_matrix

* code 2
vb0_2 src0_2 0 {0*vdd}
rb0_2 src0_2 b0_2 1k
vb1_2 src1_2 0 {1*vdd}
rb1_2 src1_2 b1_2 1k
vb2_2 src2_2 0 {0*vdd}
rb2_2 src2_2 b2_2 1k
xm2 tp tn b0_2 b1_2 b2_2 vdd vss vco_matrix

* code 3
vb0_3 src0_3 0 {1*vdd}
rb0_3 src0_3 b0_3 1k
vb1_3 src1_3 0 {1*vdd}
rb1_3 src1_3 b1_3 1k
vb2_3 src2_3 0 {0*vdd}
rb2_3 src2_3 b2_3 1k
xm3 tp tn b0_3 b1_3 b2_3 vdd vss vco_matrix

* code 4
vb0_4 src0_4 0 {0*vdd}
rb0_4 src0_4 b0_4 1k
vb1_4 src1_4 0 {0*vdd}
rb1_4 src1_4 b1_4 1k
vb2_4 src2_4 0 {1*vdd}
rb2_4 src2_4 b2_4 1k
xm4 tp tn b0_4 b1_4 b2_4 vdd vss vco_matrix

* code 5
vb0_5 src0_5 0 {1*vdd}
rb0_5 src0_5 b0_5 1k
vb1_5 src1_5 0 {0*vdd}
rb1_5 src1_5 b1_5 1k
vb2_5 src2_5 0 {1*vdd}
rb2_5 src2_5 b2_5 1k
xm5 tp tn b0_5 b1_5 b2_5 vdd vss vco_matrix

* code 6
vb0_6 src0_6 0 {0*vdd}
rb0_6 src0_6 b0_6 1k
vb1_6 src1_6 0 {1*vdd}
rb1_6 src1_6 b1_6 1k
vb2_6 src2_6 0 {1*vdd}
rb2_6 src2_6 b2_6 1k
xm6 tp tn b0_6 b1_6 b2_6 vdd vss vco_matrix

* code 7
vb0_7 src0_7 0 {1*vdd}
rb0_7 src0_7 b0_7 1k
vb1_7 src1_7 0 {1*vdd}
rb1_7 src1_7 b1_7 1k
vb2_7 src2_7 0 {1*vdd}
rb2_7 src2_7 b2_7 1k
xm7 tp tn b0_7 b1_7 b2_7 vdd vss vco_matrix

.control
op
let vgs_on_min = 10
let shared_max_v = -10
let off_node_min_v = 10
let vgs_code0 = 10
if v(xm0.a0p) < off_node_min_v
  let off_node_min_v = v(xm0.a0p)
end
if v(xm0.a0n) < off_node_min_v
  let off_node_min_v = v(xm0.a0n)
end
if v(xm0.a1p) < off_node_min_v
  let off_node_min_v = v(xm0.a1p)
end
if v(xm0.a1n) < off_node_min_v
  let off_node_min_v = v(xm0.a1n)
end
if v(xm0.aep) < off_node_min_v
  let off_node_min_v = v(xm0.aep)
end
if v(xm0.aen) < off_node_min_v
  let off_node_min_v = v(xm0.aen)
end
if v(xm0.cpp) < off_node_min_v
  let off_node_min_v = v(xm0.cpp)
end
if v(xm0.cpn) < off_node_min_v
  let off_node_min_v = v(xm0.cpn)
end
let shared = v(xm0.xp)
echo "v_xp_code0 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let shared = v(xm0.xn)
echo "v_xn_code0 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let vgs_code1 = 10
let vgs = v(xm1.g0) - max(v(xm1.a0p), v(xm1.xp))
echo "vgs_sw_0p_code1 = $&vgs"
if vgs < vgs_code1
  let vgs_code1 = vgs
end
let vgs = v(xm1.g0) - max(v(xm1.a0n), v(xm1.xn))
echo "vgs_sw_0n_code1 = $&vgs"
if vgs < vgs_code1
  let vgs_code1 = vgs
end
if v(xm1.a1p) < off_node_min_v
  let off_node_min_v = v(xm1.a1p)
end
if v(xm1.a1n) < off_node_min_v
  let off_node_min_v = v(xm1.a1n)
end
if v(xm1.aep) < off_node_min_v
  let off_node_min_v = v(xm1.aep)
end
if v(xm1.aen) < off_node_min_v
  let off_node_min_v = v(xm1.aen)
end
if v(xm1.cpp) < off_node_min_v
  let off_node_min_v = v(xm1.cpp)
end
if v(xm1.cpn) < off_node_min_v
  let off_node_min_v = v(xm1.cpn)
end
echo "vgs_code1 = $&vgs_code1"
if vgs_code1 < vgs_on_min
  let vgs_on_min = vgs_code1
end
let shared = v(xm1.xp)
echo "v_xp_code1 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let shared = v(xm1.xn)
echo "v_xn_code1 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let vgs_code2 = 10
if v(xm2.a0p) < off_node_min_v
  let off_node_min_v = v(xm2.a0p)
end
if v(xm2.a0n) < off_node_min_v
  let off_node_min_v = v(xm2.a0n)
end
let vgs = v(xm2.g1) - max(v(xm2.a1p), v(xm2.xp))
echo "vgs_sw_1p_code2 = $&vgs"
if vgs < vgs_code2
  let vgs_code2 = vgs
end
let vgs = v(xm2.g1) - max(v(xm2.a1n), v(xm2.xn))
echo "vgs_sw_1n_code2 = $&vgs"
if vgs < vgs_code2
  let vgs_code2 = vgs
end
if v(xm2.aep) < off_node_min_v
  let off_node_min_v = v(xm2.aep)
end
if v(xm2.aen) < off_node_min_v
  let off_node_min_v = v(xm2.aen)
end
if v(xm2.cpp) < off_node_min_v
  let off_node_min_v = v(xm2.cpp)
end
if v(xm2.cpn) < off_node_min_v
  let off_node_min_v = v(xm2.cpn)
end
echo "vgs_code2 = $&vgs_code2"
if vgs_code2 < vgs_on_min
  let vgs_on_min = vgs_code2
end
let shared = v(xm2.xp)
echo "v_xp_code2 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let shared = v(xm2.xn)
echo "v_xn_code2 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let vgs_code3 = 10
let vgs = v(xm3.g0) - max(v(xm3.a0p), v(xm3.xp))
echo "vgs_sw_0p_code3 = $&vgs"
if vgs < vgs_code3
  let vgs_code3 = vgs
end
let vgs = v(xm3.g0) - max(v(xm3.a0n), v(xm3.xn))
echo "vgs_sw_0n_code3 = $&vgs"
if vgs < vgs_code3
  let vgs_code3 = vgs
end
let vgs = v(xm3.g1) - max(v(xm3.a1p), v(xm3.xp))
echo "vgs_sw_1p_code3 = $&vgs"
if vgs < vgs_code3
  let vgs_code3 = vgs
end
let vgs = v(xm3.g1) - max(v(xm3.a1n), v(xm3.xn))
echo "vgs_sw_1n_code3 = $&vgs"
if vgs < vgs_code3
  let vgs_code3 = vgs
end
let vgs = v(xm3.ge) - max(v(xm3.aep), v(xm3.xp))
echo "vgs_sw_ep_code3 = $&vgs"
if vgs < vgs_code3
  let vgs_code3 = vgs
end
let vgs = v(xm3.ge) - max(v(xm3.aen), v(xm3.xn))
echo "vgs_sw_en_code3 = $&vgs"
if vgs < vgs_code3
  let vgs_code3 = vgs
end
if v(xm3.cpp) < off_node_min_v
  let off_node_min_v = v(xm3.cpp)
end
if v(xm3.cpn) < off_node_min_v
  let off_node_min_v = v(xm3.cpn)
end
echo "vgs_code3 = $&vgs_code3"
if vgs_code3 < vgs_on_min
  let vgs_on_min = vgs_code3
end
let shared = v(xm3.xp)
echo "v_xp_code3 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let shared = v(xm3.xn)
echo "v_xn_code3 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let vgs_code4 = 10
if v(xm4.a0p) < off_node_min_v
  let off_node_min_v = v(xm4.a0p)
end
if v(xm4.a0n) < off_node_min_v
  let off_node_min_v = v(xm4.a0n)
end
if v(xm4.a1p) < off_node_min_v
  let off_node_min_v = v(xm4.a1p)
end
if v(xm4.a1n) < off_node_min_v
  let off_node_min_v = v(xm4.a1n)
end
if v(xm4.aep) < off_node_min_v
  let off_node_min_v = v(xm4.aep)
end
if v(xm4.aen) < off_node_min_v
  let off_node_min_v = v(xm4.aen)
end
let vgs = v(xm4.g2) - max(v(xm4.xp), v(xm4.xn))
echo "vgs_sw_s_code4 = $&vgs"
if vgs < vgs_code4
  let vgs_code4 = vgs
end
let vgs = v(xm4.g2) - max(v(xm4.cpp), v(xm4.cpn))
echo "vgs_sw_p_code4 = $&vgs"
if vgs < vgs_code4
  let vgs_code4 = vgs
end
echo "vgs_code4 = $&vgs_code4"
if vgs_code4 < vgs_on_min
  let vgs_on_min = vgs_code4
end
let shared = v(xm4.xp)
echo "v_xp_code4 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let shared = v(xm4.xn)
echo "v_xn_code4 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let vgs_code5 = 10
let vgs = v(xm5.g0) - max(v(xm5.a0p), v(xm5.xp))
echo "vgs_sw_0p_code5 = $&vgs"
if vgs < vgs_code5
  let vgs_code5 = vgs
end
let vgs = v(xm5.g0) - max(v(xm5.a0n), v(xm5.xn))
echo "vgs_sw_0n_code5 = $&vgs"
if vgs < vgs_code5
  let vgs_code5 = vgs
end
if v(xm5.a1p) < off_node_min_v
  let off_node_min_v = v(xm5.a1p)
end
if v(xm5.a1n) < off_node_min_v
  let off_node_min_v = v(xm5.a1n)
end
if v(xm5.aep) < off_node_min_v
  let off_node_min_v = v(xm5.aep)
end
if v(xm5.aen) < off_node_min_v
  let off_node_min_v = v(xm5.aen)
end
let vgs = v(xm5.g2) - max(v(xm5.xp), v(xm5.xn))
echo "vgs_sw_s_code5 = $&vgs"
if vgs < vgs_code5
  let vgs_code5 = vgs
end
let vgs = v(xm5.g2) - max(v(xm5.cpp), v(xm5.cpn))
echo "vgs_sw_p_code5 = $&vgs"
if vgs < vgs_code5
  let vgs_code5 = vgs
end
echo "vgs_code5 = $&vgs_code5"
if vgs_code5 < vgs_on_min
  let vgs_on_min = vgs_code5
end
let shared = v(xm5.xp)
echo "v_xp_code5 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let shared = v(xm5.xn)
echo "v_xn_code5 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let vgs_code6 = 10
if v(xm6.a0p) < off_node_min_v
  let off_node_min_v = v(xm6.a0p)
end
if v(xm6.a0n) < off_node_min_v
  let off_node_min_v = v(xm6.a0n)
end
let vgs = v(xm6.g1) - max(v(xm6.a1p), v(xm6.xp))
echo "vgs_sw_1p_code6 = $&vgs"
if vgs < vgs_code6
  let vgs_code6 = vgs
end
let vgs = v(xm6.g1) - max(v(xm6.a1n), v(xm6.xn))
echo "vgs_sw_1n_code6 = $&vgs"
if vgs < vgs_code6
  let vgs_code6 = vgs
end
if v(xm6.aep) < off_node_min_v
  let off_node_min_v = v(xm6.aep)
end
if v(xm6.aen) < off_node_min_v
  let off_node_min_v = v(xm6.aen)
end
let vgs = v(xm6.g2) - max(v(xm6.xp), v(xm6.xn))
echo "vgs_sw_s_code6 = $&vgs"
if vgs < vgs_code6
  let vgs_code6 = vgs
end
let vgs = v(xm6.g2) - max(v(xm6.cpp), v(xm6.cpn))
echo "vgs_sw_p_code6 = $&vgs"
if vgs < vgs_code6
  let vgs_code6 = vgs
end
echo "vgs_code6 = $&vgs_code6"
if vgs_code6 < vgs_on_min
  let vgs_on_min = vgs_code6
end
let shared = v(xm6.xp)
echo "v_xp_code6 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let shared = v(xm6.xn)
echo "v_xn_code6 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let vgs_code7 = 10
let vgs = v(xm7.g0) - max(v(xm7.a0p), v(xm7.xp))
echo "vgs_sw_0p_code7 = $&vgs"
if vgs < vgs_code7
  let vgs_code7 = vgs
end
let vgs = v(xm7.g0) - max(v(xm7.a0n), v(xm7.xn))
echo "vgs_sw_0n_code7 = $&vgs"
if vgs < vgs_code7
  let vgs_code7 = vgs
end
let vgs = v(xm7.g1) - max(v(xm7.a1p), v(xm7.xp))
echo "vgs_sw_1p_code7 = $&vgs"
if vgs < vgs_code7
  let vgs_code7 = vgs
end
let vgs = v(xm7.g1) - max(v(xm7.a1n), v(xm7.xn))
echo "vgs_sw_1n_code7 = $&vgs"
if vgs < vgs_code7
  let vgs_code7 = vgs
end
let vgs = v(xm7.ge) - max(v(xm7.aep), v(xm7.xp))
echo "vgs_sw_ep_code7 = $&vgs"
if vgs < vgs_code7
  let vgs_code7 = vgs
end
let vgs = v(xm7.ge) - max(v(xm7.aen), v(xm7.xn))
echo "vgs_sw_en_code7 = $&vgs"
if vgs < vgs_code7
  let vgs_code7 = vgs
end
let vgs = v(xm7.g2) - max(v(xm7.xp), v(xm7.xn))
echo "vgs_sw_s_code7 = $&vgs"
if vgs < vgs_code7
  let vgs_code7 = vgs
end
let vgs = v(xm7.g2) - max(v(xm7.cpp), v(xm7.cpn))
echo "vgs_sw_p_code7 = $&vgs"
if vgs < vgs_code7
  let vgs_code7 = vgs
end
echo "vgs_code7 = $&vgs_code7"
if vgs_code7 < vgs_on_min
  let vgs_on_min = vgs_code7
end
let shared = v(xm7.xp)
echo "v_xp_code7 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
let shared = v(xm7.xn)
echo "v_xn_code7 = $&shared"
if shared > shared_max_v
  let shared_max_v = shared
end
echo "vgs_on_min = $&vgs_on_min"
echo "shared_max_v = $&shared_max_v"
echo "off_node_min_v = $&off_node_min_v"
.endc
.end
