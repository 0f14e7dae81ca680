divider bench: division ratio and clk-to-fb delay for N = 5 to 8
.param supply=1.8
.temp 27
.param fclk=800e6
.csparam fclk={fclk}
.option method=trap
.include ../spice/divider.spice
.include ../spice/pfd.spice

* SUPPLIES
* Each divider has its own source so its current can be read alone.
Vss vss 0 0
Vdd vdd 0 {supply}
Vdd5 vdd5 0 {supply}
Vdd6 vdd6 0 {supply}
Vdd7 vdd7 0 {supply}
Vdd8 vdd8 0 {supply}

* STIMULUS
.param period={1/fclk} edge=100p
Vclk clk_src 0 pulse(0 {supply} 3.5n {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 100
Vrst rst_src 0 pulse({supply} 0 3n {edge} {edge} 1 2)
Rrst rst_src rst 100
* Static selects and the unused up and dn inputs sit on 100 Ohm from fixed levels.
Vhigh high_src 0 {supply}
Rhigh high_src high 100
Vlow low_src 0 0
Rlow low_src low 100

* DIVIDERS
* Ports: clk n0 n1 rst up dn fb lockwin
Xdiv5 clk low low rst low low fb5 lock5 vdd5 vss divider
Xdiv6 clk high low rst low low fb6 lock6 vdd6 vss divider
Xdiv7 clk low high rst low low fb7 lock7 vdd7 vss divider
Xdiv8 clk high high rst low low fb8 lock8 vdd8 vss divider

* LOADS
* fb drives the detector's fb input and one control-logic input, lockwin one control-logic input.
Xload5 low fb5 up5 upb5 dn5 dnb5 vdd vss pfd
Xload6 low fb6 up6 upb6 dn6 dnb6 vdd vss pfd
Xload7 low fb7 up7 upb7 dn7 dnb7 vdd vss pfd
Xload8 low fb8 up8 upb8 dn8 dnb8 vdd vss pfd
.subckt logic_input a vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard-cell input stand-in
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ standard-cell input stand-in
.ends logic_input
Xin_fb5 fb5 vdd vss logic_input
Xin_fb6 fb6 vdd vss logic_input
Xin_fb7 fb7 vdd vss logic_input
Xin_fb8 fb8 vdd vss logic_input
Xin_lock5 lock5 vdd vss logic_input
Xin_lock6 lock6 vdd vss logic_input
Xin_lock7 lock7 vdd vss logic_input
Xin_lock8 lock8 vdd vss logic_input

.control
set num_threads=1
let period = 1/fclk
let tstop = 3n + 72*period
let tmax = period/200
tran 1p $&tstop 0 $&tmax
let half = v(vdd)[0]/2
let failed = 0

* RESET RELEASE
let t_rst = -1
meas tran t_rst when v(rst)=$&half fall=1
if t_rst < 0
  echo "measurement failed for the reset release"
  let failed = 1
end

foreach n 5 6 7 8
  * DIVIDED PERIODS
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  let t5 = -1
  let f4 = -1
  meas tran t1 when v(fb$n)=$&half rise=3
  meas tran t2 when v(fb$n)=$&half rise=4
  meas tran t3 when v(fb$n)=$&half rise=5
  meas tran t4 when v(fb$n)=$&half rise=6
  meas tran t5 when v(fb$n)=$&half rise=7
  meas tran f4 when v(fb$n)=$&half fall=6
  let t0 = -1
  meas tran t0 when v(fb$n)=$&half rise=1
  if t1 < 0 or t2 < 0 or t3 < 0 or t4 < 0 or t5 < 0 or f4 < 0 or t0 < 0
    echo "measurement failed for N = $n"
    let failed = 1
  end
  let r1 = (t2 - t1)/period
  let r2 = (t3 - t2)/period
  let r3 = (t4 - t3)/period
  let r4 = (t5 - t4)/period
  let ratio = (t5 - t1)/(4*period)
  let rmax = r1
  let rmin = r1
  if r2 > rmax
    let rmax = r2
  end
  if r3 > rmax
    let rmax = r3
  end
  if r4 > rmax
    let rmax = r4
  end
  if r2 < rmin
    let rmin = r2
  end
  if r3 < rmin
    let rmin = r3
  end
  if r4 < rmin
    let rmin = r4
  end
  let spread = rmax - rmin
  let high_ns = (f4 - t4)*1e9

  * CLK TO FB DELAY
  * The launching clock edge is the last rising edge at the clk pin before fb rises.
  let edges = floor((t4 - 3.5n)/period) + 1
  let tc = -1
  meas tran tc when v(clk)=$&half rise=$&edges
  let gap = t4 - tc
  if tc < 0 or gap < 0 or gap > period
    echo "measurement failed for the clk-to-fb delay, N = $n"
    let failed = 1
  end
  let delay_ps = gap*1e12

  * FIRST FB AFTER RESET
  * Clock edges counted from the reset release up to and including the launching edge.
  let first = floor((t0 - 3.5n)/period) - floor((t_rst - 3.5n)/period)
  if failed = 0
    echo "ratio_n$n = $&ratio"
    echo "ratio_spread_n$n = $&spread"
    echo "fb_high_ns_n$n = $&high_ns"
    echo "fb_delay_ps_n$n = $&delay_ps"
    echo "first_fb_edge_n$n = $&first"
  end
end

* SUPPLY POWER AT THIS CLOCK
let t_from = tstop - 40*period
let i5 = 1
let i8 = 1
meas tran i5 avg i(vdd5) from=$&t_from to=$&tstop
meas tran i8 avg i(vdd8) from=$&t_from to=$&tstop
if i5 > 0 or i8 > 0
  echo "measurement failed for the supply current"
  let failed = 1
else
  let p5 = -i5*v(vdd)[0]*1e6
  let p8 = -i8*v(vdd)[0]*1e6
  echo "power_uw_n5 = $&p5"
  echo "power_uw_n8 = $&p8"
end

if failed > 0
  quit 1
end
quit 0
.endc
.end
