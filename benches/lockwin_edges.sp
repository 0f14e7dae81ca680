lockwin edges: reference offset stepped 10 ps a cycle out to each edge of the lock window and back, detector and divider at 800 MHz, N = 8, detector loaded by the pump
.param vdd=1.8
.param fclk=800e6
.csparam fclk={fclk}
.option method=trap
.include ../spice/pfd.spice
.include ../spice/divider.spice
.include ../spice/bias.spice
.include ../spice/chargepump.spice
.include ../spice/loopfilter.spice
.include ../spice/v2i.spice

* SUPPLIES
* Detector and divider have their own sources so their power can be read apart.
Vss vss 0 0
Vdd vdd 0 {vdd}
Vdd_pfd vdd_pfd 0 {vdd}
Vdd_div vdd_div 0 {vdd}
Vdd_cp vdd_cp 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* STIMULUS
* The reference edge is placed from the measured fb edge in the control section below.
.param period={1/fclk} edge=100p
Vclk clk_src 0 pulse(0 {vdd} 3.5n {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 100
Vrst rst_src 0 pulse({vdd} 0 3n {edge} {edge} 1 2)
Rrst rst_src rst 100
Vref ref_src ref_step pulse(0 {vdd} 1 {edge} {edge} {5n-edge} 10n)
Rref ref_src ref 100
* Vstep moves the reference edge from one cycle to the next. Vref stays at zero.
Vstep ref_step 0 pwl(0 0 1 0)
* n0 and n1 sit on 100 Ohm from the supply (N = 8).
Vhigh high_src 0 {vdd}
Rhigh high_src high 100

* DETECTOR AND DIVIDER
Xpfd ref fb up upb dn dnb vdd_pfd vss pfd
Xdiv clk high high rst up dn fb lockwin vdd_div vss divider

* PUMP LOAD
* The detector outputs drive the pump's steering gates, about 60 fF each on up and upb. Pump
* enabled, hold and preset off, out on the loop filter.
Ven en_src 0 {vdd}
Ren en_src en 100
Vlow low_src 0 0
Rhold low_src hold 100
Rpreset0 low_src preset0 100
Rpreset1 low_src preset1 100
Xbias en ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd_bias vss bias
Xcp up upb dn dnb vctrl ibias_cp ibias_amp hold preset0 preset1 vmid vlo vhi vdd_cp vss chargepump
Xfilter vctrl vss loopfilter
Xv2i vctrl ibias_v2i vbp vbn vdd_bias vss v2i

* START STATE
* The detector starts cleared, so the first edge of either input sets its output. Powered up
* with one output set it would settle into the equivalent phase one period away.
* With hold and preset off nothing sets vctrl at the operating point, so it and the filter
* start at the middle of the control range.
.ic v(xpfd.qb_up)={vdd} v(xpfd.qb_dn)={vdd} v(vctrl)=0.85 v(xfilter.zero)=0.85

* LOGIC LOADS
.subckt logic_input a vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard-cell input stand-in
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ standard-cell input stand-in
.ends logic_input
Xin_fb fb vdd vss logic_input
Xin_lock lockwin vdd vss logic_input

.control
set num_threads=1
let period = 1/fclk
let tmax = period/100

* FB TIMING WITHOUT A REFERENCE
tran 1p 14n 0 $&tmax
let half = v(vdd)[0]/2
let t_fb = -1
meas tran t_fb when v(fb)=$&half rise=1
if t_fb < 0
  echo "measurement failed for the first fb edge"
  quit 1
end
set fb_first = "$&t_fb"
set vhalf = "$&half"
let vs = v(vdd)[0]
set vsup = "$&vs"
set tstep = "$&tmax"
destroy all

* OFFSET STAIRS
* Two aligned cycles, then the reference steps out from 60 to 190 ps ahead of fb and back, one
* aligned cycle, and the same behind fb. A negative offset leads fb.
set steps = ( 60 70 80 90 100 110 120 130 140 150 160 170 180 190 )
set back = ( 190 180 170 160 150 140 130 120 110 100 90 80 70 60 )
set offsets = ( 0 0 )
foreach step $steps
  set offsets = ( $offsets -$step )
end
foreach step $back
  set offsets = ( $offsets -$step )
end
set offsets = ( $offsets 0 )
foreach step $steps
  set offsets = ( $offsets $step )
end
foreach step $back
  set offsets = ( $offsets $step )
end
set points = ( 0 0 )
let cycle = 0
foreach step $offsets
  let rise_start = $fb_first + cycle*10n + $step*1p - 50p
  let rise_end = rise_start + 100p
  let fall_start = rise_start + 5n
  let fall_end = fall_start + 100p
  set points = ( $points $&rise_start 0 $&rise_end $vsup $&fall_start $vsup $&fall_end 0 )
  let cycle = cycle + 1
end
alter @vref[pulse] = [ 0 0 1 100p 100p 4.9n 10n ]
alter @vstep[pwl] = [ $points ]
let tstop = $fb_first + cycle*10n - 4n
tran 1p $&tstop 0 $tstep

* EDGES
* An edge is the midpoint of the two measured offsets between which the flag changes, on the way
* out (flag set in the cycle before) and on the way back (flag clear in the cycle before).
let n_steps = 14
let edge_lead_out = -1
let edge_lead_back = -1
let edge_lag_out = -1
let edge_lag_back = -1
let last_bit = 1
let last_ps = 0
set failed = 0
let cycle = 0
foreach step $offsets
  let t_mid = $fb_first + cycle*10n + 5n
  let t_search = $fb_first + cycle*10n - 1n
  let lw = -1
  let t_fbk = -1
  let t_ref = -1
  meas tran lw find v(lockwin) at=$&t_mid
  meas tran t_fbk when v(fb)=$vhalf rise=1 td=$&t_search
  meas tran t_ref when v(ref)=$vhalf rise=1 td=$&t_search
  if lw < -0.5 or t_fbk < 0 or t_ref < 0
    echo "measurement failed for cycle $&cycle"
    set failed = 1
  else
    let bit = 0
    if lw > $vhalf
      let bit = 1
    end
    let seen_ps = abs(t_ref - t_fbk)*1e12
    echo "cycle $&cycle: offset $&seen_ps ps, $step nominal, lockwin $&bit"
    let middle = (seen_ps + last_ps)/2
    let out_lead = cycle ge 3 and cycle lt 2 + n_steps
    let back_lead = cycle ge 3 + n_steps and cycle lt 2 + 2*n_steps
    let out_lag = cycle ge 4 + 2*n_steps and cycle lt 3 + 3*n_steps
    let back_lag = cycle ge 4 + 3*n_steps
    if out_lead and edge_lead_out < 0 and last_bit = 1 and bit = 0
      let edge_lead_out = middle
    end
    if back_lead and edge_lead_back < 0 and last_bit = 0 and bit = 1
      let edge_lead_back = middle
    end
    if out_lag and edge_lag_out < 0 and last_bit = 1 and bit = 0
      let edge_lag_out = middle
    end
    if back_lag and edge_lag_back < 0 and last_bit = 0 and bit = 1
      let edge_lag_back = middle
    end
    let last_bit = bit
    let last_ps = seen_ps
  end
  let cycle = cycle + 1
end
if edge_lead_out < 0 or edge_lead_back < 0 or edge_lag_out < 0 or edge_lag_back < 0
  echo "an edge lies outside the stairs"
  set failed = 1
else
  echo "edge_ps_lead_out = $&edge_lead_out"
  echo "edge_ps_lead_back = $&edge_lead_back"
  echo "edge_ps_lag_out = $&edge_lag_out"
  echo "edge_ps_lag_back = $&edge_lag_back"
end

* CLOCK DELAY AGAINST THE RESET PULSE
* Each clock copy must rise while the data copy of the other output is still high, and the
* detector's reset pulse ends that output. Cycle 1 is aligned, and cycles 12 and 41 put the
* reference 160 ps ahead of and behind fb, just outside the window.
let t_search = $fb_first + 10n - 1n
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let up_clock = -1
let dn_clock = -1
meas tran up_rise when v(up)=$vhalf rise=1 td=$&t_search
meas tran up_fall when v(up)=$vhalf fall=1 td=$&t_search
meas tran dn_rise when v(dn)=$vhalf rise=1 td=$&t_search
meas tran up_clock when v(xdiv.upk)=$vhalf rise=1 td=$&t_search
meas tran dn_clock when v(xdiv.dnk)=$vhalf rise=1 td=$&t_search
let t_lead = $fb_first + 120n - 1n
let t_lag = $fb_first + 410n - 1n
let lead_clock = -1
let lead_data = -1
let lag_clock = -1
let lag_data = -1
meas tran lead_clock when v(xdiv.dnk)=$vhalf rise=1 td=$&t_lead
meas tran lead_data when v(xdiv.upd)=$vhalf fall=1 td=$&t_lead
meas tran lag_clock when v(xdiv.upk)=$vhalf rise=1 td=$&t_lag
meas tran lag_data when v(xdiv.dnd)=$vhalf fall=1 td=$&t_lag
if up_rise < 0 or up_fall < up_rise or dn_rise < 0 or up_clock < 0 or dn_clock < 0 or lead_clock < 0 or lead_data < 0 or lag_clock < 0 or lag_data < 0
  echo "measurement failed for the clock delay"
  set failed = 1
else
  let reset_ps = (up_fall - up_rise)*1e12
  let up_delay_ps = (up_clock - up_rise)*1e12
  let dn_delay_ps = (dn_clock - dn_rise)*1e12
  let lead_ps = (lead_data - lead_clock)*1e12
  let lag_ps = (lag_data - lag_clock)*1e12
  echo "reset_pulse_ps = $&reset_ps"
  echo "clock_delay_ps_up = $&up_delay_ps"
  echo "clock_delay_ps_dn = $&dn_delay_ps"
  echo "data_after_clock_ps_lead160 = $&lead_ps"
  echo "data_after_clock_ps_lag160 = $&lag_ps"
end

if $failed = 1
  quit 1
end
quit 0
.endc
.end
