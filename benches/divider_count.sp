divider counting: every modulus, then a modulus that changes every count, at 1 and 1.75 GHz
* 1 GHz is the middle of the output range, where the loop runs it; 1.75 GHz lies above the ring's top at every
* corner but ff's fastest codes. The highest clock that still counts is divider_fmax's, so this deck stops at two runs.
.include $ROOT/circuits/divider.spice
.param tclk=1n

* supplies, the divider on its own source for power
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vss vss 0 0

* clock, 50 ps edges through kit inverters
vclk clk_gen 0 pulse(0 {vdd} 0.1n 50p 50p {tclk/2-50p} {tclk})
rclk clk_gen clk_src 100
xclk1 clk_src vss vss vdd vdd clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid vss vss vdd vdd clk sky130_fd_sc_hd__inv_4

* reset, released in the low half of the fifth clk period
vrst rst_gen 0 pwl(0 {vdd} {0.1n+4.5*tclk} {vdd} {0.15n+4.5*tclk} 0)
rrst rst_gen rst_src 1k
xrst rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_1

* modulus bits
* each change comes five clk periods after the div rising edge that the schedule expects
* (5 ns at 1 GHz); the first 24 counts step through 8 to 15, three counts each,
* the last 24 change the modulus every count
vp0 p0_gen 0 pwl(0 0
+ {0.1n+31.25*tclk} 0 {0.15n+31.25*tclk} {vdd}
+ {0.1n+57.25*tclk} {vdd} {0.15n+57.25*tclk} 0
+ {0.1n+86.25*tclk} 0 {0.15n+86.25*tclk} {vdd}
+ {0.1n+118.25*tclk} {vdd} {0.15n+118.25*tclk} 0
+ {0.1n+153.25*tclk} 0 {0.15n+153.25*tclk} {vdd}
+ {0.1n+191.25*tclk} {vdd} {0.15n+191.25*tclk} 0
+ {0.1n+232.25*tclk} 0 {0.15n+232.25*tclk} {vdd}
+ {0.1n+276.25*tclk} {vdd} {0.15n+276.25*tclk} 0
+ {0.1n+291.25*tclk} 0 {0.15n+291.25*tclk} {vdd}
+ {0.1n+301.25*tclk} {vdd} {0.15n+301.25*tclk} 0
+ {0.1n+330.25*tclk} 0 {0.15n+330.25*tclk} {vdd}
+ {0.1n+368.25*tclk} {vdd} {0.15n+368.25*tclk} 0
+ {0.1n+383.25*tclk} 0 {0.15n+383.25*tclk} {vdd}
+ {0.1n+406.25*tclk} {vdd} {0.15n+406.25*tclk} 0
+ {0.1n+441.25*tclk} 0 {0.15n+441.25*tclk} {vdd}
+ {0.1n+451.25*tclk} {vdd} {0.15n+451.25*tclk} 0
+ {0.1n+462.25*tclk} 0 {0.15n+462.25*tclk} {vdd}
+ {0.1n+492.25*tclk} {vdd} {0.15n+492.25*tclk} 0
+ {0.1n+533.25*tclk} 0 {0.15n+533.25*tclk} {vdd}
+ {0.1n+541.25*tclk} {vdd} {0.15n+541.25*tclk} 0)
vp1 p1_gen 0 pwl(0 0
+ {0.1n+57.25*tclk} 0 {0.15n+57.25*tclk} {vdd}
+ {0.1n+118.25*tclk} {vdd} {0.15n+118.25*tclk} 0
+ {0.1n+191.25*tclk} 0 {0.15n+191.25*tclk} {vdd}
+ {0.1n+291.25*tclk} {vdd} {0.15n+291.25*tclk} 0
+ {0.1n+322.25*tclk} 0 {0.15n+322.25*tclk} {vdd}
+ {0.1n+344.25*tclk} {vdd} {0.15n+344.25*tclk} 0
+ {0.1n+355.25*tclk} 0 {0.15n+355.25*tclk} {vdd}
+ {0.1n+368.25*tclk} {vdd} {0.15n+368.25*tclk} 0
+ {0.1n+383.25*tclk} 0 {0.15n+383.25*tclk} {vdd}
+ {0.1n+391.25*tclk} {vdd} {0.15n+391.25*tclk} 0
+ {0.1n+406.25*tclk} 0 {0.15n+406.25*tclk} {vdd}
+ {0.1n+415.25*tclk} {vdd} {0.15n+415.25*tclk} 0
+ {0.1n+429.25*tclk} 0 {0.15n+429.25*tclk} {vdd}
+ {0.1n+451.25*tclk} {vdd} {0.15n+451.25*tclk} 0
+ {0.1n+483.25*tclk} 0 {0.15n+483.25*tclk} {vdd}
+ {0.1n+492.25*tclk} {vdd} {0.15n+492.25*tclk} 0
+ {0.1n+507.25*tclk} 0 {0.15n+507.25*tclk} {vdd}
+ {0.1n+519.25*tclk} {vdd} {0.15n+519.25*tclk} 0
+ {0.1n+533.25*tclk} 0 {0.15n+533.25*tclk} {vdd})
vp2 p2_gen 0 pwl(0 0
+ {0.1n+118.25*tclk} 0 {0.15n+118.25*tclk} {vdd}
+ {0.1n+276.25*tclk} {vdd} {0.15n+276.25*tclk} 0
+ {0.1n+301.25*tclk} 0 {0.15n+301.25*tclk} {vdd}
+ {0.1n+310.25*tclk} {vdd} {0.15n+310.25*tclk} 0
+ {0.1n+322.25*tclk} 0 {0.15n+322.25*tclk} {vdd}
+ {0.1n+330.25*tclk} {vdd} {0.15n+330.25*tclk} 0
+ {0.1n+344.25*tclk} 0 {0.15n+344.25*tclk} {vdd}
+ {0.1n+368.25*tclk} {vdd} {0.15n+368.25*tclk} 0
+ {0.1n+383.25*tclk} 0 {0.15n+383.25*tclk} {vdd}
+ {0.1n+391.25*tclk} {vdd} {0.15n+391.25*tclk} 0
+ {0.1n+406.25*tclk} 0 {0.15n+406.25*tclk} {vdd}
+ {0.1n+429.25*tclk} {vdd} {0.15n+429.25*tclk} 0
+ {0.1n+462.25*tclk} 0 {0.15n+462.25*tclk} {vdd}
+ {0.1n+470.25*tclk} {vdd} {0.15n+470.25*tclk} 0
+ {0.1n+483.25*tclk} 0 {0.15n+483.25*tclk} {vdd}
+ {0.1n+519.25*tclk} {vdd} {0.15n+519.25*tclk} 0)
rp0 p0_gen p0_src 1k
xp0 p0_src vss vss vdd vdd p0 sky130_fd_sc_hd__buf_1
rp1 p1_gen p1_src 1k
xp1 p1_src vss vss vdd vdd p1 sky130_fd_sc_hd__buf_1
rp2 p2_gen p2_src 1k
xp2 p2_src vss vss vdd vdd p2 sky130_fd_sc_hd__buf_1

