.subckt v2i vctrl ibias vbp vbn vdd vss

* FIXED SHARE
* Mib takes twice the reference current in two 2 um fingers. Each finger runs at the density of a
* single 10 uA diode, so Mfix's gate sits where it did at every corner, and the noise of the
* reference and of Mib reaches Mfix at 1.44 rather than 2.9 times. A third finger would not fit
* the V2I's slot in the drawn ring.
XMib ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ about 21 uA diode, long for matching
XMfix a ibias vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=2 ad=1.67 as=1.67 pd=12.1 ps=12.1 $ 1.44x Mib, about 29 uA

* CONTROL SHARE
* Small W/L with moderate degeneration makes the current grow faster than linearly with vctrl,
* which offsets the ring's own compression at high current and keeps Kvco/f flat across a band.
XMin a vctrl vs vss sky130_fd_pr__nfet_01v8_lvt w=3.84 l=1 ad=1.114 as=1.114 pd=8.26 ps=8.26 $ lvt, moderate inversion at 0.5 V and -40 C
XR vs vss vss sky130_fd_pr__res_high_po w=0.69 l=7.3 $ about 3.5 kOhm, gm R from 0.1 at 0.5 V to 1.5 at 1.2 V

* MIRRORS
XMda a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38.4 l=0.5 ad=11.14 as=11.14 pd=77.38 ps=77.38 $ low Vsg keeps Min saturated at 1.2 V and 1.71 V
XMma vbn a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=163.2 l=0.5 ad=47.33 as=47.33 pd=327 ps=327 $ 4.25x Mda, feeds the vbn diode

* STARVING REFERENCES
* The diodes are half of a stage's starving device, so vbn and vbp follow a start or a vctrl step
* in about 3 ns each. At 1/17 they took 15 to 26 ns and slowed every ring run.
XMdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=21.6 l=1 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ half of Mnst
XMcn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=21.6 l=1 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ copy of Mdn
XMdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.5 ad=4.872 as=4.872 pd=34.18 ps=34.18 $ half of Mpst, standard threshold as Mpst
.ends v2i
