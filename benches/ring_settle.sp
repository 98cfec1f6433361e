ring settling after the operating point and a dithered fine code
.option method=trap
.include $ROOT/circuits/ring.spice

* supply, ring bias and the loads of osc
vdd vdd 0 {vdd}
vss vss 0 0
iring iring vss dc 20u
xdiv osc vss vss vdd vdd divin sky130_fd_sc_hd__inv_2
xout osc vss vss vdd vdd outin sky130_fd_sc_hd__inv_1
cwire osc vss 10f

.include $ROOT/benches/include/code_drivers.spice
vvctrl vctrl vss dc 0.9

xring vdd vss vctrl iring mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 osc ring

.control
op
let vdc = v(vdd)
setplot const
let vsup = op1.vdc

* static cases run 1 us each from their own operating point. band 1 mid 39 is
* the preset code of the loop, the other bands sit at mid 32. the last case is
* fine 133 on band 1, which only runs to 500 ns for the dither reference.
compose cmim values 0 1 2 3 1
compose cmid values 32 39 32 32 39
compose cfine values 132 132 132 132 133
compose ctstop values 1e-6 1e-6 1e-6 1e-6 5e-7
compose wa values 2e-8 9e-7 1e-7
compose wb values 4e-8 1e-6 5e-7
let ncase = length(cmim)
let fearly = 0*vector(ncase + 1)
let flate = 0*vector(ncase + 1)
let fdith = 0*vector(ncase + 1)
let shift = 0*vector(ncase + 1)
let w = 0*vector(2)
let wtog = 0*vector(204)
save v(osc) v(xring.xfine7.extension) v(xring.xmim1s1.bottom) v(xring.xmim0s1.bottom)
let c = 0
while c < ncase + 1
  setplot const
  let m = cmim[0]
  let d = cmid[0]
  let n = cfine[0]
  let ts = 5e-7
  if c < ncase
    let m = cmim[c]
    let d = cmid[c]
    let n = cfine[c]
    let ts = ctstop[c]
  else
    let m = 1
    let d = 39
    let n = 132
    let ts = 5e-7
  end
  let w[1] = vsup*(floor(m/2) - 2*floor(m/4))
  alter @vmim1[pwl] = w
  let w[1] = vsup*(floor(m/1) - 2*floor(m/2))
  alter @vmim0[pwl] = w
  let w[1] = vsup*(floor(d/32) - 2*floor(d/64))
  alter @vmid5[pwl] = w
  let w[1] = vsup*(floor(d/16) - 2*floor(d/32))
  alter @vmid4[pwl] = w
  let w[1] = vsup*(floor(d/8) - 2*floor(d/16))
  alter @vmid3[pwl] = w
  let w[1] = vsup*(floor(d/4) - 2*floor(d/8))
  alter @vmid2[pwl] = w
  let w[1] = vsup*(floor(d/2) - 2*floor(d/4))
  alter @vmid1[pwl] = w
  let w[1] = vsup*(floor(d/1) - 2*floor(d/2))
  alter @vmid0[pwl] = w
  let w[1] = vsup*(floor(n/128) - 2*floor(n/256))
  alter @vfine7[pwl] = w
  let w[1] = vsup*(floor(n/64) - 2*floor(n/128))
  alter @vfine6[pwl] = w
  let w[1] = vsup*(floor(n/32) - 2*floor(n/64))
  alter @vfine5[pwl] = w
  let w[1] = vsup*(floor(n/16) - 2*floor(n/32))
  alter @vfine4[pwl] = w
  let w[1] = vsup*(floor(n/8) - 2*floor(n/16))
  alter @vfine3[pwl] = w
  let w[1] = vsup*(floor(n/4) - 2*floor(n/8))
  alter @vfine2[pwl] = w
  let w[1] = vsup*(floor(n/2) - 2*floor(n/4))
  alter @vfine1[pwl] = w

