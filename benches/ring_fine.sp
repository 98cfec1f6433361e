ring fine steps at the carries and the ends of the array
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
vvctrl vctrl vss pwl(0 0.9)

xring vdd vss vctrl iring mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 osc ring

.control
op
let vdc = v(vdd)
setplot const
let vsup = op1.vdc

* each band gets ten settling segments, then groups of four codes run forward
* and back, so a slow drift cancels in the mean of the two passes. band 1 mid 16
* sits near 1.2 ghz, band 2 mid 6 near 1.0 ghz with the mim1 part of the unit.
compose bandmim values 1 2
compose bandmid values 16 6
compose gstart values 2 6 14 30 62 126 252
compose pat values 0 1 2 3 3 2 1 0
compose pat0 values 0 1 2 2 1 0
let nper = 72
let nseg = 2*nper
let smim = vector(nseg)
let smid = vector(nseg)
let sfine = vector(nseg)
let svc = vector(nseg)
let b = 0
while b < 2
  let o = b*nper
  let i = 0
  while i < nper
    let smim[o+i] = bandmim[b]
    let smid[o+i] = bandmid[b]
    let sfine[o+i] = 0
    let svc[o+i] = 0.9
    let i = i + 1
  end
  let i = 0
  while i < 6
    let sfine[o+10+i] = pat0[i]
    let i = i + 1
  end
  let g = 0
  while g < 7
    let i = 0
    while i < 8
      let sfine[o+16+8*g+i] = gstart[g] + pat[i]
      let i = i + 1
    end
    let g = g + 1
  end
  let b = b + 1
