.subckt khatune_core vdd vss ref rst_div rst_pfd hold en oen mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 p2 p1 p0 clk_out div wide hi lo
xcontrol vdd vss ref div rst_pfd hold en vctrl vc1 iring wide hi lo khatune_control
xoscillator vdd vss vctrl iring rst_div oen mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 p2 p1 p0 osc div clk_out khatune_oscillator
.ends khatune_core

* detector, pump, filter, window comparator and bias: the part that the settling run keeps on transistors
.subckt khatune_control vdd vss ref div rst_pfd hold en vctrl vc1 iring wide hi lo
xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias
xpfd vdd vss ref div rst_pfd up upb dn dnb wide pfd
xcp vdd vss up upb dn dnb icp_ref en cpout cp
xlpf vss cpout hold vmid vctrl vc1 lpf
xwincomp vdd vss vc1 vwin_lo vwin_hi icomp hi lo wincomp

* wires between blocks
cw_up up vss 3f $ detector to pump, both phases
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_cpout cpout vss 5f $ pump to filter
cw_vc1 vc1 vss 5f $ filter to window comparator
cw_icp icp_ref vss 5f $ bias lines run across the macro
cw_iring iring vss 5f
cw_icomp icomp vss 5f
cw_vmid vmid vss 5f
cw_vwin_lo vwin_lo vss 3f
cw_vwin_hi vwin_hi vss 3f
.ends khatune_control

* ring, divider and output buffer: the part that the settling run replaces by its fitted model
.subckt khatune_oscillator vdd vss vctrl iring rst_div oen mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 p2 p1 p0 osc div clk_out
xring vdd vss vctrl iring mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 osc ring
xdivider vdd vss osc p2 p1 p0 rst_div div divider
xoutbuf vdd vss osc oen clk_out outbuf

* wires between blocks
cw_osc osc vss 10f $ ring to divider and output buffer, about 100 um
cw_div div vss 5f $ divider to detector
cw_vctrl vctrl vss 10f $ filter to the three ring stages
.ends khatune_oscillator
