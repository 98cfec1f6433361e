.subckt cp vdd vss up upb dn dnb icp_ref en out

* pmos reference and source
xmp_ref icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ unit at 10u, w/l=16 stays saturated with 0.26 v at vmid + 0.45 and ss, l=6 for output resistance
xmp_src psrc icp_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 nf=4 m=10 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ ten units for 100u
xmp_out out upb psrc vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt trips near 0.5 v as the nmos switches trip 0.5 v below vdd, 5 um holds the drop near 0.1 v
xmp_dum dummy up psrc vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as the out switch

* nmos reference and sink
xmp_mir nb icp_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=94.56 l=6 nf=4 ad=13.71 as=20.57 pd=95.72 ps=143.58 $ unit less 1.5 percent, its vsd is 0.35 v above the diode's
xmn_ref nb nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit at 10u, w/l=4 for headroom at vmid - 0.45, l=6 for output resistance, one finger as the sink
xmn_snk nsnk nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 nf=1 m=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ ten units for 100u, single fingers keep the locked offset of the narrower sink
xmn_out out dn nsnk vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ its drop keeps the sink below 0.9 v vds at high out
xmn_dum dummy dnb nsnk vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the out switch

* dummy buffer, nmos half
xmn_in1 na out ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt pair covers out from about 0.7 v up
xmn_in2 dummy dummy ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmn_in1
xmp_ld1 na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror load
xmp_ld2 dummy na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror load
xmn_tl ntail nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ five units of w/l, about 50u

* dummy buffer, pmos half
xmp_in1 pa out ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ own well, covers out from about 1.05 v down
xmp_in2 dummy dummy ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xmp_in1
xmn_ld1 pa pa vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
xmn_ld2 dummy pa vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
xmp_tl ptail icp_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ five units of w/l, about 50u
xcap_dum dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1p, holds the dummy through a one-sided pulse

* enable
xmp_en icp_ref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gates to vdd, beats the 10u sink
xmp_enb enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmn_enb enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmn_off nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the sink gates low when disabled

* wire estimates
cw_out out vss 5f $ to the filter across the block
cw_icp_ref icp_ref vss 5f $ from the bias block
cw_up up vss 3f $ from the detector
cw_upb upb vss 3f $ from the detector
cw_dn dn vss 3f $ from the detector
cw_dnb dnb vss 3f $ from the detector
cw_en en vss 2f $ enable line
cw_dummy dummy vss 1f $ local
cw_nb nb vss 4f $ across the sink row
cw_psrc psrc vss 15f $ across the ten source units
cw_nsnk nsnk vss 8f $ across the ten sink units
.ends