xdiv vdd_div vss clk p2 p1 p0 rst div divider

* pfd input and wire
xpfd div vss vdd vss vss vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cwire div vss 5f

* the default abstol of 1 pA stalls the step size at the kit buffer inputs
.option method=trap abstol=1e-10
.control
compose nseq values 8 8 8 9 9 9 10 10 10 11 11 11 12 12 12 13 13 13 14 14 14 15 15 15 10 9 12 8 14 11 13 15 8 15 9 14 12 10 11 8 13 9 15 12 14 8 11 10
let ncount = length(nseq)
let total = 0
let fi = 0
foreach tc 1n 0.5714n
  alterparam tclk = $tc
  reset
  let tcv = $tc
  let tstop = 0.1n + 560*tcv
  tran 20p $&tstop
  let vh = v(vdd)[0]/2

  * div rising edges
  let above = v(div) gt vh
  let npts = length(above)
  let nm1 = npts - 1
  let nm2 = npts - 2
  let rising = above[1,$&nm1] - above[0,$&nm2]
  let nedge = floor(mean(rising gt 0.5)*nm1 + 0.5)
  let nlast = ncount + 1
  if nedge < nlast
    let nlast = nedge
  end

  * each count against the modulus latched at its start
  let fails = ncount + 1 - nlast
  let k = 1
  let tprev = 0
  while k <= nlast
    meas tran tedge when v(div)=$&vh rise=$&k
    if k = 1
      let tfirst = tedge
    end
    if k > 1
      let km2 = k - 2
      let ratio = (tedge - tprev)/tcv
      if abs(ratio - nseq[$&km2]) > 0.25
        let fails = fails + 1
      end
    end
    if k = 7
      let tpow0 = tedge
    end
    if k = 10
      let tpow1 = tedge
    end
    let tprev = tedge
    let k = k + 1
  end
  let total = total + fails

  if fi = 0
    echo fail_1000mhz = $&fails
    * reset release to first div edge, counted in clk rising edges
    meas tran trst when v(rst)=$&vh fall=1
    meas tran tclk1 when v(clk)=$&vh rise=1 td=$&trst
    let latency = floor((tfirst - tclk1)/tcv) + 1
    let delay_ps = (tfirst - tclk1 - (latency - 1)*tcv)/1p
    echo reset_latency_cycles = $&latency
    echo clk_to_div_ps = $&delay_ps
    * power over three counts of 10
    meas tran idd avg i(vdiv) from=$&tpow0 to=$&tpow1
    let power_uw = -idd*v(vdd)[0]/1u
    echo power_1ghz_uw = $&power_uw
  end
  if fi = 1
    echo fail_1750mhz = $&fails
  end
  let fi = fi + 1
end
echo counts_per_frequency = $&ncount
echo failures = $&total
.endc
.end
