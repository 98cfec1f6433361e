bias start-up from supply ramps and from en
.include $ROOT/circuits/bias.spice

* fast ramp: supply over 1 us, en falls at 6 us and rises at 10 us
vsup vdd 0 pwl(0 0 1u {vdd})
vload vdd vddl 0
ven enin 0 pulse({vdd} 0 6u 100p 100p 4u 200u)
xbuf enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbias vdd 0 en icp_ref iring icomp vmid vwin_lo vwin_hi bias

* receiving diodes, the comparator's own size on icomp
vmicp dicp icp_ref 0
xdicp dicp dicp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmring dring iring 0
xdring dring dring vddl vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vmcomp dcomp icomp 0
xdcomp dcomp dcomp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cmid vmid 0 10f

* slow ramp: supply over 100 us with en tied high
vslow vdds 0 pwl(0 0 100u {vdd})
xbufs vdds 0 0 vdds vdds ens sky130_fd_sc_hd__buf_1
xslow vdds 0 ens icp_refs irings icomps vmids vwin_los vwin_his bias
vmicps dicps icp_refs 0
xdicps dicps dicps vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmrings drings irings 0
xdrings drings drings vdds vdds sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdcomps icomps icomps vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.option method=trap
.control
save all @m.xbias.xmnkick.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmoicp.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xmoring.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmocomp.msky130_fd_pr__nfet_01v8[id]
tran 1n 120u 0 2n
let icp = i(vmicp)*1e6
let ring = i(vmring)*1e6
let comp = i(vmcomp)*1e6
let slow = i(vmicps)*1e6
let slow_ring = i(vmrings)*1e6
let kick = @m.xbias.xmnkick.msky130_fd_pr__nfet_01v8[id]*1e9
let drain_icp = @m.xbias.xmoicp.msky130_fd_pr__nfet_01v8[id]*1e9
let drain_ring = @m.xbias.xmoring.msky130_fd_pr__nfet_01v8[id]*1e9
let drain_comp = @m.xbias.xmocomp.msky130_fd_pr__nfet_01v8[id]*1e9

* settled currents before en falls
meas tran icp_ref_ua find icp at=5.5u
meas tran iring_ua find ring at=5.5u
meas tran icomp_ua find comp at=5.5u

* 1 us supply ramp, from its start to 90 %
let target = 0.9*icp_ref_ua
meas tran t_ramp when icp=$&target rise=1
let ramp_start_us = t_ramp*1e6
echo ramp_start_us = $&ramp_start_us

* en low: drain currents of the output mirrors
meas tran icp_ref_off_na find drain_icp at=9.9u
meas tran iring_off_na find drain_ring at=9.9u
meas tran icomp_off_na find drain_comp at=9.9u
let target = 0.1*icp_ref_ua
meas tran t_off when icp=$&target fall=1 from=6u
let en_off_ns = (t_off - 6u)*1e9
echo en_off_ns = $&en_off_ns

* en rising, to 90 %
let target = 0.9*icp_ref_ua
meas tran t_on when icp=$&target rise=1 from=10u
let en_start_ns = (t_on - 10u)*1e9
echo en_start_ns = $&en_start_ns

* the ring current has its own generator, started after the core
let target = 0.9*iring_ua
meas tran t_ring_ramp when ring=$&target rise=1
let ring_ramp_start_us = t_ring_ramp*1e6
echo ring_ramp_start_us = $&ring_ramp_start_us
let target = 0.1*iring_ua
meas tran t_ring_off when ring=$&target fall=1 from=6u
let ring_en_off_ns = (t_ring_off - 6u)*1e9
echo ring_en_off_ns = $&ring_en_off_ns
let target = 0.9*iring_ua
meas tran t_ring_on when ring=$&target rise=1 from=10u
let ring_en_start_ns = (t_ring_on - 10u)*1e9
echo ring_en_start_ns = $&ring_en_start_ns

* kick device once started
meas tran kick_na avg kick from=5u to=5.9u
meas tran kick_late_na avg kick from=100u to=120u

* 100 us supply ramp, from its start to 90 % of the settled current
meas tran slow_settled_ua find slow at=119u
let target = 0.9*slow_settled_ua
meas tran t_slow when slow=$&target rise=1
let slow_ramp_start_us = t_slow*1e6
echo slow_ramp_start_us = $&slow_ramp_start_us
meas tran slow_vdd_at_start find v(vdds) when slow=$&target rise=1
meas tran slow_ring_settled_ua find slow_ring at=119u
let target = 0.9*slow_ring_settled_ua
meas tran t_slow_ring when slow_ring=$&target rise=1
let slow_ring_ramp_start_us = t_slow_ring*1e6
echo slow_ring_ramp_start_us = $&slow_ring_ramp_start_us

* power, loads included and not
meas tran i_supply avg i(vsup) from=5u to=5.9u
meas tran i_load avg i(vload) from=5u to=5.9u
meas tran i_supply_off avg i(vsup) from=9u to=9.9u
meas tran top find v(vdd) at=5.5u
let power_mw = -i_supply*top*1e3
let own_power_mw = -(i_supply + i_load)*top*1e3
let power_off_mw = -i_supply_off*top*1e3
echo power_mw = $&power_mw
echo own_power_mw = $&own_power_mw
echo power_off_mw = $&power_off_mw
.endc
.end
