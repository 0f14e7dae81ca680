.subckt v2i vctrl ibias vbp vbn vdd vss

* FIXED SHARE
XMib ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode, long for matching
XMfix a ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.6x Mib, about 6 uA

* CONTROL SHARE
* Small W/L with moderate degeneration makes the current grow faster than linearly with vctrl,
* which offsets the ring's own compression at high current and keeps Kvco/f flat across a band.
XMin a vctrl vs vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ lvt, moderate inversion at 0.5 V and -40 C
XR vs vss vss sky130_fd_pr__res_high_po w=0.69 l=35 $ about 17 kOhm, gm R from 0.1 at 0.5 V to 1.5 at 1.2 V

* MIRRORS
XMda a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vsg keeps Min saturated at 1.2 V and 1.71 V
XMma vbn a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of Mda

* STARVING REFERENCES
XMdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.5 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ 1/17 of the stage device
XMcn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.5 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ copy of Mdn
XMdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.88 l=0.5 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ 1/17 of the stage device
.ends v2i
