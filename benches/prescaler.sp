vco_prescaler testbench
.param fin=2.4e9 amp_low=0.28 vstart={vdd} tramp=1n
.param enable=1 running=1 toff=1 troff=1
.param amp={amp_low}
.param vcm={0.9+(vdd-1.8)}

* supplies
vpre vddp 0 pwl(0 {vstart} {tramp} {vdd})
vff vddf 0 {vdd}

* en and run through 1 kohm, dropped at toff and troff
ven enable 0 pwl(0 {enable*vdd} {toff} {enable*vdd} {toff+100p} 0)
vrun runsrc 0 pwl(0 {running*vdd} {troff} {running*vdd} {troff+100p} 0)
ren enable en 1k
rrun runsrc run 1k

* tank nodes in antiphase through the loaded tank resistance
vsigp srcp 0 dc {vcm} sin({vcm} {amp} {fin})
vsign srcn 0 dc {vcm} sin({vcm} {-amp} {fin})
rtankp srcp drivep 150
rtankn srcn driven 150
vmeasp drivep inp 0
vmeasn driven inn 0

xdut inp inn div en run vddp 0 vco_prescaler

* calibration clock load wired to toggle, plus wire
cwire div 0 20f
xff div qn 0 0 vddf vddf q qn sky130_fd_sc_hd__dfxbp_1

* temperature probe for the band choice
btemp tsense 0 v=temper

.control
save v(div) v(vddp) i(vpre) v(tsense) v(srcp) v(inp) v(srcn) v(inn) i(vmeasp) i(vmeasn) v(xdut.clockp) v(xdut.q1)

* pick the band of this corner from the temperature
op
let tc = v(tsense)
let vsup = v(vddp)
set vs = "$&vsup"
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

* test both band edges with 3% margin, the middle, and the middle from a cold start
let f0 = 0.97*flo
let f1 = 0.5*(flo+fhi)
let f2 = 1.03*fhi
set freqs = ( "$&f0" "$&f1" "$&f2" "$&f1" )
set windows = 20
set spc = 32
set rmin = 1000
set rmax = -1000
set swmin = 1000
set case = 0
foreach f $freqs
  if $case < 3
    alterparam vstart = $vs
    alterparam tramp = 1n
    set settle = 16
  else
    alterparam vstart = 0
    alterparam tramp = 10n
    set settle = 64
  end
  alterparam fin = $f
  reset
  let tstep = 1/($f*$spc)
  let tstart = $settle/$f
  let tstop = ($settle+32+16*$windows)/$f
  tran $&tstep $&tstop $&tstart
  linearize v(div) i(vpre)
  let per = 1/$f
  let tstep = per/$spc
  let tstart = $settle*per
  let tfrom = tstart + 8*per
  let tfirst = 0
  meas tran tfirst when v(div)=$vs/2 rise=1 from=$&tfrom

  * count div rising edges in windows of 16 cycles centred on the expected edges
  let hi = v(div) gt $vs/2
  let nsamp = length(hi)
  let rise = hi[1,nsamp-1]*(1-hi[0,nsamp-2])
  let j0 = floor((tfirst-tstart)/tstep + 0.5)
  let late = 0

  * clamp the first window when no edge came in time, and fail the case
  if j0 < 8*$spc
    let j0 = 8*$spc
    let late = 1
  end
  if j0 > 24*$spc
    let j0 = 24*$spc
    let late = 1
  end
  let cmin = 1000
  let cmax = -1000
  let hmin = 10
  let lmax = -10
  let total = 0
  let k = 0
  while k < $windows
    let ja = j0 - 8*$spc + 16*$spc*k
    let jb = ja + 16*$spc - 1
    let seg = rise[ja,jb]
    let count = floor(mean(seg)*length(seg) + 0.5)
    let total = total + count
    if count < cmin
      let cmin = count
    end
    if count > cmax
      let cmax = count
    end
    let dseg = v(div)[ja,jb]
    if vecmax(dseg) < hmin
      let hmin = vecmax(dseg)
    end
    if vecmin(dseg) > lmax
      let lmax = vecmin(dseg)
    end
    let k = k + 1
  end
  if late = 1
    let cmin = 0
  end

  * report cycles per div period, swing and current
  let exact = 0
  if cmin = 1
    if cmax = 1
      let exact = 16
    end
  end
  let ratio = 0
  if total > 0
    let ratio = 16*$windows/total
  end
  let swing = 100*(hmin-lmax)/$vs
  let ima = -1000*mean(i(vpre))
  let mhz = floor($f/1e6 + 0.5)
  if $case = 3
    echo "cold_ratio_$&mhz = $&ratio"
    echo "cold_exact_$&mhz = $&exact"
  else
    echo "ratio_$&mhz = $&ratio"
    echo "exact_$&mhz = $&exact"
    echo "div_swing_pct_$&mhz = $&swing"
    echo "idd_ma_$&mhz = $&ima"
  end
  if exact < $rmin
    set rmin = "$&exact"
  end
  if exact > $rmax
    set rmax = "$&exact"
  end
  if swing < $swmin
    set swmin = "$&swing"
  end
  let next = $case + 1
  set case = "$&next"
end
echo "prescaler_ratio_min = $rmin"
echo "prescaler_ratio_max = $rmax"
echo "div_swing_pct = $swmin"

