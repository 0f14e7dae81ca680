pump headroom: up and down currents at the ends of the control range, static pump on its bias
.temp 27
.param supply=1.8

.include ../../spice/bias.spice
.include ../../spice/chargepump.spice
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

.control
set num_threads=1
let vs = @vdd_s[dc]
alter vup_s dc = vs
alter vupb_s dc = 0
dc vout_s 0.5 1.2 0.35
let iup = 1e6*i(vout_s)
alter vup_s dc = 0
alter vupb_s dc = vs
alter vdn_s dc = vs
alter vdnb_s dc = 0
dc vout_s 0.5 1.2 0.35
let idn = -1e6*i(vout_s)
let iup = dc1.iup
let up_low = iup[0]
let up_mid = iup[1]
let up_high = iup[2]
let down_low = idn[0]
let down_mid = idn[1]
let down_high = idn[2]
echo "iup_ua = $&up_low $&up_mid $&up_high"
echo "idn_ua = $&down_low $&down_mid $&down_high"
quit
.endc
.end
