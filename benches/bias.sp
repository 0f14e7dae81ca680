bias bench: start-up from a supply ramp and from en, output currents, levels and power
* CORNER
.temp 27
.param supply=1.8

.include ../spice/bias.spice
.include ../spice/chargepump.spice
.include ../spice/loopfilter.spice
.option method=trap

* SUPPLY RAMP COPY
* vdd and en rise together from 0 to supply in 1 us. The pump, held with preset to vmid on its
* loop filter, loads ibias_cp, ibias_amp and the levels.
Vdd_r vdd_r 0 pwl(0 0 1u {supply})
Vpump_r vpump_r 0 pwl(0 0 1u {supply})
Ven_r en_r_src 0 pwl(0 0 1u {supply})
Ren_r en_r_src en_r 100
Xbias_r en_r cp_r amp_r v2i_r vmid_r vlo_r vhi_r vdd_r 0 bias
Vcp_r cp_r cp_r_load 0
Vamp_r amp_r amp_r_load 0
Vv2i_r v2i_r v2i_r_load 0
XMv2i_r v2i_r_load v2i_r_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stands for the V2I input
Xcp_r 0 vpump_r 0 vpump_r out_r cp_r_load amp_r_load vpump_r vpump_r 0 vmid_r vlo_r vhi_r vpump_r 0 chargepump
Xfilter_r out_r 0 loopfilter

* ENABLE COPY
* Supplies at supply from the start, en rises at 1 us with a 100 ps edge.
Vdd_e vdd_e 0 {supply}
Vpump_e vpump_e 0 {supply}
Ven_e en_e_src 0 dc 0 pulse(0 {supply} 1u 100p 100p 10u 20u)
Ren_e en_e_src en_e 100
Xbias_e en_e cp_e amp_e v2i_e vmid_e vlo_e vhi_e vdd_e 0 bias
Vcp_e cp_e cp_e_load 0
Vamp_e amp_e amp_e_load 0
Vv2i_e v2i_e v2i_e_load 0
XMv2i_e v2i_e_load v2i_e_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stands for the V2I input
Xcp_e 0 vpump_e 0 vpump_e out_e cp_e_load amp_e_load vpump_e vpump_e 0 vmid_e vlo_e vhi_e vpump_e 0 chargepump
Xfilter_e out_e 0 loopfilter

.control
set num_threads=1
tran 1n 4u
let t_end = 3.9u
let failed = 0

* SETTLED VALUES
foreach copy r e
  let icp_$copy = 1e30
  let iamp_$copy = 1e30
  let iv2i_$copy = 1e30
  let mid_$copy = 1e30
  let lo_$copy = 1e30
  let hi_$copy = 1e30
  let isup_$copy = 1e30
  meas tran icp_$copy avg i(vcp_$copy) from=3.8u to=4u
  meas tran iamp_$copy avg i(vamp_$copy) from=3.8u to=4u
  meas tran iv2i_$copy avg i(vv2i_$copy) from=3.8u to=4u
  meas tran mid_$copy avg v(vmid_$copy) from=3.8u to=4u
  meas tran lo_$copy avg v(vlo_$copy) from=3.8u to=4u
  meas tran hi_$copy avg v(vhi_$copy) from=3.8u to=4u
  meas tran isup_$copy avg i(vdd_$copy) from=3.8u to=4u
  if abs(icp_$copy) + abs(iamp_$copy) + abs(iv2i_$copy) + abs(mid_$copy) + abs(lo_$copy) + abs(hi_$copy) + abs(isup_$copy) > 1e29
    echo "error: a settled value of copy $copy was not measured"
    quit 1
  end
end
let vs = v(vdd_e)[length(v(vdd_e))-1]
foreach copy r e
  let ibias_cp_ua = 1e6*icp_$copy
  let ibias_amp_ua = 1e6*iamp_$copy
  let ibias_v2i_ua = 1e6*iv2i_$copy
  let vmid_v = mid_$copy
  let vlo_v = lo_$copy
  let vhi_v = hi_$copy
  let power_uw = -1e6*vs*isup_$copy
  echo "ibias_cp_ua_$copy = $&ibias_cp_ua"
  echo "ibias_amp_ua_$copy = $&ibias_amp_ua"
  echo "ibias_v2i_ua_$copy = $&ibias_v2i_ua"
  echo "vmid_v_$copy = $&vmid_v"
  echo "vlo_v_$copy = $&vlo_v"
  echo "vhi_v_$copy = $&vhi_v"
  echo "power_uw_$copy = $&power_uw"
  if ibias_cp_ua lt 5
    let failed = 1
  end
end

* START-UP TIME
* Last time ibias_cp or vhi lies outside 1% of its settled value, from the ramp start (copy r)
* or from the en edge (copy e).
foreach copy r e
  let icp_err = abs(i(vcp_$copy)/icp_$copy - 1)
  let hi_err = abs(v(vhi_$copy)/hi_$copy - 1)
  let late_cp = time*(icp_err gt 0.01)*(time lt t_end)
  let late_hi = time*(hi_err gt 0.01)*(time lt t_end)
  let t_settle = vecmax(late_cp)
  if vecmax(late_hi) gt t_settle
    let t_settle = vecmax(late_hi)
  end
  if t_settle gt 3.5u
    let failed = 1
  end
  if $copy eq e
    let t_settle = t_settle - 1u
  end
  let startup_us = 1e6*t_settle
  echo "startup_us_$copy = $&startup_us"
end
echo "startup_failed = $&failed"
if failed gt 0
  quit 1
end
.endc
.end
