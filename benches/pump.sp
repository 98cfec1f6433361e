charge pump static phase offset with the detector, and up/dn match over the control range
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/pfd.spice
.include $ROOT/circuits/cp.spice
.include $ROOT/circuits/lpf.spice

vdd vdd 0 {vdd}
vss vss 0 0

* reference and divider, the divider late by offset ps
.param offset=0
vref ref_src vss pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rref ref_src ref_pad 50
xbuf_ref ref_pad vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
vdiv div_src vss pulse(0 {vdd} {5n+offset*1p} 100p 100p 4.9n 10n)
rdiv div_src div_pad 50
xbuf_div div_pad vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* logic levels
vrst rst_src vss pwl(0 {vdd} 400p {vdd} 500p 0)
xbuf_rst rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_1
vhold hold_src vss pwl(0 {vdd} 400p {vdd} 500p 0)
xbuf_hold hold_src vss vss vdd vdd hold sky130_fd_sc_hd__buf_1
ven en_src vss {vdd}
xbuf_en en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_1

* detector and pump into the filter, which the hold leaves at vmid
xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias
xdring iring iring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ ring's input diode
xdcomp icomp icomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ comparator's input diode
xpfd vdd vss ref div rst up upb dn dnb wide pfd
xwide ref wide vdd vss vss vdd vdd wide_seen sky130_fd_sc_hd__dfrtp_1
xcp vdd vss up upb dn dnb icp_ref en out cp
* zero-volt current probe between pump and filter
vprobe out filter 0
cw_out filter vss 5f
xlpf vss filter hold vmid vctrl vc1 lpf
cw_vctrl vctrl vss 10f
cw_vc1 vc1 vss 5f

* a second pump with its own bias, held static for the match sweep
xbias_dc vdd vss en icp_dc iring_dc icomp_dc vmid_dc vwin_lo_dc vwin_hi_dc bias
xdring_dc iring_dc iring_dc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdcomp_dc icomp_dc icomp_dc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vup_dc up_level vss 0
vdn_dc dn_level vss 0
xup_dc up_level vss vss vdd vdd up_dc sky130_fd_sc_hd__buf_1
xupb_dc up_level vss vss vdd vdd upb_dc sky130_fd_sc_hd__inv_1
xdn_dc dn_level vss vss vdd vdd dn_dc sky130_fd_sc_hd__buf_1
xdnb_dc dn_level vss vss vdd vdd dnb_dc sky130_fd_sc_hd__inv_1
xcp_dc vdd vss up_dc upb_dc dn_dc dnb_dc icp_dc en out_dc cp
vforce out_dc vss {vdd/2}

.option method=trap
.control
op
let lowest = v(vmid_dc) - 0.45
let beyond = v(vmid_dc) + 0.6
set low = $&lowest
set high = $&beyond

* up alone, then dn alone, at vmid - 0.45, vmid and vmid + 0.45
* the sweep stops past its last point, which rounding would otherwise drop
alter vup_dc dc = {vdd}
dc vforce $low $high 0.45
let iup = i(vforce)
alter vup_dc dc = 0
alter vdn_dc dc = {vdd}
dc vforce $low $high 0.45
let idn = -i(vforce)
let mismatch = 200 * (dc1.iup - idn) / (dc1.iup + idn)
let icp = (dc1.iup[1] + idn[1]) / 2
set icp_mean = $&icp
let value = mismatch[0]
echo "mismatch_low_pct = $&value"
echo "mismatch_pct = $&value"
let value = mismatch[1]
echo "mismatch_mid_pct = $&value"
echo "mismatch_pct = $&value"
let value = mismatch[2]
echo "mismatch_high_pct = $&value"
echo "mismatch_pct = $&value"
let value = icp * 1e6
echo "icp_ua = $&value"

* net charge in the second reference cycle, at no offset
tran 5p 20n
meas tran charge integ i(vprobe) from=10n to=20n
set charge_first = $&charge

* the offset that the mean current would null, then a secant through both runs
let guess = -charge / $icp_mean * 1e12
set offset_guess = $&guess
alterparam offset = $offset_guess
reset
tran 5p 20n
meas tran charge integ i(vprobe) from=10n to=20n
let found = $offset_guess * $charge_first / ($charge_first - charge)

* the same offset at the detector's pins, whose buffers add their own skew
let half = v(vdd)[0] / 2
meas tran ref_edge when v(ref)=$&half rise=2
meas tran div_edge when v(div)=$&half rise=2
let value = found + (div_edge - ref_edge) * 1e12 - $offset_guess
echo "offset_ps = $&value"
let value = $charge_first * 1e15
echo "charge_at_zero_fc = $&value"
let value = charge * 1e15
echo "charge_at_guess_fc = $&value"
echo "guess_ps = $offset_guess"
.endc
.end
