chargepump bench: steering currents, hold leakage, pulse charge and preset drive
* CORNER
.temp 27
.param supply=1.8

.include ../spice/bias.spice
.include ../spice/chargepump.spice
.include ../spice/loopfilter.spice
.option method=trap

* STATIC COPY
* out is held by Vout_s and swept over the control range.
Vdd_s vdd_s 0 {supply}
Ven_s en_s_src 0 {supply}
Ren_s en_s_src en_s 100
Xbias_s en_s icp_s iamp_s iv2i_s vmid_s vlo_s vhi_s vdd_s 0 bias
XMload_s iv2i_s iv2i_s 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stands for the V2I input
Vup_s up_s_src 0 0
Rup_s up_s_src up_s 100
Vupb_s upb_s_src 0 {supply}
Rupb_s upb_s_src upb_s 100
Vdn_s dn_s_src 0 0
Rdn_s dn_s_src dn_s 100
Vdnb_s dnb_s_src 0 {supply}
Rdnb_s dnb_s_src dnb_s 100
Vhold_s hold_s_src 0 0
Rhold_s hold_s_src hold_s 100
Vp0_s p0_s_src 0 0
Rp0_s p0_s_src p0_s 100
Vp1_s p1_s_src 0 0
Rp1_s p1_s_src p1_s 100
Xcp_s up_s upb_s dn_s dnb_s out_s icp_s iamp_s hold_s p0_s p1_s vmid_s vlo_s vhi_s vdd_s 0 chargepump
Vout_s out_s 0 0.85

* DYNAMIC COPY
* Pump on its loop filter with separate supplies for bias and pump. Binit holds vctrl and the
* filter's zero node at Vinit until win falls, to start the preset runs from a chosen voltage.
Vdd_b vdd_b 0 {supply}
Vdd_p vdd_p 0 {supply}
Ven_d en_d_src 0 {supply}
Ren_d en_d_src en_d 100
Xbias_d en_d icp_d iamp_d iv2i_d vmid_d vlo_d vhi_d vdd_b 0 bias
XMload_d iv2i_d iv2i_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stands for the V2I input
Vup_d up_d_src 0 dc 0 pulse(0 {supply} 100n 100p 100p 200p 10n)
Rup_d up_d_src up_d 100
Vupb_d upb_d_src 0 dc {supply} pulse({supply} 0 100n 100p 100p 200p 10n)
Rupb_d upb_d_src upb_d 100
Vdn_d dn_d_src 0 dc 0 pulse(0 {supply} 100n 100p 100p 200p 10n)
Rdn_d dn_d_src dn_d 100
Vdnb_d dnb_d_src 0 dc {supply} pulse({supply} 0 100n 100p 100p 200p 10n)
Rdnb_d dnb_d_src dnb_d 100
Vhold_d hold_d_src 0 0
Rhold_d hold_d_src hold_d 100
Vp0_d p0_d_src 0 dc {supply} pulse({supply} 0 40n 100p 100p 1 2)
Rp0_d p0_d_src p0_d 100
Vp1_d p1_d_src 0 dc 0 pulse(0 0 0 100p 100p 1 2)
Rp1_d p1_d_src p1_d 100
Xcp_d up_d upb_d dn_d dnb_d out_d icp_d iamp_d hold_d p0_d p1_d vmid_d vlo_d vhi_d vdd_p 0 chargepump
Vsense out_d vctrl_d 0
Xfilter_d vctrl_d 0 loopfilter
Iload 0 vctrl_d 0
Vinit init 0 0.85
Vwin win 0 dc 0 pulse(0 0 20n 100p 100p 1 2)
Binit 0 vctrl_d i = v(win)*(v(init)-v(vctrl_d))*0.1
Binit_zero 0 xfilter_d.zero i = v(win)*(v(init)-v(xfilter_d.zero))*0.1

* FILTER RESISTOR
* 0.1 V across the resistor between vctrl and the zero node of a loop filter copy.
Vr_top vr_top 0 0.85
Xfilter_r vr_top 0 loopfilter
Vr_zero xfilter_r.zero 0 0.75

.control
set num_threads=1
let vs = @vdd_s[dc]

* STEERING CURRENTS
alter vup_s dc = vs
alter vupb_s dc = 0
dc vout_s 0.5 1.2 0.01
let iup = i(vout_s)
alter vup_s dc = 0
alter vupb_s dc = vs
alter vdn_s dc = vs
alter vdnb_s dc = 0
dc vout_s 0.5 1.2 0.01
let idn = -i(vout_s)
let iup = dc1.iup
let mismatch = 100*abs(iup - idn)/(0.5*(iup + idn))
let mismatch_pct = vecmax(mismatch)
let iup_ua = 1e6*iup[35]
let idn_ua = 1e6*idn[35]
let iup_min_ua = 1e6*vecmin(iup)
let iup_max_ua = 1e6*vecmax(iup)
let idn_min_ua = 1e6*vecmin(idn)
let idn_max_ua = 1e6*vecmax(idn)
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "iup_range_ua = $&iup_min_ua $&iup_max_ua"
echo "idn_range_ua = $&idn_min_ua $&idn_max_ua"
echo "mismatch_pct = $&mismatch_pct"
let filter_r_kohm = 1e-3*0.1/abs(i(vr_top)[35])
let icp_r_mv = 1e3*0.5e-3*(iup_ua + idn_ua)*filter_r_kohm
echo "filter_r_kohm = $&filter_r_kohm"
echo "icp_r_mv = $&icp_r_mv"