end
let seg = 36n
let settle = 6n
* code waveforms, 100 ps edges at each segment start
setplot const
let nseg = length(smim)
let np = 4*nseg
let wmim1 = vector(np)
let wmim0 = vector(np)
let wmid5 = vector(np)
let wmid4 = vector(np)
let wmid3 = vector(np)
let wmid2 = vector(np)
let wmid1 = vector(np)
let wmid0 = vector(np)
let wfine7 = vector(np)
let wfine6 = vector(np)
let wfine5 = vector(np)
let wfine4 = vector(np)
let wfine3 = vector(np)
let wfine2 = vector(np)
let wfine1 = vector(np)
let wfine0 = vector(np)
let wvctrl = vector(np)
let j = 0
while j < nseg
  let k = 4*j
  let jp = j - 1
  if j = 0
    let jp = 0
  end
  let ta = j*seg
  if j = 0
    let ta = 0
  end
  let tb = ta + 100p
  let wmim1[k] = ta
  let wmim1[k+1] = vsup*(floor(smim[jp]/2) - 2*floor(smim[jp]/4))
  let wmim1[k+2] = tb
  let wmim1[k+3] = vsup*(floor(smim[j]/2) - 2*floor(smim[j]/4))
  let wmim0[k] = ta
  let wmim0[k+1] = vsup*(floor(smim[jp]/1) - 2*floor(smim[jp]/2))
  let wmim0[k+2] = tb
  let wmim0[k+3] = vsup*(floor(smim[j]/1) - 2*floor(smim[j]/2))
  let wmid5[k] = ta
  let wmid5[k+1] = vsup*(floor(smid[jp]/32) - 2*floor(smid[jp]/64))
  let wmid5[k+2] = tb
  let wmid5[k+3] = vsup*(floor(smid[j]/32) - 2*floor(smid[j]/64))
  let wmid4[k] = ta
  let wmid4[k+1] = vsup*(floor(smid[jp]/16) - 2*floor(smid[jp]/32))
  let wmid4[k+2] = tb
  let wmid4[k+3] = vsup*(floor(smid[j]/16) - 2*floor(smid[j]/32))
  let wmid3[k] = ta
  let wmid3[k+1] = vsup*(floor(smid[jp]/8) - 2*floor(smid[jp]/16))
  let wmid3[k+2] = tb
  let wmid3[k+3] = vsup*(floor(smid[j]/8) - 2*floor(smid[j]/16))
  let wmid2[k] = ta
  let wmid2[k+1] = vsup*(floor(smid[jp]/4) - 2*floor(smid[jp]/8))
  let wmid2[k+2] = tb
  let wmid2[k+3] = vsup*(floor(smid[j]/4) - 2*floor(smid[j]/8))
  let wmid1[k] = ta
  let wmid1[k+1] = vsup*(floor(smid[jp]/2) - 2*floor(smid[jp]/4))
  let wmid1[k+2] = tb
  let wmid1[k+3] = vsup*(floor(smid[j]/2) - 2*floor(smid[j]/4))
  let wmid0[k] = ta
  let wmid0[k+1] = vsup*(floor(smid[jp]/1) - 2*floor(smid[jp]/2))
  let wmid0[k+2] = tb
  let wmid0[k+3] = vsup*(floor(smid[j]/1) - 2*floor(smid[j]/2))
  let wfine7[k] = ta
  let wfine7[k+1] = vsup*(floor(sfine[jp]/128) - 2*floor(sfine[jp]/256))
  let wfine7[k+2] = tb
  let wfine7[k+3] = vsup*(floor(sfine[j]/128) - 2*floor(sfine[j]/256))
  let wfine6[k] = ta
  let wfine6[k+1] = vsup*(floor(sfine[jp]/64) - 2*floor(sfine[jp]/128))
  let wfine6[k+2] = tb
  let wfine6[k+3] = vsup*(floor(sfine[j]/64) - 2*floor(sfine[j]/128))
  let wfine5[k] = ta
  let wfine5[k+1] = vsup*(floor(sfine[jp]/32) - 2*floor(sfine[jp]/64))
  let wfine5[k+2] = tb
  let wfine5[k+3] = vsup*(floor(sfine[j]/32) - 2*floor(sfine[j]/64))
  let wfine4[k] = ta
  let wfine4[k+1] = vsup*(floor(sfine[jp]/16) - 2*floor(sfine[jp]/32))
  let wfine4[k+2] = tb
  let wfine4[k+3] = vsup*(floor(sfine[j]/16) - 2*floor(sfine[j]/32))
  let wfine3[k] = ta
  let wfine3[k+1] = vsup*(floor(sfine[jp]/8) - 2*floor(sfine[jp]/16))
  let wfine3[k+2] = tb
  let wfine3[k+3] = vsup*(floor(sfine[j]/8) - 2*floor(sfine[j]/16))
  let wfine2[k] = ta
  let wfine2[k+1] = vsup*(floor(sfine[jp]/4) - 2*floor(sfine[jp]/8))
  let wfine2[k+2] = tb
  let wfine2[k+3] = vsup*(floor(sfine[j]/4) - 2*floor(sfine[j]/8))
  let wfine1[k] = ta
  let wfine1[k+1] = vsup*(floor(sfine[jp]/2) - 2*floor(sfine[jp]/4))
  let wfine1[k+2] = tb
  let wfine1[k+3] = vsup*(floor(sfine[j]/2) - 2*floor(sfine[j]/4))
  let wfine0[k] = ta
  let wfine0[k+1] = vsup*(floor(sfine[jp]/1) - 2*floor(sfine[jp]/2))
  let wfine0[k+2] = tb
  let wfine0[k+3] = vsup*(floor(sfine[j]/1) - 2*floor(sfine[j]/2))
  let wvctrl[k] = ta
  let wvctrl[k+1] = svc[jp]
  let wvctrl[k+2] = tb
  let wvctrl[k+3] = svc[j]
  let j = j + 1
end
alter @vmim1[pwl] = wmim1
alter @vmim0[pwl] = wmim0
alter @vmid5[pwl] = wmid5
alter @vmid4[pwl] = wmid4
alter @vmid3[pwl] = wmid3
alter @vmid2[pwl] = wmid2
alter @vmid1[pwl] = wmid1
alter @vmid0[pwl] = wmid0
alter @vfine7[pwl] = wfine7
alter @vfine6[pwl] = wfine6
alter @vfine5[pwl] = wfine5
alter @vfine4[pwl] = wfine4
alter @vfine3[pwl] = wfine3
alter @vfine2[pwl] = wfine2
alter @vfine1[pwl] = wfine1
alter @vfine0[pwl] = wfine0
alter @vvctrl[pwl] = wvctrl
let per = vector(nseg)
let tstop = nseg*seg
tran 1p $&tstop 0 10p
* period of each segment over 25 cycles after the settling time
let j = 0
while j < nseg
  let ts = j*seg + settle
  meas tran tw trig v(osc) val=0.9 rise=1 td=$&ts targ v(osc) val=0.9 rise=26 td=$&ts
  let per[j] = tw/25
  let j = j + 1
