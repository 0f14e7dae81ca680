pfd bench: up and dn pulse widths over five ref-to-fb offsets
.param supply=1.8
.temp 27
.option method=trap
.include ../spice/pfd.spice

* SUPPLY
Vdd vdd 0 {supply}
Vss vss 0 0

* STIMULUS
* One detector for each offset (ref edge minus fb edge), fb edge at 5 ns in every period.
.param period=10n edge=100p
Vfb fb_src 0 pulse(0 {supply} 5n {edge} {edge} {period/2-edge} {period})
Rfb fb_src fb 100
Vref_m2 ref_m2_src 0 pulse(0 {supply} 3n {edge} {edge} {period/2-edge} {period})
Vref_m05 ref_m05_src 0 pulse(0 {supply} 4.5n {edge} {edge} {period/2-edge} {period})
Vref_0 ref_0_src 0 pulse(0 {supply} 5n {edge} {edge} {period/2-edge} {period})
Vref_p05 ref_p05_src 0 pulse(0 {supply} 5.5n {edge} {edge} {period/2-edge} {period})
Vref_p2 ref_p2_src 0 pulse(0 {supply} 7n {edge} {edge} {period/2-edge} {period})
Rref_m2 ref_m2_src ref_m2 100
Rref_m05 ref_m05_src ref_m05 100
Rref_0 ref_0_src ref_0 100
Rref_p05 ref_p05_src ref_p05 100
Rref_p2 ref_p2_src ref_p2 100

* DETECTORS
Xpfd_m2 ref_m2 fb up_m2 upb_m2 dn_m2 dnb_m2 vdd vss pfd
Xpfd_m05 ref_m05 fb up_m05 upb_m05 dn_m05 dnb_m05 vdd vss pfd
Xpfd_0 ref_0 fb up_0 upb_0 dn_0 dnb_0 vdd vss pfd
Xpfd_p05 ref_p05 fb up_p05 upb_p05 dn_p05 dnb_p05 vdd vss pfd
Xpfd_p2 ref_p2 fb up_p2 upb_p2 dn_p2 dnb_p2 vdd vss pfd

* START STATE
* Both flip-flops start cleared. A detector that powers up with one output set settles into the
* equivalent phase one period away, and the widths would then belong to that offset.
.ic v(xpfd_m2.qb_up)={supply} v(xpfd_m2.qb_dn)={supply}
.ic v(xpfd_m05.qb_up)={supply} v(xpfd_m05.qb_dn)={supply}
.ic v(xpfd_0.qb_up)={supply} v(xpfd_0.qb_dn)={supply}
.ic v(xpfd_p05.qb_up)={supply} v(xpfd_p05.qb_dn)={supply}
.ic v(xpfd_p2.qb_up)={supply} v(xpfd_p2.qb_dn)={supply}

* PUMP SWITCH STAND-INS
* The pump is not drawn yet, so each output sees a 5 fF MIM capacitor for its switch gates.
.param cap_side=1.43
XCu_m2 up_m2 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCub_m2 upb_m2 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCd_m2 dn_m2 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCdb_m2 dnb_m2 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCu_m05 up_m05 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCub_m05 upb_m05 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCd_m05 dn_m05 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCdb_m05 dnb_m05 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCu_0 up_0 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCub_0 upb_0 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCd_0 dn_0 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCdb_0 dnb_0 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCu_p05 up_p05 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCub_p05 upb_p05 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCd_p05 dn_p05 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCdb_p05 dnb_p05 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCu_p2 up_p2 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCub_p2 upb_p2 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCd_p2 dn_p2 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
XCdb_p2 dnb_p2 vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}

.control
set num_threads=1
tran 1p 22n 0 5p
let half = v(vdd)[0]/2
let failed = 0

* PULSE WIDTHS IN THE SECOND PERIOD
foreach case m2 m05 0 p05 p2
  let up_s = -1
  let up_e = -1
  let dn_s = -1
  let dn_e = -1
  meas tran up_s when v(up_$case)=$&half rise=1 td=11n
  meas tran up_e when v(up_$case)=$&half fall=1 td=11n
  meas tran dn_s when v(dn_$case)=$&half rise=1 td=11n
  meas tran dn_e when v(dn_$case)=$&half fall=1 td=11n
  if up_s < 0 or up_e < up_s or dn_s < 0 or dn_e < dn_s
    echo "measurement failed for offset case $case"
    let failed = 1
  end
  let up_w_$case = (up_e - up_s)*1e12
  let dn_w_$case = (dn_e - dn_s)*1e12
end
echo "up_ps_lead2ns = $&up_w_m2"
echo "dn_ps_lead2ns = $&dn_w_m2"
echo "up_ps_lead0p5ns = $&up_w_m05"
echo "dn_ps_lead0p5ns = $&dn_w_m05"
echo "up_ps_aligned = $&up_w_0"
echo "dn_ps_aligned = $&dn_w_0"
echo "up_ps_lag0p5ns = $&up_w_p05"
echo "dn_ps_lag0p5ns = $&dn_w_p05"
echo "up_ps_lag2ns = $&up_w_p2"
echo "dn_ps_lag2ns = $&dn_w_p2"
let reset_pulse = up_w_0
if dn_w_0 < up_w_0
  let reset_pulse = dn_w_0
end
echo "reset_pulse_ps = $&reset_pulse"

* COMPLEMENT CROSSINGS AT ZERO OFFSET
let t_a = -1
let t_b = -1
let t_c = -1
let t_d = -1
meas tran t_a when v(up_0)=$&half rise=1 td=11n
meas tran t_b when v(upb_0)=$&half fall=1 td=11n
meas tran t_c when v(up_0)=$&half fall=1 td=11n
meas tran t_d when v(upb_0)=$&half rise=1 td=11n
let skew_up_rise = (t_b - t_a)*1e12
let skew_up_fall = (t_d - t_c)*1e12
let t_e = -1
let t_f = -1
let t_g = -1
let t_h = -1
meas tran t_e when v(dn_0)=$&half rise=1 td=11n
meas tran t_f when v(dnb_0)=$&half fall=1 td=11n
meas tran t_g when v(dn_0)=$&half fall=1 td=11n
meas tran t_h when v(dnb_0)=$&half rise=1 td=11n
if t_a < 0 or t_b < 0 or t_c < 0 or t_d < 0 or t_e < 0 or t_f < 0 or t_g < 0 or t_h < 0
  echo "measurement failed for the complement crossings"
  let failed = 1
end
let skew_dn_rise = (t_f - t_e)*1e12
let skew_dn_fall = (t_h - t_g)*1e12
echo "upb_skew_ps_rise = $&skew_up_rise"
echo "upb_skew_ps_fall = $&skew_up_fall"
echo "dnb_skew_ps_rise = $&skew_dn_rise"
echo "dnb_skew_ps_fall = $&skew_dn_fall"

* REF TO UP DELAY AT 2 NS LEAD
let t_r = -1
let t_u = -1
meas tran t_r when v(ref_m2)=$&half rise=1 td=11n
meas tran t_u when v(up_m2)=$&half rise=1 td=11n
if t_r < 0 or t_u < 0
  echo "measurement failed for the ref-to-up delay"
  let failed = 1
end
let ref_up = (t_u - t_r)*1e12
echo "ref_to_up_ps = $&ref_up"

if failed > 0
  quit 1
end
quit 0
.endc
.end
