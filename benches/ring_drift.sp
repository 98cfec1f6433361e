ring drift over temperature at a constant ring current
.option method=trap
.include $ROOT/circuits/ring.spice

* supply, ring bias and the loads of osc
vdd vdd 0 {vdd}
vss vss 0 0
iring iring vss pwl(0 20u)
xdiv osc vss vss vdd vdd divin sky130_fd_sc_hd__inv_2
xout osc vss vss vdd vdd outin sky130_fd_sc_hd__inv_1
cwire osc vss 10f

.include $ROOT/benches/include/code_drivers.spice
vvctrl vctrl vss pwl(0 0.9)

xring vdd vss vctrl iring mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 osc ring

.control
* two codes near 1.0 ghz, band 1 mid 45 and band 2 mid 6 (the one with the mim1
* part of the fine unit), each at 20 ua and 21 ua for the current sensitivity;
* two segments settle each band before it is measured
compose temps values -40 27 125
compose smim values 1 1 1 1 2 2 2 2
compose smid values 45 45 45 45 6 6 6 6
compose sirg values 20 20 20 21 21 21 21 20
let seg = 60n
let settle = 25n
let ft = vector(12)
let vsup = vector(1)
let ti = 0
foreach tc -40 27 125
  reset
  option temp=$tc
  op
  let vsup[0] = v(vdd)
  setplot const
  let sfine = 0*vector(8) + 128
  let svc = 0*vector(8) + 0.9
  let wir = vector(32)
  let j = 0
  while j < 8
    let jp = j - 1
    if j = 0
      let jp = 0
    end
    let wir[4*j] = j*seg
    let wir[4*j+1] = sirg[jp]*1e-6
    let wir[4*j+2] = j*seg + 100p
    let wir[4*j+3] = sirg[j]*1e-6
    let j = j + 1
  end
  alter @iring[pwl] = wir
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
  let ft[4*ti] = 1/per[2]
  let ft[4*ti+1] = 1/per[7]
  let ft[4*ti+2] = 1/per[3]
  let ft[4*ti+3] = 1/per[6]
  let ti = ti + 1
end

* frequency and current sensitivity s = dln f/dln i at each temperature; the
* ring current change that holds f at its 27 c value is -ln(f(t)/f(27))/s(t)
let ichg = vector(6)
let k = 0
while k < 3
  let fa = ft[4*k]/1e9
  let fb = ft[4*k+1]/1e9
  let sa = ln(ft[4*k+2]/ft[4*k])/ln(21/20)
  let sb = ln(ft[4*k+3]/ft[4*k+1])/ln(21/20)
  let da = 100*(ft[4*k]/ft[4] - 1)
  let db = 100*(ft[4*k+1]/ft[5] - 1)
  let ia = 100*(exp(-ln(ft[4*k]/ft[4])/sa) - 1)
  let ib = 100*(exp(-ln(ft[4*k+1]/ft[5])/sb) - 1)
  let ichg[2*k] = ia
  let ichg[2*k+1] = ib
  if k = 0
    echo "f_ghz_band1_tm40 = $&fa"
    echo "f_ghz_band2_tm40 = $&fb"
    echo "sens_band1_tm40 = $&sa"
    echo "sens_band2_tm40 = $&sb"
    echo "drift_pct_band1_tm40 = $&da"
    echo "drift_pct_band2_tm40 = $&db"
    echo "iring_change_pct_band1_tm40 = $&ia"
    echo "iring_change_pct_band2_tm40 = $&ib"
  end
  if k = 1
    echo "f_ghz_band1_t27 = $&fa"
    echo "f_ghz_band2_t27 = $&fb"
    echo "sens_band1_t27 = $&sa"
    echo "sens_band2_t27 = $&sb"
  end
  if k = 2
    echo "f_ghz_band1_t125 = $&fa"
    echo "f_ghz_band2_t125 = $&fb"
    echo "sens_band1_t125 = $&sa"
    echo "sens_band2_t125 = $&sb"
    echo "drift_pct_band1_t125 = $&da"
    echo "drift_pct_band2_t125 = $&db"
    echo "iring_change_pct_band1_t125 = $&ia"
    echo "iring_change_pct_band2_t125 = $&ib"
  end
  let k = k + 1
end

* linear tc of ring current that cancels the drift from -40 to 125 c
let iring_tc_ppm_per_k_band1 = 1e4*(ichg[4] - ichg[0])/165
let iring_tc_ppm_per_k_band2 = 1e4*(ichg[5] - ichg[1])/165
print iring_tc_ppm_per_k_band1 iring_tc_ppm_per_k_band2
.endc
.end
