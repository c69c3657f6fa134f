* vco_matrix
.subckt vco_matrix tankp tankn b0 b1 b2 en vdd vss

* MIM sides come from tools/matrix_search.py, a search over the corners and
* their crossings with each branch's own spread, switch off capacitance and
* met3 bottom plate.

* MIM branches, written by tools/matrix_search.py --write
* The tank node is on the top plate (c0) of every MIM.

* fixed part of Y, 1.846 pF a side at nominal MIM
xcap_ap1 tankp xp sky130_fd_pr__cap_mim_m3_1 w=21.33 l=21.33
xcap_ap2 tankp xp sky130_fd_pr__cap_mim_m3_1 w=21.33 l=21.33
xcap_an1 tankn xn sky130_fd_pr__cap_mim_m3_1 w=21.33 l=21.33
xcap_an2 tankn xn sky130_fd_pr__cap_mim_m3_1 w=21.33 l=21.33

* bit 0 branch, 0.366 pF a side at nominal MIM
xcap_0p tankp a0p sky130_fd_pr__cap_mim_m3_1 w=13.38 l=13.38
xcap_0n tankn a0n sky130_fd_pr__cap_mim_m3_1 w=13.38 l=13.38

* bit 1 branch, 0.773 pF a side at nominal MIM
xcap_1p tankp a1p sky130_fd_pr__cap_mim_m3_1 w=19.51 l=19.51
xcap_1n tankn a1n sky130_fd_pr__cap_mim_m3_1 w=19.51 l=19.51

* product branch (b0 and b1), 0.070 pF a side at nominal MIM
xcap_ep tankp aep sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75
xcap_en tankn aen sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75

* series capacitor as two antiparallel groups, so xp and xn carry equal bottom plates, 11.60 pF at nominal MIM
xcap_sp1 xp xn sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78
xcap_sp2 xp xn sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78
xcap_sp3 xp xn sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78
xcap_sp4 xp xn sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78
xcap_sn1 xn xp sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78
xcap_sn2 xn xp sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78
xcap_sn3 xn xp sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78
xcap_sn4 xn xp sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78

* parallel branch (b2), 1.100 pF a side at nominal MIM
xcap_pp tankp cpp sky130_fd_pr__cap_mim_m3_1 w=23.30 l=23.30
xcap_pn tankn cpn sky130_fd_pr__cap_mim_m3_1 w=23.30 l=23.30

* end of MIM branches

* Switches are 5 um fingers with the branch node on the drain, which has the
* fewer diffusion strips.

* bit 0 switches, 130 um for branch Q near 30 against 73 fF off
xsw_0p a0p g0 xp vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12
xsw_0n a0n g0 xn vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12

* bit 1 switches, 280 um for branch Q near 30 against 158 fF off
xsw_1p a1p g1 xp vss sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xsw_1n a1n g1 xn vss sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82

* product switches, 20 um since the branch is small
xsw_ep aep ge xp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsw_en aen ge xn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* series switch, 1600 um for 0.6 ohm since all of Y flows through it. It is
* written as two halves, because ngspice bins the kit's nfet by its whole
* width and finds no model above 1000 um.
xsw_s1 xp g2 xn vss sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98
xsw_s2 xp g2 xn vss sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98

* Parallel switch, 220 um. At 200 um the larger parallel branch of the fifth
* sizing pass left matrix Q at code 7 below 30 at ss_cold.
xsw_p cpp g2 cpn vss sky130_fd_pr__nfet_01v8 w=220 l=0.15 nf=44 ad=31.9 as=33.35 pd=232.76 ps=243.34

* Shared nodes are held at vss in every code, since both their switches
* need them there when on and their swing stays small.

* shared node bias, 10 kohm
xres_xp xp vss vss sky130_fd_pr__res_high_po_0p69 l=20
xres_xn xn vss vss sky130_fd_pr__res_high_po_0p69 l=20

* Branch nodes go to 0.41 of the supply when their switch is off, and to vss
* when it is on, through a divider fed from the inverted gate drive.

* branch node bias, 10 kohm
xres_0p a0p mid0 vss sky130_fd_pr__res_high_po_0p69 l=20
xres_0n a0n mid0 vss sky130_fd_pr__res_high_po_0p69 l=20
xres_1p a1p mid1 vss sky130_fd_pr__res_high_po_0p69 l=20
xres_1n a1n mid1 vss sky130_fd_pr__res_high_po_0p69 l=20
xres_ep aep mide vss sky130_fd_pr__res_high_po_0p69 l=20
xres_en aen mide vss sky130_fd_pr__res_high_po_0p69 l=20
xres_pp cpp mid2 vss sky130_fd_pr__res_high_po_0p69 l=20
xres_pn cpn mid2 vss sky130_fd_pr__res_high_po_0p69 l=20