* measure each side's input admittance at 2.4 GHz and operating amplitude
alterparam vstart = $vs
alterparam tramp = 1n
alterparam fin = 2.4e9
alterparam amp = 0.36
reset
let tstep = 1/(2.4e9*64)
let tstart = 32/2.4e9
let tstop = 96/2.4e9
tran $&tstep $&tstop $&tstart
linearize v(srcp) v(inp) v(srcn) v(inn) i(vpre)
let w = 2*pi*2.4e9
let vpc = 2*mean(v(inp)*cos(w*time))
let vps = -2*mean(v(inp)*sin(w*time))
let ipc = 2*mean((v(srcp)-v(inp))/150*cos(w*time))
let ips = -2*mean((v(srcp)-v(inp))/150*sin(w*time))
let vnc = 2*mean(v(inn)*cos(w*time))
let vns = -2*mean(v(inn)*sin(w*time))
let inc = 2*mean((v(srcn)-v(inn))/150*cos(w*time))
let ins = -2*mean((v(srcn)-v(inn))/150*sin(w*time))
let denp = vpc*vpc + vps*vps
let denn = vnc*vnc + vns*vns
let cinp_ff = 1e15*(ips*vpc - ipc*vps)/denp/w
let rinp_kohm = 1e-3*denp/(ipc*vpc + ips*vps)
let cinn_ff = 1e15*(ins*vnc - inc*vns)/denn/w
let rinn_kohm = 1e-3*denn/(inc*vnc + ins*vns)
let idd_ma = -1000*mean(i(vpre))
echo "cinp_ff = $&cinp_ff"
echo "rinp_kohm = $&rinp_kohm"
echo "cinn_ff = $&cinn_ff"
echo "rinn_kohm = $&rinn_kohm"
echo "idd_ma = $&idd_ma"

* measure both sides at 2.44 GHz running, then with run low from the start
* The stopped load is nearly a pure capacitance, so its parallel resistance
* rests on a small in-phase current. 128 steps a cycle bring it within 0.3% of
* a run at 256.
foreach level 1 0
  alterparam running = $level
  alterparam fin = 2.44e9
  reset
  let tstep = 1/(2.44e9*128)
  let tstart = 32/2.44e9
  let tstop = 96/2.44e9
  tran $&tstep $&tstop $&tstart
  linearize v(inp) v(inn) i(vmeasp) i(vmeasn) i(vpre) v(div)
  let w = 2*pi*2.44e9
  let vpc = 2*mean(v(inp)*cos(w*time))
  let vps = -2*mean(v(inp)*sin(w*time))
  let ipc = 2*mean(i(vmeasp)*cos(w*time))
  let ips = -2*mean(i(vmeasp)*sin(w*time))
  let vnc = 2*mean(v(inn)*cos(w*time))
  let vns = -2*mean(v(inn)*sin(w*time))
  let inc = 2*mean(i(vmeasn)*cos(w*time))
  let ins = -2*mean(i(vmeasn)*sin(w*time))
  let denp = vpc*vpc + vps*vps
  let denn = vnc*vnc + vns*vns
  let cp = 1e15*(ips*vpc - ipc*vps)/denp/w
  let rp = 1e-3*denp/(ipc*vpc + ips*vps)
  let cn = 1e15*(ins*vnc - inc*vns)/denn/w
  let rn = 1e-3*denn/(inc*vnc + ins*vns)
  let side_c_ff = cp - cn
  let side_r_pct = 100*(rp - rn)/rn
  if $level = 1
    set runcp = "$&cp"
    set runcn = "$&cn"
    echo "run_cinp_ff = $&cp"
    echo "run_rinp_kohm = $&rp"
    echo "run_cinn_ff = $&cn"
    echo "run_rinn_kohm = $&rn"
    echo "run_side_c_ff = $&side_c_ff"
    echo "run_side_r_pct = $&side_r_pct"
  else
    let dcp = cp - $runcp
    let dcn = cn - $runcn
    let stop_idd_na = -1e9*mean(i(vpre))
    let stop_div_max_v = vecmax(v(div))
    echo "stop_cinp_ff = $&cp"
    echo "stop_rinp_kohm = $&rp"
    echo "stop_cinn_ff = $&cn"
    echo "stop_rinn_kohm = $&rn"
    echo "stop_side_c_ff = $&side_c_ff"
    echo "stop_side_r_pct = $&side_r_pct"
    echo "stop_dcinp_ff = $&dcp"
    echo "stop_dcinn_ff = $&dcn"
    echo "stop_idd_na = $&stop_idd_na"
    echo "stop_div_max_v = $&stop_div_max_v"
  end
end

* drop run, then en, while the tank swings, and read the held state 60 ns later
alterparam running = 1
foreach pin 0 1
  if $pin = 0
    alterparam troff = 10n
    alterparam toff = 1
  else
    alterparam troff = 1
    alterparam toff = 10n
  end
  reset
  let tstep = 1/(2.44e9*32)
  let tstart = 170/2.44e9
  let tstop = 218/2.44e9
  tran $&tstep $&tstop $&tstart
  linearize v(div) v(xdut.clockp) v(xdut.q1)
  let div_max = vecmax(v(div))
  let clock_max = vecmax(v(xdut.clockp))
  let q1_max = vecmax(v(xdut.q1))
  if $pin = 0
    echo "runoff_div_max_v = $&div_max"
    echo "runoff_clock_max_v = $&clock_max"
    echo "runoff_q1_max_v = $&q1_max"
  else
    echo "enoff_div_max_v = $&div_max"
    echo "enoff_clock_max_v = $&clock_max"
    echo "enoff_q1_max_v = $&q1_max"
  end
end

* read the leakage with the tank at rest and en low from the start
alterparam amp = 0
alterparam enable = 0
alterparam toff = 1
reset
tran 10p 40n 20n
linearize i(vpre)
let off_idd_na = -1e9*mean(i(vpre))
echo "off_idd_na = $&off_idd_na"
.endc
.end
