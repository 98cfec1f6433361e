* ring, extracted by Magic
* a small ring in the extraction's own names for the stage map's tests: stage 1 holds 16 devices, stage 2
* 8, stage 3 6, the shared bias path 8 and the output 2
.subckt ring vdd vss vctrl iring mim1 mim0 mid0 fine0 osc
X0 vdd pbias xstage1_vp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10.25 m=28
X1 s1 s3 xstage1_vp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=72
X2 s1 s3 net_40_1_2_3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=15.3
X3 net_40_1_2_3 nbias vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=1 m=41
X4 vdd pbias xstage2_vp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10.25 m=28
X5 s2 s1 xstage2_vp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=72
X6 s2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=15.3
X7 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=72
X8 vss s2 s3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=15.3
X9 iring iring vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=2
X10 nbias iring vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=2 m=8
X11 nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=1 m=8
X12 pbias nbias vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=1 m=8
X13 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.4 m=8
X14 vfol vctrl vss vfol sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 m=4
X15 vdd net_171_825_12 vss sky130_fd_pr__res_high_po_0p35 l=4.88
X16 vfol net_171_825_12 vss sky130_fd_pr__res_high_po_0p35 l=4.88
X17 net_82_48_12_44 s2 net_82_48_12_44 vss sky130_fd_pr__nfet_01v8_lvt l=2 w=0.42
X18 net_82_48_12_44 mid0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X19 net_82_48_12_44 mid0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
X20 s3 xmim0s3_bottom sky130_fd_pr__cap_mim_m3_1 l=7.4 w=7.4
X21 xmim0s3_bottom mim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8
X22 s3 net_84_225_71_85 vss sky130_fd_pr__res_high_po_0p35 l=6.25
X23 net_84_225_71_85 xmim0s3_bottom vss sky130_fd_pr__res_high_po_0p35 l=6.25
X24 net_15_45_0_44 s1 net_15_45_0_44 vss sky130_fd_pr__nfet_01v8_lvt l=1.5 w=0.42
X25 net_15_45_0_44 lf0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X26 net_15_45_0_44 lf0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
X27 net_15_45_3_19 s1 net_15_45_3_19 vss sky130_fd_pr__nfet_01v8 l=0.38 w=0.42
X28 net_15_45_3_19 mim1 net_15_45_0_44 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X29 net_15_45_3_19 mim1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
X30 xdrivef0_mid fine0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84
X31 xdrivef0_mid fine0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68
X32 lf0 xdrivef0_mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
X33 lf0 xdrivef0_mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=9
X34 dummyf0 lf0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5.925 m=9
X35 dummyf0 lf0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.925 m=9
X36 oscb s2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
X37 oscb s2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
X38 osc oscb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4
X39 osc oscb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
C0 s1 vss 24.3f
C1 s2 s1 1.2f
C2 lf0 vss 0.5f
.ends
