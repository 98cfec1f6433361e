cosim smoke of the divider modulus and fine array modulators

vdd vdd 0 {vdd}
vss vss 0 0

* reference and loop close through kit drivers
vref ref_in vss pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vstart start_in vss pwl(0 0 53n 0 53.1n {vdd})
xref ref_in vss vss vdd vdd ref sky130_fd_sc_hd__buf_1
xstart start_in vss vss vdd vdd start sky130_fd_sc_hd__buf_1
cw_ref ref vss 3f $ reference to both modulators
cw_start start vss 1f $ local

* into the event domain
asense [ref start] [ref_d start_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* rtl in the loop: n = 10 + 512/65536, fine word 128 + 2/256
* libvvp runs one simulation a process, so both uses share one d_cosim through modulators_cosim.
* ngspice lowers the case of sim_args, so the image name and plusargs stay lower case.
amodulators [ref_d start_d] [p2_d p1_d p0_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d dith2_d dith1_d dith0_d] rtl
.model rtl d_cosim simulation="ivlng" delay=100p
+ sim_args=["modulators.vvp" "+n_int=10" "+fraction=512" "+fine_word=32770"]

* back to the analog domain into kit loads
adrive [p2_d p1_d p0_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d dith2_d dith1_d dith0_d]
+ [p2_in p1_in p0_in fine7_in fine6_in fine5_in fine4_in fine3_in fine2_in fine1_in fine0_in dith2_in dith1_in dith0_in] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
xp2 p2_in vss vss vdd vdd p2 sky130_fd_sc_hd__buf_1
xp1 p1_in vss vss vdd vdd p1 sky130_fd_sc_hd__buf_1
xp0 p0_in vss vss vdd vdd p0 sky130_fd_sc_hd__buf_1
xfine7 fine7_in vss vss vdd vdd fine7 sky130_fd_sc_hd__buf_1
xfine6 fine6_in vss vss vdd vdd fine6 sky130_fd_sc_hd__buf_1
xfine5 fine5_in vss vss vdd vdd fine5 sky130_fd_sc_hd__buf_1
xfine4 fine4_in vss vss vdd vdd fine4 sky130_fd_sc_hd__buf_1
xfine3 fine3_in vss vss vdd vdd fine3 sky130_fd_sc_hd__buf_1
xfine2 fine2_in vss vss vdd vdd fine2 sky130_fd_sc_hd__buf_1
xfine1 fine1_in vss vss vdd vdd fine1 sky130_fd_sc_hd__buf_1
xfine0 fine0_in vss vss vdd vdd fine0 sky130_fd_sc_hd__buf_1
cw_p2 p2 vss 3f $ run to the divider
cw_p1 p1 vss 3f $ run to the divider
cw_p0 p0 vss 3f $ run to the divider
cw_fine7 fine7 vss 3f $ run to the ring
cw_fine6 fine6 vss 3f $ run to the ring
cw_fine5 fine5 vss 3f $ run to the ring
cw_fine4 fine4 vss 3f $ run to the ring
cw_fine3 fine3 vss 3f $ run to the ring
cw_fine2 fine2 vss 3f $ run to the ring
cw_fine1 fine1 vss 3f $ run to the ring
cw_fine0 fine0 vss 3f $ run to the ring
xdith2 dith2_in vss vss vdd vdd dith2 sky130_fd_sc_hd__buf_1
xdith1 dith1_in vss vss vdd vdd dith1 sky130_fd_sc_hd__buf_1
xdith0 dith0_in vss vss vdd vdd dith0 sky130_fd_sc_hd__buf_1
cw_dith2 dith2 vss 3f $ run to the ring
cw_dith1 dith1 vss 3f $ run to the ring
cw_dith0 dith0 vss 3f $ run to the ring

.option method=trap

.control
* compiled images go into the run folder, where ngspice runs
shell iverilog -g2012 -o modulators.vvp -s modulators_cosim $ROOT/tests/cosim/modulators_cosim.sv $ROOT/tests/cosim/divider_modulus_cosim.sv $ROOT/tests/cosim/fine_dither_cosim.sv $ROOT/rtl/mash11.sv $ROOT/rtl/divider_modulus.sv $ROOT/rtl/fine_dither.sv

tran 10n 4u 0 20p
rusage time

* one sample a reference period, on the rising edge
linearize v(vdd) v(p2) v(p1) v(p0) v(fine7) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(dith2) v(dith1) v(dith0)
let half = v(vdd) / 2
let modulus = 8 + 4 * (v(p2) gt half) + 2 * (v(p1) gt half) + (v(p0) gt half)
let code = 128 * (v(fine7) gt half) + 64 * (v(fine6) gt half) + 32 * (v(fine5) gt half) + 16 * (v(fine4) gt half)
let code = code + 8 * (v(fine3) gt half) + 4 * (v(fine2) gt half) + 2 * (v(fine1) gt half) + (v(fine0) gt half)
* the array holds code - 1 and the dither cells add mash + 1
let code = code + (v(dith2) gt half) + (v(dith1) gt half) + (v(dith0) gt half)

* held before the loop-close edge
let n_before_start = modulus[4]
let fine_before_start = code[4]
print n_before_start fine_before_start

* three whole cycles of the 1/128 fraction after start
let n_window = modulus[8,391]
let fine_window = code[8,391]
let periods = length(n_window)
let n_mean = mean(n_window)
let p_min = vecmin(n_window) - 8
let p_max = vecmax(n_window) - 8
let fine_mean = mean(fine_window)
let fine_min = vecmin(fine_window)
let fine_max = vecmax(fine_window)
let fine_outside = length(fine_window) * mean((fine_window lt 127) + (fine_window gt 130))
print periods n_mean p_min p_max fine_mean fine_min fine_max fine_outside
.endc
.end
