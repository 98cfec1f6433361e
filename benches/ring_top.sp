ring top: the drawn ring alone at its fastest code with vctrl at vmid + 0.45 v
.option method=trap

* supply, and the 20 ua sink of the bias block as its own mirror (w=16 l=4 nf=4) from a reference diode
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd nref dc 20u
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmsink iring nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* osc drives the divider's input (a kit inv_2), the output buffer's input (inv_1) and 10 ff of wire
xdiv osc vss vss vdd vdd divin sky130_fd_sc_hd__inv_2
xout osc vss vss vdd vdd outin sky130_fd_sc_hd__inv_1
cwire osc vss 10f

* every code line held low through a kit buffer, so every bank unit is off
.include $ROOT/benches/include/code_drivers.spice

* control voltage through 1 kohm
vcontrol vcontrol vss dc {vdd/2 + 0.45}
rcontrol vcontrol vctrl 1k

xring vdd vss vctrl iring mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 osc ring

.control
set num_threads=1
save v(osc)
tran 10p 40n 0 10p
meas tran vhigh max v(osc) from=20n to=40n
meas tran vlow min v(osc) from=20n to=40n
let vhalf = (vhigh + vlow)/2
meas tran t0 when v(osc)=$&vhalf rise=1 td=20n
meas tran t1 when v(osc)=$&vhalf rise=21 td=20n
let f_high_ghz = 20/(t1 - t0)/1e9
print f_high_ghz
.endc
.end
