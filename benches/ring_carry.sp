ring phase error at the fine array's major carry and at a dither cell, each switched every reference cycle
.option method=trap
.include $ROOT/circuits/ring.spice
.include $ROOT/circuits/bias.spice

* supply, the ring's own bias block and the loads of osc
vdd vdd 0 {vdd}
vss vss 0 0
ven en vss {vdd}
xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias
cw_iring iring vss 5f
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

* band 1 mid 39, the loop's preset band. the mim and mid lines are set once,
* the fine and dither lines per run.
let m = 1
let d = 39
let w = 0*vector(2)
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

* one dither cell stays on throughout, as the logic holds it at a plain word
let w[1] = vsup
alter @vdith0[pwl] = w

* switching tables: high in odd slots (whigh) or in even ones (wlow), 100 ps
* source edges. both edges of pair j move by frac(0.618 j) ns, so each slot
* stays 10 ns long and the edges meet the ring at phases spread over its whole
* cycle. at a fixed 10 ns the ring would meet 30 edges within half a cycle,
* and the figure would follow whatever shifted that phase.
let nslot = 37
let wlow = 0*vector(4*nslot)
let whigh = 0*vector(4*nslot)
let k = 0
while k < nslot
  let j = floor(k/2)
  let tk = k*1e-8 + 1e-9*(0.6180339887*j - floor(0.6180339887*j))
  let wlow[4*k] = tk
  let wlow[4*k+1] = vsup*(k - 2*floor(k/2))
  let wlow[4*k+2] = tk + 1e-10
  let wlow[4*k+3] = vsup*(1 - k + 2*floor(k/2))
  let whigh[4*k] = tk
  let whigh[4*k+1] = vsup*(1 - k + 2*floor(k/2))
  let whigh[4*k+2] = tk + 1e-10
  let whigh[4*k+3] = vsup*(k - 2*floor(k/2))
  let k = k + 1
end
let wlow[1] = vsup
let whigh[1] = 0

* five runs, each from its own operating point: fine 127, fine 128, the two
* crossed every 10 ns (once a reference cycle), fine 127 with a second
* dither cell held on, and that cell toggled every 10 ns
let ta = 6e-8
let tb = 3.6e-7
let fwin = 0*vector(5)
save v(osc)
let c = 0
while c < 5
  setplot const
  let w[1] = 0
  let wzero = w
  let w[1] = vsup
  let wone = w
  let wh = wzero
  let wl = wone
  let wd = wzero
  if c = 1
    let wh = wone
    let wl = wzero
  end
  if c = 2
    let wh = whigh
    let wl = wlow
  end
  if c = 3
    let wd = wone
  end
  if c = 4
    let wd = whigh
  end
  alter @vfine7[pwl] = wh
  alter @vfine6[pwl] = wl
  alter @vfine5[pwl] = wl
  alter @vfine4[pwl] = wl
  alter @vfine3[pwl] = wl
  alter @vfine2[pwl] = wl
  alter @vfine1[pwl] = wl
  alter @vfine0[pwl] = wl
  alter @vdith1[pwl] = wd
  tran 1p $&tb 0 10p

* mean frequency over whole cycles from ta to tb
  meas tran t0 when v(osc)=0.9 rise=1 td=$&ta
  meas tran t10 when v(osc)=0.9 rise=11 td=$&ta
  let ncyc = floor(10*(tb - t0)/(t10 - t0)) - 10
  let nrise = ncyc + 1
  meas tran tn when v(osc)=0.9 rise=$&nrise td=$&ta
  let fwin[c] = ncyc/(tn - t0)
  destroy $curplot
  let c = c + 1
end

* a switching about every 10 ns shifts the ring's time by err each time, so
* the switched run's frequency falls short of the mean of its two held codes
* by err/10 ns. err > 0 means the switching slows the ring. the spur line
* repeats the estimate for the slowest beat next to the carry: crossings
* rising and falling between 0 and 1 a cycle every 64 reference cycles,
* fundamental 4/pi^2 of the rate, one sideband of narrow-band fm at 1.5625 mhz.
setplot const
let f127 = fwin[0]
let f128 = fwin[1]
let fx = fwin[2]
let fmean = (f127 + f128)/2
let f_ghz_fine127 = f127/1e9
let f_ghz_fine128 = f128/1e9
let f_ghz_crossing = fx/1e9
let carry_step_ps = 1e12*(1/f128 - 1/f127)
let carry_error_ps = 1e12*1e-8*(fmean - fx)/fmean
let carry_dev_hz = fmean*abs(carry_error_ps)*1e-12*1e8*4/(pi*pi)
let carry_spur_estimate_dbc = 20*log10(carry_dev_hz/(2*1.5625e6))
let fcell = fwin[3]
let fdither = fwin[4]
let fcellmean = (f127 + fcell)/2
let dither_cell_ps = 1e12*(1/fcell - 1/f127)
let dither_step_ps = 1e12*1e-8*(fcellmean - fdither)/fcellmean
print f_ghz_fine127 f_ghz_fine128 f_ghz_crossing carry_step_ps carry_error_ps carry_spur_estimate_dbc
print dither_cell_ps dither_step_ps
.endc
.end