* HOLD LEAKAGE
alter vhold_s dc = vs
dc vout_s 0.5 1.2 0.01
let leak_dn = vecmax(abs(i(vout_s)))
alter vup_s dc = vs
alter vupb_s dc = 0
alter vdn_s dc = 0
alter vdnb_s dc = vs
dc vout_s 0.5 1.2 0.01
let leak_up = vecmax(abs(i(vout_s)))
let hold_leak_na = 1e9*leak_up
if dc3.leak_dn > leak_up
  let hold_leak_na = 1e9*dc3.leak_dn
end
echo "hold_leak_na = $&hold_leak_na"

* PULSE CHARGE
* Equal 300 ps up and dn pulses (50% width) every 10 ns from 100 ns, preset released at 40 ns.
tran 10p 400n
let q_net = 1e30
meas tran q_net integ i(vsense) from=200n to=400n
if q_net > 1e29
  echo "error: pulse charge not measured"
  quit 1
end
let charge_per_cycle_fc = 1e15*q_net/20
let i_pump = 1e30
meas tran i_pump avg i(vdd_p) from=200n to=400n
if i_pump > 1e29
  echo "error: pump supply current not measured"
  quit 1
end
let pump_power_uw = -1e6*i_pump*vs
let vctrl_pulse = v(vctrl_d)[length(v(vctrl_d))-1]
echo "charge_per_cycle_fc = $&charge_per_cycle_fc"
echo "pump_power_uw = $&pump_power_uw"
echo "vctrl_after_pulses_v = $&vctrl_pulse"

* PRESET HOLD
* Preset on, 60 uA drawn from or pushed into out, error against the bias level.
alter vwin dc = 0
alter @vwin[pulse] = [ 0 0 20n 100p 100p 1 2 ]
alter vup_d dc = 0
alter @vup_d[pulse] = [ 0 0 0 100p 100p 1 2 ]
alter vupb_d dc = $&vs
alter @vupb_d[pulse] = [ $&vs $&vs 0 100p 100p 1 2 ]
alter vdn_d dc = 0
alter @vdn_d[pulse] = [ 0 0 0 100p 100p 1 2 ]
alter vdnb_d dc = $&vs
alter @vdnb_d[pulse] = [ $&vs $&vs 0 100p 100p 1 2 ]
set hold_error = 0
foreach code 1 2 3
  if $code = 1
    set p0v = $&vs
    set p1v = 0
    set level = vmid_d
  end
  if $code = 2
    set p0v = 0
    set p1v = $&vs
    set level = vlo_d
  end
  if $code = 3
    set p0v = $&vs
    set p1v = $&vs
    set level = vhi_d
  end
  alter vp0_d dc = $p0v
  alter @vp0_d[pulse] = [ $p0v $p0v 0 100p 100p 1 2 ]
  alter vp1_d dc = $p1v
  alter @vp1_d[pulse] = [ $p1v $p1v 0 100p 100p 1 2 ]
  foreach load -60u 60u
    alter iload dc = $load
    op
    let err = 1e3*abs(v(vctrl_d) - v($level))
    echo "preset_hold_case = code $code load $load error_mv $&err"
    if err > $hold_error
      set hold_error = $&err
    end
  end
end
alter iload dc = 0
echo "preset_hold_error_mv = $hold_error"

* PRESET SETTLING
* vctrl and the filter start at 0.3 or 1.4 V and preset is set at 20 ns. Settling is the last
* time out leaves the 10 mV band around the level.
alter vwin dc = 1
alter @vwin[pulse] = [ 1 0 20n 100p 100p 1 2 ]
set settle_worst = 0
foreach start 0.3 1.4
  alter vinit dc = $start
  foreach code 1 2 3
    if $code = 1
      set p0v = $&vs
      set p1v = 0
      set level = vmid_d
    end
    if $code = 2
      set p0v = 0
      set p1v = $&vs
      set level = vlo_d
    end
    if $code = 3
      set p0v = $&vs
      set p1v = $&vs
      set level = vhi_d
    end
    alter vp0_d dc = 0
    alter @vp0_d[pulse] = [ 0 $p0v 20n 100p 100p 1 2 ]
    alter vp1_d dc = 0
    alter @vp1_d[pulse] = [ 0 $p1v 20n 100p 100p 1 2 ]
    tran 20p 150n
    let error = abs(v(vctrl_d) - v($level))
    let late = error*(time gt 20.1n)
    let outside = time*(late gt 0.01)
    let settle_ns = 1e9*vecmax(outside) - 20
    let error_end_mv = 1e3*error[length(error)-1]
    echo "preset_settle_case = start $start code $code settle_ns $&settle_ns end_error_mv $&error_end_mv"
    if error_end_mv > 10
      set settle_worst = 1e9
    end
    if settle_ns > $settle_worst
      set settle_worst = $&settle_ns
    end
  end
end
echo "preset_settle_ns = $settle_worst"
.endc
.end