end
setplot const
let f = 1/per

* steps are f(c) - f(c+1) in khz, the mean of the forward and backward pass
let b = 0
let stepmax = 0
let errmax = 0
let repmax = 0
while b < 2
  let o = b*nper
  let bn = bandmim[b]
  let s0 = (f[o+10] - f[o+11] + f[o+15] - f[o+14])/2e3
  let s1 = (f[o+11] - f[o+12] + f[o+14] - f[o+13])/2e3
  let e0 = s0/s1 - 1
  if bn = 1
    echo "fine_step_khz_band1_code0 = $&s0"
    echo "fine_step_khz_band1_code1 = $&s1"
    echo "carry_error_lsb_band1_code0 = $&e0"
  else
    echo "fine_step_khz_band2_code0 = $&s0"
    echo "fine_step_khz_band2_code1 = $&s1"
    echo "carry_error_lsb_band2_code0 = $&e0"
  end
  if s0 > stepmax
    let stepmax = s0
  end
  if s1 > stepmax
    let stepmax = s1
  end
  let g = 0
  while g < 7
    let base = o + 16 + 8*g
    let c = gstart[g]
    let sa = (f[base] - f[base+1] + f[base+7] - f[base+6])/2e3
    let sb = (f[base+1] - f[base+2] + f[base+6] - f[base+5])/2e3
    let sc = (f[base+2] - f[base+3] + f[base+5] - f[base+4])/2e3
    let rep = abs(f[base+3] - f[base+4])/1e3
    let ca = c
    let cb = c + 1
    let cc = c + 2
    let err = 2*sb/(sa + sc) - 1
    if bn = 1
      echo "fine_step_khz_band1_code$&ca = $&sa"
      echo "fine_step_khz_band1_code$&cb = $&sb"
      echo "fine_step_khz_band1_code$&cc = $&sc"
    else
      echo "fine_step_khz_band2_code$&ca = $&sa"
      echo "fine_step_khz_band2_code$&cb = $&sb"
      echo "fine_step_khz_band2_code$&cc = $&sc"
    end
    if g < 6
      if bn = 1
        echo "carry_error_lsb_band1_code$&cb = $&err"
      else
        echo "carry_error_lsb_band2_code$&cb = $&err"
      end
      if abs(err) > errmax
        let errmax = abs(err)
      end
    end
    if sa > stepmax
      let stepmax = sa
    end
    if sb > stepmax
      let stepmax = sb
    end
    if sc > stepmax
      let stepmax = sc
    end
    if rep > repmax
      let repmax = rep
    end
    let g = g + 1
  end

  * array average, reach from code 128 and the relative step there
  let f0 = (f[o+10] + f[o+15])/2
  let last = o + 16 + 8*6
  let f255 = (f[last+3] + f[last+4])/2
  let f253 = (f[last+1] + f[last+6])/2
  let g128 = o + 16 + 8*5
  let f128 = (f[g128+2] + f[g128+5])/2
  let g3 = o + 16
  let f3 = (f[g3+1] + f[g3+6])/2
  let lsb = (f0 - f255)/255e3
  let up = 100*(f3/f128 - 1)
  let down = 100*(1 - f253/f128)
  let rel = 100*(f[g128+1] - f[g128+2] + f[g128+6] - f[g128+5])/2/f128
  let fc = f128/1e9
  if bn = 1
    echo "fine_f128_ghz_band1 = $&fc"
    echo "fine_lsb_mean_khz_band1 = $&lsb"
    echo "fine_reach_up_pct_band1 = $&up"
    echo "fine_reach_down_pct_band1 = $&down"
    echo "fine_step_pct_at_128_band1 = $&rel"
  else
    echo "fine_f128_ghz_band2 = $&fc"
    echo "fine_lsb_mean_khz_band2 = $&lsb"
    echo "fine_reach_up_pct_band2 = $&up"
    echo "fine_reach_down_pct_band2 = $&down"
    echo "fine_step_pct_at_128_band2 = $&rel"
  end
  let b = b + 1
end
let fine_step_max_mhz = stepmax/1e3
let carry_error_max_lsb = errmax
let fine_repeat_max_khz = repmax
print fine_step_max_mhz carry_error_max_lsb fine_repeat_max_khz
.endc
.end
