nbias noise and settling

* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref dc 100u ac 0

* pair, bias and tail at rest
xpair vdd tankp tankn tail nbias 0 vco_pair
xbias vdd nbias 0 vco_bias
xtail iref tail 0 vco_tail
xcoil tankp tankn coil_2n

* test current into nbias for its impedance
itest 0 nbias dc 0 ac 1

.control
op
let tail_v = v(tail)
echo "tail_v = $&tail_v"

* impedance and time constant of nbias
ac dec 20 1e4 1e9
let zmag = mag(v(nbias))
let z_kohm = zmag[0] / 1000
echo "z_kohm = $&z_kohm"
let half = zmag[0] * 0.7071
meas ac corner when zmag=half fall=1
let tau_ns = 1e9 / (2 * pi * corner)
echo "tau_ns = $&tau_ns"

* noise at 1 MHz offset
noise v(nbias) itest lin 1 1e6 1e6
setplot noise1
let nbias_nv = onoise_spectrum * 1e9
echo "nbias_nv = $&nbias_nv"
.endc
.end
