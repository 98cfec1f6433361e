ring run time at the loop's 20 ps step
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
* band 1 mid 45, fine 128, vctrl = vdd/2, 300 ns at a 20 ps maximum step; the cpu
* time per ns is the analysis time printed by rusage divided by sim_ns
op
let vdc = v(vdd)
setplot const
let vsup = op1.vdc
compose smim values 1 1
compose smid values 45 45
compose sfine values 128 128
compose svc values 0.9 0.9
let seg = 150n
let settle = 40n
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
let sim_ns = 300
rusage time
tran 1p 300n 0 20p
rusage time
* period of each segment over 100 cycles after the settling time
let j = 0
while j < nseg
  let ts = j*seg + settle
  meas tran tw trig v(osc) val=0.9 rise=1 td=$&ts targ v(osc) val=0.9 rise=101 td=$&ts
  let per[j] = tw/100
  let j = j + 1
end
setplot const
let f_step20p_ghz = 1/per[1]/1e9
print sim_ns f_step20p_ghz
.endc
.end
