ring tuning curve: bands, mid steps and vctrl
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

* first run: vctrl at a mid code near 1 ghz after two settling segments, then the
* band ends and centres at vctrl = vdd/2
compose smim values 1 1 1 1 1 1 1 1 0 0 0 1 1 1 2 2 2 3 3 3
compose smid values 45 45 45 45 45 45 45 45 0 32 63 0 32 63 0 32 63 0 32 63
compose sfine values 128 128 128 128 128 128 128 128 128 128 128 128 128 128 128 128 128 128 128 128
compose svc values 0.9 0.9 0.45 0.675 0.9 1.125 1.35 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9
let seg = 45n
let settle = 20n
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
* period of each segment over 12 cycles after the settling time
let j = 0
while j < nseg
  let ts = j*seg + settle
  meas tran tw trig v(osc) val=0.9 rise=1 td=$&ts targ v(osc) val=0.9 rise=13 td=$&ts
  let per[j] = tw/12
  let j = j + 1
end
* power and duty at band 1 mid 45, vctrl = vdd/2
let ts = 4*seg + settle
let te = ts + 12*per[4]
meas tran isup avg i(vdd) from=$&ts to=$&te
meas tran trise when v(osc)=0.9 rise=1 td=$&ts
meas tran tfall when v(osc)=0.9 fall=1 td=$&trise
let ring_power_mw = -1000*isup*vsup
let duty_pct = 100*(tfall - trise)/per[4]
print ring_power_mw duty_pct
setplot const
let f = 1/per
let fg = f/1e9

* band ends and centres
* names end in the band number, mid code or vctrl in mv
let b = 0
while b < 4
  let flo = fg[8+3*b+2]
  let fmid = fg[8+3*b+1]
  let fhi = fg[8+3*b]
  let span = 100*(fhi - flo)/fmid
  echo "f_ghz_mid63_band$&b = $&flo"
  echo "f_ghz_mid32_band$&b = $&fmid"
  echo "f_ghz_mid0_band$&b = $&fhi"
  echo "span_pct_band$&b = $&span"
  let b = b + 1
end
let f_high_ghz = fg[8]
let f_low_ghz = fg[19]
print f_high_ghz f_low_ghz

* centre step and overlap from band b to band b+1
let b = 0
while b < 3
  let sep = 100*(fg[8+3*b+1]/fg[8+3*b+4] - 1)
  let ovl = 100*(1 - fg[8+3*b+2]/fg[8+3*b+3])
  echo "centre_step_pct_band$&b = $&sep"
  echo "overlap_pct_band$&b = $&ovl"
  let b = b + 1
end

* vctrl at band 1 mid 45
let k = 0
while k < 5
  let mv = 1000*svc[2+k]
  let fv = fg[2+k]
  echo "f_ghz_vctrl_mv$&mv = $&fv"
  let k = k + 1
end
let kvco_mhz_per_v = (f[6] - f[2])/0.9/1e6
let kvco_pct_per_v = 100*(f[6] - f[2])/0.9/f[4]
let kvco_low_pct_per_v = 100*(f[4] - f[2])/0.45/f[4]
let kvco_high_pct_per_v = 100*(f[6] - f[4])/0.45/f[4]
let f_kvco_centre_ghz = fg[4]
let kvco_repeat_ppm = 1e6*(f[7] - f[4])/f[4]
print f_kvco_centre_ghz kvco_mhz_per_v kvco_pct_per_v kvco_low_pct_per_v kvco_high_pct_per_v kvco_repeat_ppm
let kvco_rel = kvco_pct_per_v/100
let fkv = f

* second run: every mid code on the bands that hold 0.9 to 1.2 ghz
* two settling segments come first
let nm = 128
let smim = vector(nm + 2)
let smid = vector(nm + 2)
let sfine = vector(nm + 2)
let svc = vector(nm + 2)
let j = 0
while j < nm + 2
  let smim[j] = 1 + floor((j - 2)/64)
  let smid[j] = j - 2 - 64*floor((j - 2)/64)
  if j < 2
    let smim[j] = 1
    let smid[j] = 0
  end
  let sfine[j] = 128
  let svc[j] = 0.9
  let j = j + 1
end
let seg = 24n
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
* period of each segment over 10 cycles after the settling time
let j = 0
while j < nseg
  let ts = j*seg + settle
  meas tran tw trig v(osc) val=0.9 rise=1 td=$&ts targ v(osc) val=0.9 rise=11 td=$&ts
  let per[j] = tw/10
  let j = j + 1
end
setplot const
let f = 1/per
let fg = f/1e9
let j = 0
let nonmono = 0
let stepmin = 100
let stepmax = 0
let covmin = 100
while j < nm
  let band = smim[j+2]
  let code = smid[j+2]
  let fj = fg[j+2]
  if band = 1
    echo "f_ghz_band1_mid$&code = $&fj"
  else
    echo "f_ghz_band2_mid$&code = $&fj"
  end
  if code > 0
    let st = 100*(f[j+1] - f[j+2])/f[j+2]
    if st <= 0
      let nonmono = nonmono + 1
    end
    if fg[j+2] >= 0.9
      if fg[j+1] <= 1.2
        if st < stepmin
          let stepmin = st
        end
        if st > stepmax
          let stepmax = st
        end
        let cov = 0.9*kvco_rel*100/st
        if cov < covmin
          let covmin = cov
        end
      end
    end
  end
  let j = j + 1
end
let mid_step_min_pct = stepmin
let mid_step_max_pct = stepmax
let mid_nonmonotonic_steps = nonmono
let vctrl_range_in_mid_steps_min = covmin
print mid_step_min_pct mid_step_max_pct mid_nonmonotonic_steps vctrl_range_in_mid_steps_min
.endc
.end
