.subckt khatune_core vdd vss ref rst_div rst_pfd hold en oen mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 p2 p1 p0 clk_out div wide hi lo
xosc vdd vss rst_div hold en oen mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 p2 p1 p0 clk_out div cpout vc1 icp_ref icomp vwin_lo vwin_hi khatune_osc
xpfd vdd vss ref div rst_pfd up upb dn dnb wide pfd
xcp vdd vss up upb dn dnb icp_ref en cpout cp
xwincomp vdd vss vc1 vwin_lo vwin_hi icomp hi lo wincomp

* wires between blocks
cw_up up vss 3f $ detector to pump, both phases
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_cpout cpout vss 5f $ pump to filter
.ends khatune_core

* the oscillator side, which the code search runs with the filter held
.subckt khatune_osc vdd vss rst_div hold en oen mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 p2 p1 p0 clk_out div cpout vc1 icp_ref icomp vwin_lo vwin_hi
xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias
xring vdd vss vctrl iring mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 osc ring
xlpf vss cpout hold vmid vctrl vc1 lpf
xdivider vdd vss osc p2 p1 p0 rst_div div divider
xoutbuf vdd vss osc oen clk_out outbuf

* wires between blocks
cw_osc osc vss 10f $ ring to divider and output buffer, about 100 um
cw_div div vss 5f $ divider to detector
cw_vctrl vctrl vss 10f $ filter to the three ring stages
cw_vc1 vc1 vss 5f $ filter to window comparator
cw_icp icp_ref vss 5f $ bias lines run across the macro
cw_iring iring vss 5f
cw_icomp icomp vss 5f
cw_vmid vmid vss 5f
cw_vwin_lo vwin_lo vss 3f
cw_vwin_hi vwin_hi vss 3f
.ends khatune_osc
