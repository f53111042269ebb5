oravel stability: phase margin of every feedback loop, both ranges, at both ends of its current

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* READ TIMES
* The low range runs in divider mode with iden at Ib, which biases every block as multiplier mode
* does, so that the denominator receiver's own loops can also be read at 0.6 Ib. The high range
* runs in multiplier mode after a restart. The servo's loops are read late in each null, the
* trim nulls in the integrating cycle of the last chop period. Counts are clock cycles: the
* restart's M5 null starts 3.5 cycles after the switch of range and div.
.param read_m5_low={51*period}
.param read_y_low={86.7*period}
.param read_x_low={119.7*period}
.param read_pp_low={t_start+0.1m}
.param read_nn_low={t_start+0.2m}
.param read_np_low={t_start+0.3m}
.param read_den_low={t_start+0.6m}
.param t_switch={151.5*period}
.param read_m5_high={t_switch+34.5*period}
.param read_y_high={t_switch+70.2*period}
.param read_x_high={t_switch+103.2*period}
.param t_high={t_switch+110*period}
.param read_pp_high={t_high+0.1m}
.param read_nn_high={t_high+0.2m}
.param read_np_high={t_high+0.3m}
.csparam read_m5_low={read_m5_low}
.csparam read_y_low={read_y_low}
.csparam read_x_low={read_x_low}
.csparam read_pp_low={read_pp_low}
.csparam read_nn_low={read_nn_low}
.csparam read_np_low={read_np_low}
.csparam read_den_low={read_den_low}
.csparam read_m5_high={read_m5_high}
.csparam read_y_high={read_y_high}
.csparam read_x_high={read_x_high}
.csparam read_pp_high={read_pp_high}
.csparam read_nn_high={read_nn_high}
.csparam read_np_high={read_np_high}
.csparam supply={vdd}

* PINS
vclkon clk_on 0 1
vpd pd_s 0 0
vrange range_s 0 pwl(0 0 {t_switch} 0 {t_switch+5n} {vdd})
vdiv div_s 0 pwl(0 {vdd} {t_switch} {vdd} {t_switch+5n} 0)

* INPUT LEVELS
* Points (+0.9, +0.9), (-0.9, -0.9) and (-0.9, +0.9) Ib in each range, held 0.1 ms, then at
* the low range iden at 0.6 Ib with both inputs at -0.9 of it, held 0.3 ms because the diode
* nodes at 0.06 K*Ib settle slowly.
vs1 s1 0 pwl(0 0 {t_start} 0 {t_start+10u} 0.9 {t_start+0.1m} 0.9 {t_start+0.11m} -0.9
+ {t_start+0.3m} -0.9 {t_start+0.31m} -0.54 {t_switch} -0.54 {t_switch+10u} 0
+ {t_high} 0 {t_high+10u} 0.9 {t_high+0.1m} 0.9 {t_high+0.11m} -0.9)
vs2 s2 0 pwl(0 0 {t_start} 0 {t_start+10u} 0.9 {t_start+0.1m} 0.9 {t_start+0.11m} -0.9
+ {t_start+0.2m} -0.9 {t_start+0.21m} 0.9 {t_start+0.3m} 0.9 {t_start+0.31m} -0.54
+ {t_switch} -0.54 {t_switch+10u} 0
+ {t_high} 0 {t_high+10u} 0.9 {t_high+0.1m} 0.9 {t_high+0.11m} -0.9
+ {t_high+0.2m} -0.9 {t_high+0.21m} 0.9)
vs3 s3 0 pwl(0 1 {t_start+0.3m} 1 {t_start+0.31m} 0.6 {t_switch} 0.6 {t_switch+10u} 0)

* LOOP STAND-IN
* A loop through a floating gate has no DC point, so every loop is judged at an operating point
* read from the transient. The transient runs the reset and both sequences once and stops at
* each read time to write every node voltage. benches/stability_op.sp then loads run.sp again
* for each read, with the sequencer replaced by sources at the control lines' read levels and
* every other node of the device held at its read voltage through 1e12 H, which is open at the
* loops' frequencies. The cosimulated sequencer cannot start twice in one ngspice process, so
* this control block runs once for the transient and once more for each read.
* Each loop is broken at the gate of the amplifier input that closes it (stability_breaks.tcl),
* and its return ratio is taken from a voltage and a current injection there (Middlebrook's
* double injection, exact for a single break): T = -(v1 + i2)/(1 + v1 + i2), with v1 the gate
* voltage under a unit series voltage and i2 the current into the gate side under a unit
* current.