* Pull each branch node to vss with a small nfet while its switch is on. The
* bias resistor and divider alone take about 40 ns to discharge a branch node
* from half the supply, and until then the switch has little overdrive.
* 1 um each, about 1 kohm on and 0.5 fF off
xpd_0p a0p g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_0n a0n g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_1p a1p g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_1n a1n g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_ep aep ge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_en aen ge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_pp cpp g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_pn cpn g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Off branch nodes rest at 0.41 of the supply, not half, because they carry
* nearly all of the tank swing and must stay within 1.95 V of the grounded gate
* at 1.98 V. Their lowest point stays above vss less a junction's forward drop.
* dividers, 41 kohm over 29 kohm for 26 uA when high
xres_d0h nb0 mid0 vss sky130_fd_pr__res_high_po_0p35 l=40
xres_d0l mid0 vss vss sky130_fd_pr__res_high_po_0p35 l=28
xres_d1h nb1 mid1 vss sky130_fd_pr__res_high_po_0p35 l=40
xres_d1l mid1 vss vss sky130_fd_pr__res_high_po_0p35 l=28
xres_deh nge mide vss sky130_fd_pr__res_high_po_0p35 l=40
xres_del mide vss vss sky130_fd_pr__res_high_po_0p35 l=28
xres_d2h nb2 mid2 vss sky130_fd_pr__res_high_po_0p35 l=40
xres_d2l mid2 vss vss sky130_fd_pr__res_high_po_0p35 l=28

* enable inverter, 2/1 like the code inputs for about 0.2 pF of enb gates
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input NOR gates, so that every divider feed is low in standby. The series
* pfets are 4 um so that the stack drops no more of the divider feed than the
* 2 um inverter did.
xin_0e nor0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_0p nb0 b0 nor0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_0n nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_0d nb0 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_1e nor1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_1p nb1 b1 nor1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_1n nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_1d nb1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_2e nor2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_2p nb2 b2 nor2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_2n nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_2d nb2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Feed the gate drivers from a rail at 0.925 vdd. An on switch's gate then stays
* within 1.95 V of its body and of the shared node, which swings about 80 mV
* below vss, at the 1.98 V end of the supply range.

* Open the rail divider in standby. The switch's on-resistance falls at high
* supply, where the rail must not rise, so it is made 300 um (13 ohm at tt) to
* hold the rail ratio within 0.0002 from ss_cold to ff_hot. The 0.18 um length
* keeps its leakage under 0.1 nA/um at ff_hot.
xrail_sw railfeed enb vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98

* The divider is seven near-equal pieces, four in parallel above and three in
* series below, so that both sides carry the same contact head per ohm and the
* ratio holds over temperature and resistor corner. One short top piece, a
* third of it contact head, left the ratio 0.0005 lower at ss_cold than at ff_hot.
* 1.05 kohm over 13.3 kohm
xres_railtop1 railfeed gaterail vss sky130_fd_pr__res_high_po w=1 l=11.93
xres_railtop2 railfeed gaterail vss sky130_fd_pr__res_high_po w=1 l=11.93
xres_railtop3 railfeed gaterail vss sky130_fd_pr__res_high_po w=1 l=11.93
xres_railtop4 railfeed gaterail vss sky130_fd_pr__res_high_po w=1 l=11.93
xres_railbot1 gaterail railmid1 vss sky130_fd_pr__res_high_po w=1 l=12.49
xres_railbot2 railmid1 railmid2 vss sky130_fd_pr__res_high_po w=1 l=12.49
xres_railbot3 railmid2 vss vss sky130_fd_pr__res_high_po w=1 l=12.49

* rail decoupling, 3 pF against the 3.3 pF of bit 2 gates
xcap_rail1 gaterail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcap_rail2 gaterail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcap_rail3 gaterail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bit 0 gate driver, 0.5 pF of gates
xdr_0p g0 nb0 gaterail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdr_0n g0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* bit 1 gate driver, 1 pF of gates
xdr_1p g1 nb1 gaterail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xdr_1n g1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* bit 2 gate driver, 3.3 pF of gates
xdr_2p g2 nb2 gaterail vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xdr_2n g2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* Hold every switch gate at vss in standby. The drivers cannot, since their
* inputs and the rail are both low then, and the gates would float up to
* about 0.2 V on the driver pfets' leakage.
* 1 um each, off in operation
xpg_0 g0 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg_1 g1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg_2 g2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg_e ge enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Product gate from an AOI21 and an inverter. A single switch is used instead
* of bit 0 and bit 1 switches in series, whose middle node would swing
* about vss when only one of them is on.

* product AOI21, nge low in standby, series pull-down doubled and pull-up
* stack at 4 um for the same drop as the 2 um NAND pfet
xna_ep aoi_mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna_ap nge g0 aoi_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna_bp nge g1 aoi_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna_an nge g0 nand_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna_bn nand_mid g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna_en nge enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* product gate driver, 40 um of gates
xdr_ep ge nge gaterail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr_en ge nge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vco_matrix
