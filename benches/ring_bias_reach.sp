ring reach with its bias block: fastest and slowest coarse codes at vctrl = vdd/2 and the fine word at mid
.option method=trap
.include $ROOT/circuits/ring.spice
.include $ROOT/circuits/bias.spice

* supply, ring bias and the loads of osc
vdd vdd 0 {vdd}
vss vss 0 0
ven en vss {vdd}
xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias
vicp icp_ref vss dc 0.9
vicomp icomp vss dc 0.9
xdiv osc vss vss vdd vdd divin sky130_fd_sc_hd__inv_2
xout osc vss vss vdd vdd outin sky130_fd_sc_hd__inv_1
cwire osc vss 10f

.include $ROOT/benches/include/code_drivers.spice
vvctrl vctrl vss dc {vdd/2}

xring vdd vss vctrl iring mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 osc ring

.control
op
let vdc = v(vdd)
setplot const
let vsup = op1.vdc

* fine word 128 as the logic holds it, array 127 and one dither cell, then the
* coarse code at 0 and at 255, each from its own operating point
let f = 0*vector(2)
let p = 0*vector(2)
let w = 0*vector(2)
let w[1] = vsup
alter @vfine6[pwl] = w
alter @vfine5[pwl] = w
alter @vfine4[pwl] = w
alter @vfine3[pwl] = w
alter @vfine2[pwl] = w
alter @vfine1[pwl] = w
alter @vfine0[pwl] = w
alter @vdith0[pwl] = w
let vhalf = vsup/2
save v(osc) i(vdd)
let c = 0
while c < 2
  setplot const
  let w[1] = vsup*c
  alter @vmim1[pwl] = w
  alter @vmim0[pwl] = w
  alter @vmid5[pwl] = w
  alter @vmid4[pwl] = w
  alter @vmid3[pwl] = w
  alter @vmid2[pwl] = w
  alter @vmid1[pwl] = w
  alter @vmid0[pwl] = w
  tran 1p 75n 0 10p
  meas tran t0 when v(osc)=$&vhalf rise=1 td=20n
  meas tran t1 when v(osc)=$&vhalf rise=21 td=20n
  let f[c] = 20/(t1 - t0)
  meas tran iavg avg i(vdd) from=$&t0 to=$&t1
  let p[c] = -1e3*vsup*iavg
  destroy $curplot
  let c = c + 1
end
setplot const
let f_fast_ghz = f[0]/1e9
let f_slow_ghz = f[1]/1e9
let p_fast_mw = p[0]
let p_slow_mw = p[1]
print f_fast_ghz f_slow_ghz p_fast_mw p_slow_mw
rusage time
.endc
.end
