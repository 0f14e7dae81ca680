preset bench: vctrl preset to the ends of the control range, bias and pump on the loop filter
.param vdd=1.8
.param vstart=0.3
.option method=trap
.include ../spice/bias.spice
.include ../spice/chargepump.spice
.include ../spice/loopfilter.spice
.include ../spice/v2i.spice

* SUPPLIES
Vss vss 0 0
Vdd_bias vdd_bias 0 {vdd}
Vdd_cp vdd_cp 0 {vdd}

* CONTROLS
* Detector outputs idle, hold off. The preset code is set at 10 ns by the control section.
Ven en_src 0 {vdd}
Ren en_src en 100
Vlow low_src 0 0
Rup low_src up 100
Rdn low_src dn 100
Rhold low_src hold 100
Vhigh high_src 0 {vdd}
Rupb high_src upb 100
Rdnb high_src dnb 100
Vp0 p0_src 0 pulse(0 0 10n 100p 100p 1 2)
Rp0 p0_src preset0 100
Vp1 p1_src 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Rp1 p1_src preset1 100

* BIAS, PUMP AND FILTER
Xbias en ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd_bias vss bias
Xcp up upb dn dnb vctrl ibias_cp ibias_amp hold preset0 preset1 vmid vlo vhi vdd_cp vss chargepump
Xfilter vctrl vss loopfilter
Xv2i vctrl ibias_v2i vbp vbn vdd_bias vss v2i

* START STATE
* vctrl and C1 are held at vstart for the operating point and released when the run starts.
.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}

.control
set num_threads=1
let vs = @vdd_cp[dc]
set vsup = "$&vs"
set failed = 0

* PRESET RUNS
* Each level is reached from both sides of the control range, and its figure is the worse of
* the two. The hold runs 400 ns from the code edge at 10 ns and is judged over its last 100 ns.
* alterparam and reset rebuild the circuit, so the code is set after them.
set names = ( low high )
set codes0 = ( 0 $vsup )
set levels = ( vlo vhi )
set labels = ( below above )
set index = 1
foreach name $names
  set worst = -1
  set worst_v = -1
  set from = 1
  foreach start 0.3 1.4
    set label = $labels[$from]
    alterparam vstart = $start
    reset
    alter @vp0[pulse] = [ 0 $codes0[$index] 10n 100p 100p 1 2 ]
    tran 0.1n 410n 0 0.1n
    let t_end = vecmax(time)
    if t_end < 409.9n
      echo "run stopped early, preset $name from $start V"
      set failed = 1
    else
      let error = 1e3*abs(v(vctrl) - v($levels[$index]))
      let late = error*(time ge 310n)
      let error_mv = vecmax(late)
      let v_end = v(vctrl)[length(time) - 1]
      let v_start = v(vctrl)[0]
      let v_level = v($levels[$index])[length(time) - 1]
      echo "preset_{$name}_from_{$label}_start_v = $&v_start"
      echo "preset_{$name}_from_{$label}_error_mv = $&error_mv"
      if error_mv > $worst
        set worst = "$&error_mv"
        set worst_v = "$&v_end"
        set worst_level = "$&v_level"
      end
    end
    destroy all
    set from = 2
  end
  if $worst < 0
    set failed = 1
  else
    echo "preset_{$name}_error_mv = $worst"
    echo "preset_{$name}_v = $worst_v"
    echo "preset_{$name}_level_v = $worst_level"
  end
  set index = 2
end

if $failed = 1
  quit 1
end
quit 0
.endc
.end
