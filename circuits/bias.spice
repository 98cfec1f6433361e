.subckt bias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi

* enable
xmninv enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum
xmpinv enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter, minimum
xmnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds vbn at ground when off, long for low leakage

* beta multiplier
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt for headroom at 1.71 v, l=2 for output resistance
xmpm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xmpd
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two 5 ua unit fingers, l=4 holds the mirrors to 1.5 % over the pin range
xmnk vbp vbn vr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ four times xmnd, sets the loop gain of the multiplier
xrk vr vss vss sky130_fd_pr__res_high_po w=1.41 l=38.35 $ 9.1 kohm, 10 ua per branch at tt and 27 c

* start-up
* the kick device injects into vbn while vbp is high and vbn low. once running,
* vbp - vbn is about 0.3 v, below its threshold with body effect, so it carries
* only leakage (2 na at ff, 125 c, 1.89 v).
xmnkick vs vbp vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to cut the leakage once started
xmnsw vdd en vs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the start path when off

* ring current
* the follower holds the sense device's vgs, taken at the core's current, across
* an n+ diffusion resistor. the vgs falls about 0.37 mv/k and the resistor rises
* 1400 ppm/k, so iring falls about 1900 ppm/k against the ring's own speed-up
* when hot. fed from the core, the loop has no zero state and needs no start-up
* of its own.
xmpsense vfollow vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 5 ua, half of xmpd's w/l at four times its area
xmnsense vfollow vres vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2.5 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14 $ moderate inversion, wider would steepen the fall of iring
xmnfollow vpring vfollow vres vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt for headroom, vfollow reaches 1.33 v at ss, -40 c
xrring vres vss vss sky130_fd_pr__res_generic_nd w=1 l=452 $ 55 kohm, 10 ua at tt and 27 c, half the corner spread of res_high_po
xmpring vpring vpring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ takes the resistor current
xmpcopy vbring vpring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ twice xmpring, 20 ua
xmnring vbring vbring vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight fingers, as xmoring
xmnfoff vfollow enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the follower off when off
xmnroff vbring enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds vbring at ground when off

* ring current filter
* the pole sits outside the loop, since vctrl's current joins iring inside the ring.
xrfilt vbring vbgate vss sky130_fd_pr__res_high_po w=0.35 l=26 $ 26 kohm, with xcfilt and the gate a pole near 500 khz that settles within the 5 us bias wait
xcfilt vbgate vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pf, the resistor's own noise near the loop bandwidth falls as this grows at a fixed pole
xmngoff vbgate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds vbgate at ground when off

* outputs
xmoicp icp_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 ua, two unit fingers
xmoring iring vbgate vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 20 ua, mirrors xmnring through the filter, l=8 for its flicker
xmocomp icomp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua, one unit finger

* reference ladder
* thirty equal units: vwin_hi and vwin_lo sit one unit either side of vmid, which
* is vdd/30 or 60 mv at 1.8 v. the source resistance at vmid is 30 kohm.
xrl1 vdd l1 vss sky130_fd_pr__res_high_po w=1.41 l=16 $ 4 kohm unit, 15 ua through the ladder
xrl2 l1 l2 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl3 l2 l3 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl4 l3 l4 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl5 l4 l5 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl6 l5 l6 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl7 l6 l7 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl8 l7 l8 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl9 l8 l9 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl10 l9 l10 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl11 l10 l11 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl12 l11 l12 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl13 l12 l13 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl14 l13 vwin_hi vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl15 vwin_hi vmid vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl16 vmid vwin_lo vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl17 vwin_lo l17 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl18 l17 l18 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl19 l18 l19 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl20 l19 l20 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl21 l20 l21 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl22 l21 l22 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl23 l22 l23 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl24 l23 l24 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl25 l24 l25 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl26 l25 l26 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl27 l26 l27 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl28 l27 l28 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl29 l28 l29 vss sky130_fd_pr__res_high_po w=1.41 l=16
xrl30 l29 vss vss sky130_fd_pr__res_high_po w=1.41 l=16

* wire loads
cw_en en vss 3f $ from the logic
cw_icp_ref icp_ref vss 5f $ to the pump
cw_iring iring vss 5f $ to the ring
cw_icomp icomp vss 5f $ to the comparator
cw_vmid vmid vss 5f $ to the filter switches
cw_vwin_lo vwin_lo vss 4f $ to the comparator
cw_vwin_hi vwin_hi vss 4f $ to the comparator
cw_vbn vbn vss 2f $ across the mirror row
cw_vbring vbring vss 1f $ to xrfilt
.ends bias
