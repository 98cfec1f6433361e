* code lines from the logic through kit buffers, as the core's flops drive them
* the control scripts rewrite the sources; every line starts low
vmim1 dmim1 vss pwl(0 0)
xbmim1 dmim1 vss vss vdd vdd mim1 sky130_fd_sc_hd__buf_2
vmim0 dmim0 vss pwl(0 0)
xbmim0 dmim0 vss vss vdd vdd mim0 sky130_fd_sc_hd__buf_2
vmid5 dmid5 vss pwl(0 0)
xbmid5 dmid5 vss vss vdd vdd mid5 sky130_fd_sc_hd__buf_2
vmid4 dmid4 vss pwl(0 0)
xbmid4 dmid4 vss vss vdd vdd mid4 sky130_fd_sc_hd__buf_2
vmid3 dmid3 vss pwl(0 0)
xbmid3 dmid3 vss vss vdd vdd mid3 sky130_fd_sc_hd__buf_2
vmid2 dmid2 vss pwl(0 0)
xbmid2 dmid2 vss vss vdd vdd mid2 sky130_fd_sc_hd__buf_2
vmid1 dmid1 vss pwl(0 0)
xbmid1 dmid1 vss vss vdd vdd mid1 sky130_fd_sc_hd__buf_2
vmid0 dmid0 vss pwl(0 0)
xbmid0 dmid0 vss vss vdd vdd mid0 sky130_fd_sc_hd__buf_2
vfine7 dfine7 vss pwl(0 0)
xbfine7 dfine7 vss vss vdd vdd fine7 sky130_fd_sc_hd__buf_2
vfine6 dfine6 vss pwl(0 0)
xbfine6 dfine6 vss vss vdd vdd fine6 sky130_fd_sc_hd__buf_2
vfine5 dfine5 vss pwl(0 0)
xbfine5 dfine5 vss vss vdd vdd fine5 sky130_fd_sc_hd__buf_2
vfine4 dfine4 vss pwl(0 0)
xbfine4 dfine4 vss vss vdd vdd fine4 sky130_fd_sc_hd__buf_2
vfine3 dfine3 vss pwl(0 0)
xbfine3 dfine3 vss vss vdd vdd fine3 sky130_fd_sc_hd__buf_2
vfine2 dfine2 vss pwl(0 0)
xbfine2 dfine2 vss vss vdd vdd fine2 sky130_fd_sc_hd__buf_2
vfine1 dfine1 vss pwl(0 0)
xbfine1 dfine1 vss vss vdd vdd fine1 sky130_fd_sc_hd__buf_2
vfine0 dfine0 vss pwl(0 0)
xbfine0 dfine0 vss vss vdd vdd fine0 sky130_fd_sc_hd__buf_2
vdith2 ddith2 vss pwl(0 0)
xbdith2 ddith2 vss vss vdd vdd dith2 sky130_fd_sc_hd__buf_2
vdith1 ddith1 vss pwl(0 0)
xbdith1 ddith1 vss vss vdd vdd dith1 sky130_fd_sc_hd__buf_2
vdith0 ddith0 vss pwl(0 0)
xbdith0 ddith0 vss vss vdd vdd dith0 sky130_fd_sc_hd__buf_2
