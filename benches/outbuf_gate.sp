outbuf gate against en at 1.2 GHz, en toggled at every phase of osc
.include $ROOT/circuits/outbuf.spice
.include $ROOT/circuits/divider.spice
.param tclk=833.3333p width=0.52 start=0.1n
.csparam tclk={tclk}
.csparam start={start}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ring output, 167 ps edges through kit inverters sized like the ring's own output stage
* the high fraction at osc is trimmed to the drawn ring's, 52 %, before the main run
vosc osc_gen 0 pulse(0 {vdd} {start} 167p 167p {width*tclk-167p} {tclk})
rosc osc_gen osc_src 100
xosc1 osc_src vss vss vdd vdd osc_mid sky130_fd_sc_hd__inv_2
xosc2 osc_mid vss vss vdd vdd osc sky130_fd_sc_hd__inv_4
cw_osc osc vss 10f

* the divider on osc, counting by 10 as in lock
xdivider vdd vss osc vss vdd vss vss div divider
cw_div div vss 5f

* enable from logic
* en rises eight periods after osc starts and then toggles with 7.02 periods high and 7.02 low; every cycle of
* 14.04 periods moves both edges by 0.04 of a period against osc, so 25 cycles put a rising and a falling edge
* at 50 phases, 0.02 of a period apart
ven en_gen 0 pwl(0 0 50p {vdd} {7.02*tclk} {vdd} {7.02*tclk+50p} 0 {14.04*tclk} 0) r=0 td={start+8*tclk}
ren en_gen en_src 1k
xen en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_1

* the gate starts open, so it must shut on the low en before the first rise
xbuf vdd vss osc en clk_out outbuf
.ic v(xbuf.en_gate)=1.7 v(xbuf.sample)=1.7

* clock tree input and wire
xtree clk_out vss vss vdd vdd tree sky130_fd_sc_hd__clkbuf_16
cload clk_out vss 100f

.option method=trap abstol=1e-10
.control
let tcv = tclk
let cycle = 14.04*tcv
let first = start + 8*tcv
let cycles = 25
let tmeas = start + 4*tcv

* trim of the pulse width for the high fraction at osc
tran 5p $&first
let vh = v(vdd)[0]/2
meas tran trise when v(osc)=$&vh rise=1 td=$&tmeas
meas tran tfall when v(osc)=$&vh fall=1 td=$&trise
meas tran tnext when v(osc)=$&vh rise=1 td=$&tfall
let trimmed = 0.52 + 0.52 - (tfall - trise)/(tnext - trise)
alterparam width = $&trimmed
reset

let tstop = first + cycles*cycle
tran 5p $&tstop
let vh = v(vdd)[0]/2
meas tran trise when v(osc)=$&vh rise=1 td=$&tmeas
meas tran tfall when v(osc)=$&vh fall=1 td=$&trise
meas tran tnext when v(osc)=$&vh rise=1 td=$&tfall
let osc_high_pct = 100*(tfall - trise)/(tnext - trise)

* rising crossings of clk_out at 20, 50 and 80 percent, each at the later of its two points
let npts = length(time)
let nm1 = npts - 1
let nm2 = npts - 2
let after = time[1,$&nm1]
let above = v(clk_out) gt 0.4*vh
let rise_low = (above[1,$&nm1] - above[0,$&nm2]) gt 0.5
let above = v(clk_out) gt vh
let rise_mid = (above[1,$&nm1] - above[0,$&nm2]) gt 0.5
let above = v(clk_out) gt 1.6*vh
let rise_high = (above[1,$&nm1] - above[0,$&nm2]) gt 0.5
let runts = floor((mean(rise_low) - mean(rise_high))*nm1 + 0.5)

* windows: en low for four periods or more, en high for four periods or more, and the start before en first rises
let place = (after - first)/cycle
let count = floor(place)
let phase = (place - count)*14.04
let counted = (count ge 0)*(count lt cycles)
let window_off = counted*(phase ge 11.02) + (after gt tmeas)*(after lt first)
let window_on = counted*(phase ge 4)*(phase lt 7.02)
let shut_edges = floor(mean(rise_low*window_off)*nm1 + 0.5)

* every open window of 3.02 periods must hold three clk_out edges at least
let open_short = 0
let k = 0
while k < cycles
  let edges = floor(mean(rise_mid*window_on*(count eq k))*nm1 + 0.5)
  if edges < 3
    let open_short = open_short + 1
  end
  let k = k + 1
end

* shortest high and low pulse at 50 percent, in periods
let pulses = floor(mean(rise_mid)*nm1 + 0.5)
let min_high = 1
let min_low = 1
let k = 1
while k < pulses
  meas tran tr when v(clk_out)=$&vh rise=$&k
  meas tran tf when v(clk_out)=$&vh fall=1 td=$&tr
  meas tran trn when v(clk_out)=$&vh rise=1 td=$&tf
  let high = (tf - tr)/tcv
  let low = (trn - tf)/tcv
  if high < min_high
    let min_high = high
  end
  if low < min_low
    let min_low = low
  end
  let k = k + 1
end

echo osc_high_pct = $&osc_high_pct
echo pulses = $&pulses
echo shut_edges = $&shut_edges
echo open_short = $&open_short
echo runts = $&runts
echo min_high_periods = $&min_high
echo min_low_periods = $&min_low
.endc
.end
