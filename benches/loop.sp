* loop: lock from power-up, and for the make targets again after a second enable at another phase
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp

* supply and reference; the reference edges cross mid-rail at 37.5 ns + k 50 ns
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref_in 0 pulse(0 {vdd} 37n 1n 1n 24n 50n)
rref ref_in ref 50

* one start, and a second one for the make targets
* The filter starts discharged and the preset charges it while enable is low. The enable comes 5 ns before
* a reference edge with the reference low. Its window ends 4 ns after the tenth reference edge that follows
* the first edge at least 0.5 us after enable, so a lock can be shown up to 0.505 us after enable. From the
* preset the loop came within 250 ps of ri within 0.36 us of enable at every pair (loop runs of 2026-12-21
* 15:15). The sign-off run ends with that window. With tstop = 2791.5n the loop is enabled again 216 ns
* after the disable, 30 ns before a reference edge with the reference high, once the preset has taken vctrl
* most of the way back, and that start has a window of 0.53 us. These are the latest times: a start that has
* shown its lock ends earlier (see the run below). The make targets move the starts, the initial vctrl, the
* supply ramp and the power-up state of the ri flip-flop.
.param enable1 = 632.5n disable = 1591.5n enable2 = 1807.5n tstop = 1591.5n
.param vinit = 0 tramp = 50n rihigh = 0
* the timeline in ns, for the run below, which cannot read parameters
vp_enable1 p_enable1 0 {enable1 * 1e9}
vp_disable p_disable 0 {disable * 1e9}
vp_enable2 p_enable2 0 {enable2 * 1e9}
vp_tstop p_tstop 0 {tstop * 1e9}
ven en_in 0 pwl(0 0 {enable1} 0 {enable1 + 1e-10} {vdd} {disable} {vdd} {disable + 1e-10} 0 {enable2} 0 {enable2 + 1e-10} {vdd})
ren en_in enable 50
vlow low 0 0

* the loop and its logic
xcore ref enable last_lap vctrl vbuf fb ri ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph0b ph4b vdd 0 loop_core
xlogic vdd 0 ph0 ph4 ph0b ph4b enable low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low last_lap arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow tm_pre tm_con logic_io

* power-up state
* Every node starts at 0 V (uic), and rihigh = 1 starts ri high. Only ports are named here, so the deck
* does not depend on the names inside loop_core.
.ic v(vctrl)={vinit} v(ri)={rihigh * vdd}

* held start for make loop-held
* held = 1 keeps vctrl at vinit until 0.1 ns after enable, against the preset, which otherwise pulls it
* toward its own level while enable is low. The switch stays open in the sign-off run.
.param held = 0
vforce force 0 {vinit}
vhold hold 0 pwl(0 {held} {enable1 + 0.1n} {held} {enable1 + 0.2n} 0)
shold vctrl force hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15
.options klu bypass=1
.save v(fb) v(ri) v(enable) v(vctrl)
.tran 20p {tstop} 0 100p uic
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(fb) v(ri) v(enable) v(vctrl) v(p_enable1) v(p_disable) v(p_enable2) v(p_tstop)

* each start ends once it has shown its lock
* The run pauses 3 ns after each reference edge from the second after an enable on and reads the injection
* that edge made, as the testmode bench does. Once ten injections in a row lie within 20 ps, the start has
* shown its lock: a first start of two is then disabled 1 ns later, with the disable, the second enable and
* the end of the run moved earlier by whole reference cycles, so that the second start keeps its phase, and
* a last start ends the run. A start that shows no lock runs to its latest times above. The run reads the
* band as 19.8 ps, because its measurements and the script's interpolate differently by a few hundredths
* of a picosecond.
stop when time > 1n
run
let t_enable1 = v(p_enable1)[0] * 1e-9
let t_disable = v(p_disable)[0] * 1e-9
let t_enable2 = v(p_enable2)[0] * 1e-9
let t_stop = v(p_tstop)[0] * 1e-9
let starts = 1
if t_enable2 < t_stop
  let starts = 2
end
echo $&starts > loop_setup.txt
let cycles_in = floor((t_enable1 - 37.5n) / 50n) + 2
let check = 37.5n + cycles_in * 50n + 3n
let stage = 1
let stage_start = t_enable1
let in_band = 0
let injections = 0
let ri_first = -1
let ri_last = -1
delete all
stop when time > $&check
resume
while check < t_stop
  let half = v(vdd)[length(time) - 1] / 2
  let vsupply = 2 * half
  let ri_now = -1
  let fb_now = -1
  let searching = 1
  while searching > 0
    let next_count = injections + 1
    let ri_next = -1
    meas tran ri_next when v(ri)=$&half rise=$&next_count td=$&stage_start
    if ri_next > 0
      let injections = next_count
      if injections = 1
        let ri_first = ri_next
      end
      let ri_last = ri_next
    else
      let searching = 0
    end
  end
  if injections > 1
    if ri_last > check - 4n
      let ri_now = ri_last
      let fb_count = 16*(injections - 1)
      meas tran fb_now when v(fb)=$&half rise=$&fb_count td=$&ri_first
    end
  end
  let error_now = 1
  if ri_now > 0
    if fb_now > 0
      let error_now = fb_now - ri_now
    end
  end
  if abs(error_now) <= 19.8p
    let in_band = in_band + 1
  else
    let in_band = 0
  end
  echo "start $&stage, injection by $&check s: fb - ri $&error_now s, $&in_band in band"
  let shown = 0
  if in_band >= 10
    let shown = 1
  end
  if shown = 1
    if stage = 2
      echo "start 2 has shown its lock; the run ends"
      break
    end
    if starts = 1
      echo "start 1 has shown its lock; the run ends"
      break
    end
  end
  if check > t_disable
    let shown = 0
  end
  if shown = 1
    let shift = floor((t_disable - check) / 50n) * 50n
    let t_disable = t_disable - shift
    let t_enable2 = t_enable2 - shift
    let t_stop = t_stop - shift
    let e1b = t_enable1 + 0.1n
    let db = t_disable + 0.1n
    let e2b = t_enable2 + 0.1n
    alter @ven[pwl] = [ 0 0 $&t_enable1 0 $&e1b $&vsupply $&t_disable $&vsupply $&db 0 $&t_enable2 0 $&e2b $&vsupply ]
    echo "start 1 has shown its lock; disable at $&t_disable s, second enable at $&t_enable2 s"
    let in_band = 0
    let stage = 2
  end
  if stage = 1
    if check > t_disable
      let stage = 2
      let in_band = 0
    end
  end
  if stage = 2
    if stage_start < t_enable2
      if check > t_disable
        let stage_start = t_enable2
        let injections = 0
        let ri_first = -1
        let ri_last = -1
        let in_band = 0
      end
    end
  end
  let check = check + 50n
  delete all
  stop when time > $&check
  resume
end
wrdata loop_wave.txt v(fb) v(ri) v(enable) v(vctrl)
rusage all
.endc
.end
