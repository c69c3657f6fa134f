nbias noise and settling

.param enable=1

* supplies and reference current
vdd vdd 0 {vdd}
vbias vddbias 0 {vdd}
ven en 0 {enable*vdd}
iref vdd iref dc 100u ac 0

* pair, bias and tail at rest
xpair vdd tankp tankn tail nbias 0 vco_pair
xbias vddbias nbias en 0 vco_bias
xtail iref tail vdd vdd 0 vco_tail
xcoil tankp tankn coil_2n

* test current into nbias for its impedance
itest 0 nbias dc 0 ac 1

.control
op
let tail_v = v(tail)
let nbias_v = v(nbias)
let bias_ua = -1e6 * i(vbias)
echo "tail_v = $&tail_v"
echo "nbias_v = $&nbias_v"
echo "bias_ua = $&bias_ua"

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

* read the standby current of the bias with en low from the start
* A transient is used because a failed operating point would silently become one.
alterparam enable = 0
reset
save i(vbias) v(nbias)
tran 10p 40n 20n
linearize i(vbias) v(nbias)
let off_bias_na = -1e9 * mean(i(vbias))
let off_nbias_max_v = vecmax(v(nbias))
echo "off_bias_na = $&off_bias_na"
echo "off_nbias_max_v = $&off_nbias_max_v"
.endc
.end