.control
* The receiver side of each ammeter on the diode feeds stays unheld (noise_pins.tcl).
set ammeter_sides = ( n2_feed n4_feed n6_feed )
set control_lines = ( en mute clamp rst_fg rst_line hold nulling inject_x inject_y chop blank
+ drive_y tie_y drive_x tie_x range_q div_q )
set states = ( m5_low y_low x_low pp_low nn_low np_low den_low m5_high y_high x_high pp_high
+ nn_high np_high )
set checks = ( nulling drive_y drive_x ready ready ready ready nulling drive_y drive_x ready
+ ready ready )
set in_null = ( 1 1 1 0 0 0 0 1 1 1 0 0 0 )
set in_divider = ( 1 1 1 1 1 1 1 0 0 0 0 0 0 )

* LOOPS
* Name, instance and break of each loop. In the nulls the servo's loop runs through the TIA and
* the core, so a break anywhere on that path returns the servo's loop, and only the servo and the
* vmid and vclamp drivers (the latter loaded by the clamps) are judged there. The denominator
* receiver's copy regulation is judged only in divider mode, where its copy runs.
set loop_names = ( tia pin_x drain_x pin_y drain_y pin_den drain_den copy_den nodeb vmid vclamp
+ servo )
set loop_paths = ( xdut.xtia xdut.xin1 xdut.xin1 xdut.xin2 xdut.xin2 xdut.xden xdut.xden
+ xdut.xden xdut.xsub xdut.xref xdut.xref xdut.xservo )
set loop_tags = ( tia pin drain pin drain pin drain copy nodeb vmid vclamp servo )
set loop_count = 12

if $?reading = 0

  * TRANSIENT RESET
  set failures = 0
  set worst = 1000
  set read_times = ( )
  foreach state $states
    let read = read_$state
    set read_times = ( $read_times "$&read" )
  end
  let last_read = read_np_high + 1u
  save v(ready) v(xdut.nulling) v(xdut.rst_fg) v(xdut.drive_y) v(xdut.drive_x) v(xdut.blank)
  + v(s1) v(s2) v(s3)

  * READS
  * A read whose control lines are not in the expected phase (the sequence moved) fails.
  set s1_reads = ( )
  set s2_reads = ( )
  set s3_reads = ( )
  let index = 1
  foreach state $states
    set number = "$&index"
    delete all
    stop when time > $read_times[$number]
    if index = 1
      tran 1u $&last_read uic
    else
      resume
    end
    let last = length(time) - 1
    set check = $checks[$number]
    strcmp is_ready $check ready
    strcmp is_nulling $check nulling
    if $is_ready = 0
      let in_phase = v(ready)[last] gt 0.6
    else
      if $is_nulling = 0
        let in_phase = v(xdut.nulling)[last] gt 0.6 and v(xdut.rst_fg)[last] gt 0.6
      else
        let in_phase = v(xdut.{$check})[last] gt 0.6 and v(xdut.blank)[last] lt 0.3
      end
    end
    if in_phase
      wrnodev state_{$state}.ic
    else
      echo "$check is not in phase at the read of $state"
      let count = $failures + 1
      set failures = "$&count"
    end
    let level = v(s1)[last]
    set s1_reads = ( $s1_reads "$&level" )
    let level = v(s2)[last]
    set s2_reads = ( $s2_reads "$&level" )
    let level = v(s3)[last]
    set s3_reads = ( $s3_reads "$&level" )
    let index = index + 1
  end
  delete all
  rusage time

  * STAND-IN FOR EACH READ
  if $failures = 0
    shell tclsh $ROOT/benches/stability_breaks.tcl cells.spice stability_breaks.spice
    set home_plot = $curplot
    foreach reading 1 2 3 4 5 6 7 8 9 10 11 12 13
      set state = $states[$reading]
      shell tclsh $ROOT/benches/noise_pins.tcl state_{$state}.ic stability_pins.spice $control_lines -- $ammeter_sides
      source benches/stability_op.sp
      remcirc
      setplot $home_plot
    end
  end
  rusage time

  * RESULT
  if $failures = 0
    let phase_margin_deg = $worst
    print phase_margin_deg
  else
    echo "phase margin withheld, $failures checks failed"
  end

