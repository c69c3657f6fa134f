tank noise current at 2.4 GHz

* coil and matrix at code 3, near 2.44 GHz
xcoil tankp tankn coil_2n
xmatrix tankp tankn b0 b1 b2 vdd vdd 0 vco_matrix
vdd vdd 0 {vdd}
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 0

* Hold the tank at mid-supply through 1 Mohm, whose noise is 1000 times below the coil's
vcm cm 0 {vdd/2}
rcmp tankp cm 1meg
rcmn tankn cm 1meg

* test current across the tank
itest tankn tankp dc 0 ac 1

.control
noise v(tankp,tankn) itest lin 1 2.4e9 2.4e9
setplot noise1
let density = inoise_spectrum
let density_pa = density * 1e12
echo "tank_noise_pa_rthz = $&density_pa"
* rms of a gaussian step sequence with 10 ps steps and this density
let sigma_ua = density / sqrt(2 * 10e-12) * 1e6
echo "trrandom_sigma_ua = $&sigma_ua"
.endc
.end
