vco_buffer testbench
.param fin=2.4e9 amp_low=0.28 enable=1 toff=1
.param amp={amp_low}
.param vcm={0.9+(vdd-1.8)}

* supplies
vbuf vddb 0 {vdd}
vff vddf 0 {vdd}

* enable through 1 kohm, dropped at toff
ven enable 0 pwl(0 {enable*vdd} {toff} {enable*vdd} {toff+100p} 0)
ren enable en 1k

* tank node through its loaded resistance
vsig src 0 dc {vcm} sin({vcm} {amp} {fin})
rtank src drive 150
vmeas drive in 0

xdut in clk en vddb 0 vco_buffer

* flip-flop load wired to toggle, plus wire
cwire clk 0 5f
xff clk qn 0 0 vddf vddf q qn sky130_fd_sc_hd__dfxbp_1

* temperature probe for the band choice
btemp tsense 0 v=temper

.control
save v(clk) v(in) v(vddb) v(tsense) i(vmeas) i(vbuf) v(xdut.gate) v(xdut.first) v(xdut.second)
op
let vsup = v(vddb)
set vs = "$&vsup"
set worst = 1000
set wfreq = 0

* pick the band of this corner from the temperature
let tc = v(tsense)
let flo = 2.14e9
let fhi = 2.76e9
if tc < 0
  let flo = 2.02e9
  let fhi = 2.62e9
end
if tc > 50
  let flo = 2.28e9
  let fhi = 2.95e9
end
let f0 = flo
let f1 = flo + 0.25*(fhi-flo)
let f2 = flo + 0.5*(fhi-flo)
let f3 = flo + 0.75*(fhi-flo)
let f4 = fhi
set freqs = ( "$&f0" "$&f1" "$&f2" "$&f3" "$&f4" )

* sweep the band at the lowest amplitude
foreach f $freqs
  alterparam fin = $f
  reset
  let tstep = 1/($f*40)
  let tstart = 20/$f
  let tstop = 60/$f
  tran $&tstep $&tstop $&tstart
  linearize v(clk) i(vbuf)

  * take the lowest high and the highest low over 39 cycles
  let hmin = 10
  let lmax = -10
  let k = 0
  while k < 39
    let seg = v(clk)[k*40,k*40+40]
    let hk = vecmax(seg)
    let lk = vecmin(seg)
    if hk < hmin
      let hmin = hk
    end
    if lk > lmax
      let lmax = lk
    end
    let k = k + 1
  end
  let swing = 100*(hmin-lmax)/$vs
  let ima = -1000*mean(i(vbuf))
  let mhz = floor($f/1e6 + 0.5)
  echo "swing_pct_$&mhz = $&swing"
  echo "idd_ma_$&mhz = $&ima"
  if swing < $worst
    set worst = "$&swing"
    set wfreq = $f
  end
end
echo "clock_swing_pct = $worst"
echo "worst_freq_hz = $wfreq"

* measure the input admittance at 2.4 GHz and operating amplitude
alterparam fin = 2.4e9
alterparam amp = 0.36
reset
let tstep = 1/(2.4e9*64)
let tstart = 24/2.4e9
let tstop = 64/2.4e9
tran $&tstep $&tstop $&tstart
linearize v(in) i(vmeas) i(vbuf)
let w = 2*pi*2.4e9
let vc = 2*mean(v(in)*cos(w*time))
let vs = -2*mean(v(in)*sin(w*time))
let ic = 2*mean(i(vmeas)*cos(w*time))
let is = -2*mean(i(vmeas)*sin(w*time))
let den = vc*vc + vs*vs
let gin = (ic*vc + is*vs)/den
let bin = (is*vc - ic*vs)/den
let cin_ff = 1e15*bin/w
let rin_kohm = 1e-3/gin
let idd_ma = -1000*mean(i(vbuf))
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
echo "idd_ma = $&idd_ma"

* drop en with the tank still swinging, and read the held state 60 ns later
alterparam fin = 2.44e9
alterparam toff = 10n
reset
let tstep = 1/(2.44e9*32)
let tstart = 170/2.44e9
let tstop = 218/2.44e9
tran $&tstep $&tstop $&tstart
linearize v(clk) v(xdut.gate) v(xdut.first) v(xdut.second)
let off_out_max_v = vecmax(v(clk))
let off_gate_v = mean(v(xdut.gate))
let off_first_max_v = vecmax(v(xdut.first))
let off_second_min_v = vecmin(v(xdut.second))
echo "off_out_max_v = $&off_out_max_v"
echo "off_gate_v = $&off_gate_v"
echo "off_first_max_v = $&off_first_max_v"
echo "off_second_min_v = $&off_second_min_v"

* read the leakage with the tank at rest and en low from the start
* The swing adds a few nA, and the floating header node takes hundreds of ns to
* settle after en falls. Either would swamp a leakage below 1 nA at tt.
alterparam amp = 0
alterparam enable = 0
alterparam toff = 1
reset
tran 10p 40n 20n
linearize i(vbuf)
let off_idd_na = -1e9*mean(i(vbuf))
echo "off_idd_na = $&off_idd_na"
.endc
.end