else

  * OPERATING POINT
  * The supply ramp and the input levels are replaced by their read values. A failed op leaves
  * no v(vout) of length 1.
  set state = $states[$reading]
  alter vsupply pwl = [ 0 $&supply 1 $&supply ]
  alter vs1 pwl = [ 0 $s1_reads[$reading] 1 $s1_reads[$reading] ]
  alter vs2 pwl = [ 0 $s2_reads[$reading] 1 $s2_reads[$reading] ]
  alter vs3 pwl = [ 0 $s3_reads[$reading] 1 $s3_reads[$reading] ]
  op
  if length(v(vout)) = 1
    let vout_mv = 1e3 * (v(vout) - v(vmid))
    echo "read $state: vout - vmid $&vout_mv mV"

    let loop_index = 1
    while loop_index <= $loop_count
      set number = "$&loop_index"
      set loop = $loop_names[$number]
      set path = $loop_paths[$number]
      set tag = $loop_tags[$number]
      set judged = 1
      strcmp is_servo $loop servo
      strcmp is_copy $loop copy_den
      strcmp is_vmid $loop vmid
      strcmp is_vclamp $loop vclamp
      if $in_null[$reading] = 1
        if $is_servo <> 0 and $is_vmid <> 0 and $is_vclamp <> 0
          set judged = 0
        end
      else
        if $is_servo = 0
          set judged = 0
        end
      end
      if $is_copy = 0 and $in_divider[$reading] = 0
        set judged = 0
      end

      if $judged = 1

        * INJECTIONS
        alter v.{$path}.vbreak_{$tag} acmag = 1
        ac dec 10 10 10meg
        set voltage_plot = $curplot
        alter v.{$path}.vbreak_{$tag} acmag = 0
        alter i.{$path}.ibreak_{$tag} acmag = 1
        ac dec 10 10 10meg
        set current_plot = $curplot
        alter i.{$path}.ibreak_{$tag} acmag = 0

        * RETURN RATIO
        let v1 = {$voltage_plot}.v({$path}.break_{$tag})
        let i2 = -i(v.{$path}.vbreak_{$tag})
        let ratio = -(v1 + i2) / (1 + v1 + i2)
        let gain = db(ratio)
        let phase = 180 / pi * cph(ratio)

        * PHASE MARGIN
        * The loop must start as negative feedback and fall through 0 dB. A second falling
        * crossing, where the gain comes back above 1, is judged as well. The crossings are
        * counted first, so that no measure is left to fail.
        set name = {$loop}_{$state}
        let start = phase[0]
        let points = length(gain)
        let above = gain gt 0
        let falls = mean(above[0,points-2] * (1 - above[1,points-1])) * (points - 1)
        if falls < 0.5
          echo "loop $name has no 0 dB crossing"
          let count = $failures + 1
          set failures = "$&count"
        else
          if abs(start + 45) > 90
            echo "loop $name does not start as negative feedback"
            print start
            let count = $failures + 1
            set failures = "$&count"
          else
            meas ac crossover when gain=0 fall=1
            meas ac phase_at find phase at=crossover
            let margin = 180 + phase_at
            if falls > 1.5
              meas ac second when gain=0 fall=2
              meas ac phase_at find phase at=second
              if 180 + phase_at < margin
                let margin = 180 + phase_at
              end
            end
            let pm_{$name}_deg = margin
            let crossover_{$name}_khz = crossover / 1e3
            print pm_{$name}_deg crossover_{$name}_khz
            if margin < $worst
              set worst = "$&margin"
            end
          end
        end
        destroy $voltage_plot $current_plot
      end
      let loop_index = loop_index + 1
    end
  else
    echo "no operating point at the read of $state"
    let count = $failures + 1
    set failures = "$&count"
  end
end
.endc
.end
