selector bench: nine buffered phases into one lane selector, 18 moves, start-up and park
.param vdd=1.8
.param freq=800e6

.include ../spice/buffer.spice
.include ../spice/selector.spice
.option method=trap

* TIMING
* A move lands on the third or fourth lane rise after its toggle, and each move is judged on six
* rises, so toggles come 6.3 periods apart: six rises and the T/9 that a move to the later phase
* adds, with margin. The en synchroniser starts and stops the lane within four periods, so the
* first toggle comes six periods after en rises, the restart 5.4 periods after en falls and the
* end of the run six periods after the restart.
.param tper={1/freq}
.param tedge=100p
.param spacing={6.3*tper}
.param t_en={8*tper}
.param t_step={t_en+6*tper}
.param t_dir={t_step+8.5*spacing}
.param t_park={t_step+18*spacing}
.param t_restart={t_park+5.4*tper}
.param t_stop={t_restart+6*tper}

* SUPPLIES
Vbus vdd_bus 0 {vdd}
Vlane vdd_lane 0 {vdd}

* PHASE SOURCES
.param t0={2*tper}
Vs0 s0 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
Vs1 s1 0 pulse(0 {vdd} {t0+1*tper/9} {tedge} {tedge} {tper/2-tedge} {tper})
Vs2 s2 0 pulse(0 {vdd} {t0+2*tper/9} {tedge} {tedge} {tper/2-tedge} {tper})
Vs3 s3 0 pulse(0 {vdd} {t0+3*tper/9} {tedge} {tedge} {tper/2-tedge} {tper})
Vs4 s4 0 pulse(0 {vdd} {t0+4*tper/9} {tedge} {tedge} {tper/2-tedge} {tper})
Vs5 s5 0 pulse(0 {vdd} {t0+5*tper/9} {tedge} {tedge} {tper/2-tedge} {tper})
Vs6 s6 0 pulse(0 {vdd} {t0+6*tper/9} {tedge} {tedge} {tper/2-tedge} {tper})
Vs7 s7 0 pulse(0 {vdd} {t0+7*tper/9} {tedge} {tedge} {tper/2-tedge} {tper})
Vs8 s8 0 pulse(0 {vdd} {t0+8*tper/9} {tedge} {tedge} {tper/2-tedge} {tper})
Rs0 s0 ring0 100
Rs1 s1 ring1 100
Rs2 s2 ring2 100
Rs3 s3 ring3 100
Rs4 s4 ring4 100
Rs5 s5 ring5 100
Rs6 s6 ring6 100
Rs7 s7 ring7 100
Rs8 s8 ring8 100

* BUFFERS
Xb0 ring0 bus0 vdd_bus 0 buffer
Xb1 ring1 bus1 vdd_bus 0 buffer
Xb2 ring2 bus2 vdd_bus 0 buffer
Xb3 ring3 bus3 vdd_bus 0 buffer
Xb4 ring4 bus4 vdd_bus 0 buffer
Xb5 ring5 bus5 vdd_bus 0 buffer
Xb6 ring6 bus6 vdd_bus 0 buffer
Xb7 ring7 bus7 vdd_bus 0 buffer
Xb8 ring8 bus8 vdd_bus 0 buffer

* PHASE BUS WIRES
* 300 um of routing at 0.1 fF/um on every line
Cw0 bus0 0 30f
Cw1 bus1 0 30f
Cw2 bus2 0 30f
Cw3 bus3 0 30f
Cw4 bus4 0 30f
Cw5 bus5 0 30f
Cw6 bus6 0 30f
Cw7 bus7 0 30f
Cw8 bus8 0 30f

* CONTROL SOURCES
Vrst rst_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {4*tper} 1)
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+tedge} {vdd} {t_park} {vdd} {t_park+tedge} 0 {t_restart} 0 {t_restart+tedge} {vdd})
Vdir dir_src 0 pwl(0 {vdd} {t_dir} {vdd} {t_dir+tedge} 0)
Vstep step_src 0 pwl(0 0
+ {t_step+0*spacing} 0 {t_step+0*spacing+tedge} {vdd}
+ {t_step+1*spacing} {vdd} {t_step+1*spacing+tedge} 0
+ {t_step+2*spacing} 0 {t_step+2*spacing+tedge} {vdd}
+ {t_step+3*spacing} {vdd} {t_step+3*spacing+tedge} 0
+ {t_step+4*spacing} 0 {t_step+4*spacing+tedge} {vdd}
+ {t_step+5*spacing} {vdd} {t_step+5*spacing+tedge} 0
+ {t_step+6*spacing} 0 {t_step+6*spacing+tedge} {vdd}
+ {t_step+7*spacing} {vdd} {t_step+7*spacing+tedge} 0
+ {t_step+8*spacing} 0 {t_step+8*spacing+tedge} {vdd}
+ {t_step+9*spacing} {vdd} {t_step+9*spacing+tedge} 0
+ {t_step+10*spacing} 0 {t_step+10*spacing+tedge} {vdd}
+ {t_step+11*spacing} {vdd} {t_step+11*spacing+tedge} 0
+ {t_step+12*spacing} 0 {t_step+12*spacing+tedge} {vdd}
+ {t_step+13*spacing} {vdd} {t_step+13*spacing+tedge} 0
+ {t_step+14*spacing} 0 {t_step+14*spacing+tedge} {vdd}
+ {t_step+15*spacing} {vdd} {t_step+15*spacing+tedge} 0
+ {t_step+16*spacing} 0 {t_step+16*spacing+tedge} {vdd}
+ {t_step+17*spacing} {vdd} {t_step+17*spacing+tedge} 0)
Rrst rst_src rst 100
Ren en_src en 100
Rdir dir_src dir 100
Rstep step_src step 100

* LANE UNDER TEST
Xlane bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 en step dir rst out vdd_lane 0 selector
Cout out 0 50f

* OTHER LANES ON THE BUS
* Three more selectors hang on every phase line. A selector draws 2.4 fF worth of charge per
* edge from each line at tt, ss and ff, running or parked, so 7.2 fF stands in for the three.
Co0 bus0 0 7.2f
Co1 bus1 0 7.2f
Co2 bus2 0 7.2f
Co3 bus3 0 7.2f
Co4 bus4 0 7.2f
Co5 bus5 0 7.2f
Co6 bus6 0 7.2f
Co7 bus7 0 7.2f
Co8 bus8 0 7.2f

* 100 steps a period resolve a lane pulse to 0.01 T, well inside the 0.35 T row.
.tran {tper/200} {t_stop} 0 {tper/100}

.control
set wr_singlescale
set wr_vecnames
run
wrdata selector_wave.txt v(vdd_lane) v(out) v(en) v(step) v(dir) v(rst) v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5) v(bus6) v(bus7) v(bus8) v(xlane.enable0) v(xlane.enable1) v(xlane.enable2) v(xlane.enable3) v(xlane.enable4) v(xlane.enable5) v(xlane.enable6) v(xlane.enable7) v(xlane.enable8)
.endc
.end
