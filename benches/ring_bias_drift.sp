ring drift and gain with its bias block, codes of the bands in use at vctrl = vdd/2 and one at vdd/2 +- 0.45 v
.option method=trap klu
.include $ROOT/circuits/ring.spice
.include $ROOT/circuits/bias.spice

* supply, bias block and the loads of osc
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
vvctrl vctrl vss pwl(0 0.9)

xring vdd vss vctrl iring mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 osc ring

.control
op
let vdc = v(vdd)
setplot const
let vsup = op1.vdc
let vhalf = vsup/2

* band 0 mid 20, mid 0 of bands 1 to 3 and mid 32 of bands 1 and 2 at vdd/2, then
* band 1 mid 32 at vdd/2 - 0.45 v and + 0.45 v. the temperature comes from the
* runner's --temp, because an option set here would not replace the header's
* .temp line.
let f = 0*vector(8)
compose cm values 0 1 2 3 1 2 1 1
compose cd values 20 0 0 0 32 32 32 32
let cv = 0*vector(8)
let cv[6] = -0.45
let cv[7] = 0.45
let b = 0
while b < 8
  setplot const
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
  let w[1] = vhalf + cv[b]
  alter @vvctrl[pwl] = w
  let m = cm[b]
  let d = cd[b]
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
  save v(osc)
  tran 1p 90n 0 10p
  meas tran t0 when v(osc)=$&vhalf rise=1 td=15n
  meas tran t1 when v(osc)=$&vhalf rise=26 td=15n
  let f[b] = 25/(t1 - t0)
  destroy $curplot
  let b = b + 1
end

setplot const
let band0_mid20_ghz = f[0]/1e9
let band1_mid0_ghz = f[1]/1e9
let band2_mid0_ghz = f[2]/1e9
let band3_mid0_ghz = f[3]/1e9
let band1_mid32_ghz = f[4]/1e9
let band2_mid32_ghz = f[5]/1e9
let kvco_pct_per_v = 100*(f[7] - f[6])/(0.9*f[4])
print band0_mid20_ghz band1_mid0_ghz band2_mid0_ghz band3_mid0_ghz band1_mid32_ghz band2_mid32_ghz kvco_pct_per_v
.endc
.end
