ring coarse range and fine steps near 1.2 and 0.9 ghz at a corner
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

* first run: each band at mid 0, 16, 32, 48 and 63
let nseg = 22
let smim = vector(nseg)
let smid = vector(nseg)
let sfine = vector(nseg)
let svc = vector(nseg)
compose mids values 0 16 32 48 63
let j = 0
while j < nseg
  let smim[j] = floor((j - 2)/5)
  let smid[j] = mids[j - 2 - 5*floor((j - 2)/5)]
  if j < 2
    let smim[j] = 0
    let smid[j] = 0
  end
  let sfine[j] = 128
  let svc[j] = 0.9
  let j = j + 1
end
let seg = 36n
let settle = 10n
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
let f_high_ghz = f[2]/1e9
let f_low_ghz = f[21]/1e9
print f_high_ghz f_low_ghz

* pick for each target the band whose centre is nearest, then the mid code by
* interpolating the period, which is close to linear in the mid code
compose targets values 1.2e9 0.9e9
let cmim = vector(2)
let cmid = vector(2)
let t = 0
while t < 2
  let best = 100
  let b = 0
  while b < 4
    let dist = abs(ln(f[2+5*b+2]/targets[t]))
    if dist < best
      let best = dist
      let cmim[t] = b
    end
    let b = b + 1
  end
  let o = 2 + 5*cmim[t]
  let ptar = 1/targets[t]
  let cmid[t] = 63
  if ptar < per[o]
    let cmid[t] = 0
  end
  let i = 0
  while i < 4
    if ptar >= per[o+i]
      if ptar < per[o+i+1]
        let cmid[t] = floor(mids[i] + (mids[i+1] - mids[i])*(ptar - per[o+i])/(per[o+i+1] - per[o+i]) + 0.5)
      end
    end
    let i = i + 1
  end
  let t = t + 1
end
let code_mim_1200 = cmim[0]
let code_mid_1200 = cmid[0]
let code_mim_900 = cmim[1]
let code_mid_900 = cmid[1]
print code_mim_1200 code_mid_1200 code_mim_900 code_mid_900

* second run: three settling segments, fine steps near 1.2 ghz run forward and
* back, then the reach from code 128 near 0.9 ghz
compose pat values 0 0 0 0 1 2 2 1 0 126 127 128 129 129 128 127 126 252 253 254 255 255 254 253 252
compose pat9 values 128 128 128 3 128 253 253 128 3
let n12 = 25
let nseg = 34
let smim = vector(nseg)
let smid = vector(nseg)
let sfine = vector(nseg)
let svc = vector(nseg)
let j = 0
while j < nseg
  let svc[j] = 0.9
  if j < n12
    let smim[j] = cmim[0]
    let smid[j] = cmid[0]
    let sfine[j] = pat[j]
  else
    let smim[j] = cmim[1]
    let smid[j] = cmid[1]
    let sfine[j] = pat9[j - n12]
  end
  let j = j + 1
end
let seg = 42n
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
let f_1200_ghz = (f[11] + f[14])/2e9
let fine_step_mhz_code0 = (f[3] - f[4] + f[8] - f[7])/2e6
let fine_step_mhz_code1 = (f[4] - f[5] + f[7] - f[6])/2e6
let fine_step_mhz_code127 = (f[10] - f[11] + f[15] - f[14])/2e6
let fine_step_mhz_code252 = (f[17] - f[18] + f[24] - f[23])/2e6
let fine_step_mhz_code253 = (f[18] - f[19] + f[23] - f[22])/2e6
let fine_step_max_mhz = fine_step_mhz_code0
if fine_step_mhz_code1 > fine_step_max_mhz
  let fine_step_max_mhz = fine_step_mhz_code1
end
if fine_step_mhz_code127 > fine_step_max_mhz
  let fine_step_max_mhz = fine_step_mhz_code127
end
if fine_step_mhz_code252 > fine_step_max_mhz
  let fine_step_max_mhz = fine_step_mhz_code252
end
if fine_step_mhz_code253 > fine_step_max_mhz
  let fine_step_max_mhz = fine_step_mhz_code253
end
print f_1200_ghz fine_step_mhz_code0 fine_step_mhz_code1 fine_step_mhz_code127 fine_step_mhz_code252 fine_step_mhz_code253 fine_step_max_mhz
let f128 = (f[27] + f[29] + f[32])/3
let f_900_ghz = f128/1e9
let fine_reach_up_pct_900 = 100*((f[28] + f[33])/2/f128 - 1)
let fine_reach_down_pct_900 = 100*(1 - (f[30] + f[31])/2/f128)
print f_900_ghz fine_reach_up_pct_900 fine_reach_down_pct_900
.endc
.end
