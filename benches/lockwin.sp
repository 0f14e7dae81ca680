lockwin bench: lock-window flag over the reference offset, detector and divider at 800 MHz, N = 8, detector loaded by the pump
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
* The edge run moves the reference edge from one cycle to the next with Vstep, in series with
* Vref, which is then held at zero.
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
* 100 steps a clock period resolve the divider's 100 ps edges; the rows read a flag, not a time.
let tmax = period/100
set failed = 0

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

* OFFSET SWEEP
* A negative offset is a reference edge that leads fb. The flag holds its value from the third
* cycle on, so each run stops five fb periods after the first fb edge, once the fifth is read.
set cases = ( lead5ns aligned lag5ns )
set offsets = ( -5n 0 5n )
let index = 0
set index = 1
foreach case $cases
  let offset = $offsets[$index]
  let td = $fb_first + offset - 50p
  alter @vref[pulse] = [ 0 $vsup $&td 100p 100p 4.9n 10n ]
  let tstop = $fb_first + 50n
  tran 1p $&tstop 0 $tstep
  set case_failed = 0
  set last = -1
  foreach cycle 3 4 5
    let t_mid = $fb_first + ($cycle - 1)*10n + 5n
    let lw = -1
    meas tran lw find v(lockwin) at=$&t_mid
    if lw < -0.5
      echo "measurement failed for lockwin, $case cycle $cycle"
      set failed = 1
      set case_failed = 1
    else
      let bit = 0
      if lw > $vhalf
        let bit = 1
      end
      echo "lockwin_{$case}_cycle$cycle = $&bit"
      set last = "$&bit"
    end
  end
  let t_ref = -1
  let t_fbk = -1
  meas tran t_fbk when v(fb)=$vhalf rise=5
  let t_search = t_fbk + offset - 1n
  meas tran t_ref when v(ref)=$vhalf rise=1 td=$&t_search
  if t_fbk < 0 or t_ref < 0
    echo "measurement failed for the offset check, $case"
    set failed = 1
    set case_failed = 1
  end
  if $case_failed = 0
    let seen_ps = (t_ref - t_fbk)*1e12
    echo "offset_ps_{$case} = $&seen_ps"
    echo "lockwin_last_{$case} = $last"
  end

  * RESET PULSE AND POWER WHEN ALIGNED
  if $index = 2
    let t_window = t_fbk - 1n
    let up_s = -1
    let up_e = -1
    let dn_s = -1
    let dn_e = -1
    meas tran up_s when v(up)=$vhalf rise=1 td=$&t_window
    meas tran up_e when v(up)=$vhalf fall=1 td=$&t_window
    meas tran dn_s when v(dn)=$vhalf rise=1 td=$&t_window
    meas tran dn_e when v(dn)=$vhalf fall=1 td=$&t_window
    let t_close = t_window + 2n
    let up_peak = -1
    let dn_peak = -1
    meas tran up_peak max v(up) from=$&t_window to=$&t_close
    meas tran dn_peak max v(dn) from=$&t_window to=$&t_close
    if t_fbk < 0 or up_s < 0 or up_e < up_s or dn_s < 0 or dn_e < dn_s or up_peak < 0 or dn_peak < 0
      echo "measurement failed for the reset pulse"
      set failed = 1
    else
      let up_ps = (up_e - up_s)*1e12
      let dn_ps = (dn_e - dn_s)*1e12
      let reset_pulse = up_ps
      if dn_ps < up_ps
        let reset_pulse = dn_ps
      end
      echo "up_ps_aligned = $&up_ps"
      echo "dn_ps_aligned = $&dn_ps"
      echo "reset_pulse_ps = $&reset_pulse"
      echo "up_peak_v_aligned = $&up_peak"
      echo "dn_peak_v_aligned = $&dn_peak"
    end
    let t_from = tstop - 20n
    let i_pfd = 1
    let i_div = 1
    meas tran i_pfd avg i(vdd_pfd) from=$&t_from to=$&tstop
    meas tran i_div avg i(vdd_div) from=$&t_from to=$&tstop
    if i_pfd > 0 or i_div > 0
      echo "measurement failed for the supply current"
      set failed = 1
    else
      let p_pfd = -i_pfd*$vsup*1e6
      let p_div = -i_div*$vsup*1e6
      echo "power_uw_pfd = $&p_pfd"
      echo "power_uw_divider = $&p_div"
    end
  end
  destroy all
  let index = $index + 1
  set index = "$&index"
end

* WINDOW EDGES
* One run gives every cycle its own offset: two aligned cycles, then just inside and just outside
* the designed edge on the leading side and on the lagging side. A cycle's flag follows that
* cycle's detector edges alone, and inside and outside cases alternate, so a flag that sticks
* fails a row. 55 ps lies about 30 ps inside the lowest edge that the edges deck measured at tt,
* ss and ff, and 155 ps about 30 ps outside the highest.
set edge_cases = ( lead_inside lead_outside lag_inside lag_outside )
set edge_offsets = ( -55p -155p 55p 155p )
set points = ( 0 0 )
let cycle = 0
foreach step 0 0 $edge_offsets
  let shift = $step
  let rise_start = $fb_first + cycle*10n + shift - 50p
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
let cycle = 2
foreach case $edge_cases
  let t_mid = $fb_first + cycle*10n + 5n
  let t_search = $fb_first + cycle*10n - 1n
  let lw = -1
  let t_fbk = -1
  let t_ref = -1
  meas tran lw find v(lockwin) at=$&t_mid
  meas tran t_fbk when v(fb)=$vhalf rise=1 td=$&t_search
  meas tran t_ref when v(ref)=$vhalf rise=1 td=$&t_search
  if lw < -0.5 or t_fbk < 0 or t_ref < 0
    echo "measurement failed for $case"
    set failed = 1
  else
    let bit = 0
    if lw > $vhalf
      let bit = 1
    end
    let seen_ps = (t_ref - t_fbk)*1e12
    echo "offset_ps_{$case} = $&seen_ps"
    echo "lockwin_{$case} = $&bit"
  end
  let cycle = cycle + 1
end

if $failed = 1
  quit 1
end
quit 0
.endc
.end