* fine0 toggles every 10 ns with 100 ps edges in the dither run
  if c < ncase
    let w[1] = vsup*(floor(n/1) - 2*floor(n/2))
    alter @vfine0[pwl] = w
  else
    let k = 0
    while k < 51
      let wtog[4*k] = k*1e-8
      let wtog[4*k+1] = vsup*(1 - k + 2*floor(k/2))
      let wtog[4*k+2] = k*1e-8 + 1e-10
      let wtog[4*k+3] = vsup*(k - 2*floor(k/2))
      let k = k + 1
    end
    let wtog[0] = 0
    let wtog[1] = 0
    alter @vfine0[pwl] = wtog
  end

  tran 1p $&ts 0 10p

* mean frequency over whole cycles inside each window
  let i = 0
  while i < 3
    let ta = wa[i]
    let tb = wb[i]
    if tb <= ts
      meas tran t0 when v(osc)=0.9 rise=1 td=$&ta
      meas tran t1 when v(osc)=0.9 rise=2 td=$&ta
      let ncyc = floor((tb - t0)/(t1 - t0) - 0.5)
      let nrise = ncyc + 1
      meas tran tn when v(osc)=0.9 rise=$&nrise td=$&ta
      if i = 0
        let fearly[c] = ncyc/(tn - t0)
      end
      if i = 1
        let flate[c] = ncyc/(tn - t0)
      end
      if i = 2
        let fdith[c] = ncyc/(tn - t0)
      end
    end
    let i = i + 1
  end

* largest move of the bottoms that can float, early window to late window
  let shiftmax = 0
  if ts > 9e-7
    meas tran vb0 avg v(xring.xfine7.extension) from=20n to=40n
    meas tran vb1 avg v(xring.xfine7.extension) from=900n to=1000n
    meas tran vb2 avg v(xring.xmim1s1.bottom) from=20n to=40n
    meas tran vb3 avg v(xring.xmim1s1.bottom) from=900n to=1000n
    meas tran vb4 avg v(xring.xmim0s1.bottom) from=20n to=40n
    meas tran vb5 avg v(xring.xmim0s1.bottom) from=900n to=1000n
    let shiftmax = abs(vb1 - vb0)
    if abs(vb3 - vb2) > shiftmax
      let shiftmax = abs(vb3 - vb2)
    end
    if abs(vb5 - vb4) > shiftmax
      let shiftmax = abs(vb5 - vb4)
    end
  end
  let shift[c] = 1000*shiftmax
  destroy $curplot
  let c = c + 1
end

* drift from the early to the late window of each static case
setplot const
let driftmax = 0
let c = 0
while c < ncase - 1
  let m = cmim[c]
  let fa = fearly[c]/1e9
  let fb = flate[c]/1e9
  let dr = 1e6*(flate[c]/fearly[c] - 1)
  let sh = shift[c]
  echo "f_early_ghz_band$&m = $&fa"
  echo "f_late_ghz_band$&m = $&fb"
  echo "drift_ppm_band$&m = $&dr"
  echo "bottom_shift_mv_band$&m = $&sh"
  if abs(dr) > driftmax
    let driftmax = abs(dr)
  end
  let c = c + 1
end
let settle_drift_max_ppm = driftmax
print settle_drift_max_ppm

* dithered fine tier against the two static codes on band 1 mid 39
let f132 = fdith[1]
let f133 = fdith[ncase - 1]
let fmean = (f132 + f133)/2
let f_ghz_fine132 = f132/1e9
let f_ghz_fine133 = f133/1e9
let fdither = fdith[ncase]
let f_ghz_dither = fdither/1e9
let fine_step_khz = (f132 - f133)/1e3
let dither_error_pct_step = 100*(fdither - fmean)/(f132 - f133)
print f_ghz_fine132 f_ghz_fine133 f_ghz_dither fine_step_khz dither_error_pct_step
.endc
.end
