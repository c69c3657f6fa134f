wrdata sine case
vsupply vdd 0 dc 1.8
xdut vdd tankp tankn top
.subckt top vdd p n
xmatrix vdd p matrix
r1 vdd 0 2k
.ends
.subckt matrix vdd p
r2 p a0p 1k
r3 a0p 0 1k
.ends
vp tankp 0 sin(0.9 0.3 2e9)
vn tankn 0 sin(0.9 -0.3 2e9)
.control
set wr_singlescale
set wr_vecnames
tran 10p 5n 0 10p
wrdata wrdata_sine.txt v(tankp) v(tankn) v(xdut.xmatrix.a0p) i(vsupply)
.endc
.end
