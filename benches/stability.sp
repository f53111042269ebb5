oravel stability: phase margin of every feedback loop, both ranges, at both ends of its current
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/oravel_ref.spice
.include ../build/netlist/oravel_in.spice
.include ../build/netlist/oravel_sub.spice
.include ../build/netlist/oravel_tia.spice
.include ../build/netlist/oravel_servo.spice
.include ../build/netlist/oravel_core.spice

.param vdd=1.2
.options method=gear reltol=1e-4

* The deck is simulated in five parts, one group of blocks at a time, chosen by part. Gmin
* stepping fails on all of them together at some corners, while each group converges alone.
.param part=1

* SUPPLIES
* mid_drive carries the test signal into the non-inverting input of each loop amplifier. Every
* source, load and node that must stay still returns to mid_quiet.
vsupply vdd 0 {vdd}
vmid_drive mid_drive 0 {vdd/2} ac 1
vmid_quiet mid_quiet 0 {vdd/2}

* REFERENCE STAND-IN
* The bench cells take their bias lines through ideal buffers from these diodes. A 10 nA diode
* inside a high-gain loop keeps Newton from converging at the operating point.
xnunit nunit nunit 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
inunit vdd nunit 10n
xpunit punit punit vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
ipunit punit 0 10n
xpden_low1 pden_low pden_low vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
xpden_low2 pden_low pden_low vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
xpden_low3 pden_low pden_low vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
xpden_low4 pden_low pden_low vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
ipden_low pden_low 0 10n
xpden_high1 pden_high pden_high vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
xpden_high2 pden_high pden_high vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
xpden_high3 pden_high pden_high vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
xpden_high4 pden_high pden_high vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
ipden_high pden_high 0 40n

* diode-connected core device at K*Ib, the gate line of the copies M3 and M7
xcopy_diode copy_line copy_line vdd vdd sg13_hv_pmos w=240u l=0.75u ng=16 m=1
icopy_diode copy_line 0 60n

* BENCH CELLS
.subckt tia_bench vdd vmid quiet range nunit punit copy_line inn vout
enbias nbias 0 nunit 0 1
epbias pbias 0 punit 0 1
ecopies copies 0 copy_line 0 1
xtia vdd 0 vdd range nbias pbias vmid inn vout oravel_tia
cout vout 0 2p
xservo_input quiet vout quiet 0 sg13_lv_nmos w=8u l=16u ng=1 m=1

* node A: wiring, M3 and M7, the subtractor output
cnodea inn 0 1p
xm3 inn copies vdd vdd sg13_hv_pmos w=240u l=0.75u ng=16 m=1
xm7 inn copies vdd vdd sg13_hv_pmos w=240u l=0.75u ng=16 m=1
xsub vdd 0 quiet pbias nodeb inn oravel_sub
inodeb vdd nodeb 120n
cnodeb nodeb 0 0.25p
.ends

.subckt receiver_bench vdd vmid quiet range punit pden_unit pin
epbias pbias 0 punit 0 1
epden pden 0 pden_unit 0 1
xin vdd 0 vmid pin out pden pden pbias range 0 vdd 0 0 0 trim rst 0 0 vdd oravel_in
* vrst replica, which the trim's reset pair passes to the trim gate
xrst rst rst vdd vdd sg13_hv_pmos w=40u l=0.75u ng=4 m=1
irst rst 0 10n
rsource pin quiet 200meg
csource pin quiet 1p
xdiode out out vdd vdd sg13_hv_pmos w=240u l=0.75u ng=16 m=1
.ends

.subckt nodeb_bench vdd vmid quiet punit nodeb
epbias pbias 0 punit 0 1
xsub vdd 0 vmid pbias nodeb quiet oravel_sub
cdrains nodeb 0 0.25p
.ends

* The load currents are those of the reference's own bench: 150 nA on vmid and 100 nA on
* vclamp, the latter spread over the three clamped diode nodes.
.subckt reference_bench vdd quiet vmid vclamp mid_load=0 clamp_load=0
xref vdd 0 vdd 0 0 vmid vclamp rst nbias pbias pden quiet oravel_ref
cmid vmid 0 10p
imid vmid 0 {mid_load}
cvb vclamp 0 0.5p
xclamp2 diode2 vdd vclamp 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xclamp4 diode4 vdd vclamp 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xclamp6 diode6 vdd vclamp 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
cdiode2 diode2 0 1p
cdiode4 diode4 0 1p
cdiode6 diode6 0 1p
idiode2 diode2 0 {clamp_load/3}
idiode4 diode4 0 {clamp_load/3}
idiode6 diode6 0 {clamp_load/3}
.ends

* During null every reset pair of the core is closed, so no gate floats and the core can be
* simulated as it is: fg5 follows the servo output, the other gates follow vrst. Mute and clamp
* hold the diode nodes at vclamp. The servo alone takes its vmid input from servo_mid.
.subckt servo_bench vdd quiet range nunit punit servo_mid vout
enbias nbias 0 nunit 0 1
epbias pbias 0 punit 0 1
xtia vdd 0 vdd range nbias pbias quiet nodea vout oravel_tia
cout vout 0 2p
cnodea nodea 0 1p
xsub vdd 0 quiet pbias nodeb nodea oravel_sub
xservo vdd 0 vdd servo_mid vout rst nbias vnull vdd 0 0 0 vdd 0 vdd trim_y trim_x oravel_servo
rtrim_y trim_y rst 1g
rtrim_x trim_x rst 1g
xcore vdd 0 clamp_level clamp_level rst vnull n2 n4 n6 nodea nodeb vdd 0 0 vdd oravel_core
vclamp_level clamp_level 0 {vdd*3/7}

* receiver outputs, muted
in2 n2 0 60n
in4 n4 0 60n
in6 n6 0 60n

* vrst replica
xrst rst rst vdd vdd sg13_hv_pmos w=40u l=0.75u ng=4 m=1
irst rst 0 10n
.ends

.if (part == 1)
* TIA
* Each operating point has two copies. The forward copy takes a test current into node A, the
* feedback copy takes mid_drive. Input current into node A at both ends of the output swing.
xforward_tia_low_neg vdd mid_quiet mid_quiet 0 nunit punit copy_line forward_inn_tia_low_neg forward_vout_tia_low_neg tia_bench
xforward_tia_low_pos vdd mid_quiet mid_quiet 0 nunit punit copy_line forward_inn_tia_low_pos forward_vout_tia_low_pos tia_bench
xforward_tia_high_neg vdd mid_quiet mid_quiet vdd nunit punit copy_line forward_inn_tia_high_neg forward_vout_tia_high_neg tia_bench
xforward_tia_high_pos vdd mid_quiet mid_quiet vdd nunit punit copy_line forward_inn_tia_high_pos forward_vout_tia_high_pos tia_bench
xfeedback_tia_low_neg vdd mid_drive mid_quiet 0 nunit punit copy_line feedback_inn_tia_low_neg feedback_vout_tia_low_neg tia_bench
xfeedback_tia_low_pos vdd mid_drive mid_quiet 0 nunit punit copy_line feedback_inn_tia_low_pos feedback_vout_tia_low_pos tia_bench
xfeedback_tia_high_neg vdd mid_drive mid_quiet vdd nunit punit copy_line feedback_inn_tia_high_neg feedback_vout_tia_high_neg tia_bench
xfeedback_tia_high_pos vdd mid_drive mid_quiet vdd nunit punit copy_line feedback_inn_tia_high_pos feedback_vout_tia_high_pos tia_bench
iforward_tia_low_neg 0 forward_inn_tia_low_neg dc -60n ac 1
iforward_tia_low_pos 0 forward_inn_tia_low_pos dc 60n ac 1
iforward_tia_high_neg 0 forward_inn_tia_high_neg dc -60n ac 1
iforward_tia_high_pos 0 forward_inn_tia_high_pos dc 60n ac 1
ifeedback_tia_low_neg 0 feedback_inn_tia_low_neg dc -60n
ifeedback_tia_low_pos 0 feedback_inn_tia_low_pos dc 60n
ifeedback_tia_high_neg 0 feedback_inn_tia_high_neg dc -60n
ifeedback_tia_high_pos 0 feedback_inn_tia_high_pos dc 60n

.elseif (part == 2)
* RECEIVERS
* Pin current of -0.9, 0 and 0.9 Ib from the Norton source
xin_low_neg vdd mid_drive mid_quiet 0 punit pden_low pin_in_low_neg receiver_bench
xin_low_zero vdd mid_drive mid_quiet 0 punit pden_low pin_in_low_zero receiver_bench
xin_low_pos vdd mid_drive mid_quiet 0 punit pden_low pin_in_low_pos receiver_bench
xin_high_neg vdd mid_drive mid_quiet vdd punit pden_high pin_in_high_neg receiver_bench
xin_high_zero vdd mid_drive mid_quiet vdd punit pden_high pin_in_high_zero receiver_bench
xin_high_pos vdd mid_drive mid_quiet vdd punit pden_high pin_in_high_pos receiver_bench
ipin_in_low_neg mid_quiet pin_in_low_neg -9n
ipin_in_low_zero mid_quiet pin_in_low_zero 0
ipin_in_low_pos mid_quiet pin_in_low_pos 9n
ipin_in_high_neg mid_quiet pin_in_high_neg -36n
ipin_in_high_zero mid_quiet pin_in_high_zero 0
ipin_in_high_pos mid_quiet pin_in_high_pos 36n

* NODE B
xnodeb_60na vdd mid_drive mid_quiet punit nodeb_60na nodeb_bench
xnodeb_450na vdd mid_drive mid_quiet punit nodeb_450na nodeb_bench
inodeb_60na vdd nodeb_60na 60n
inodeb_450na vdd nodeb_450na 450n

.elseif (part == 3)
* REFERENCE BUFFERS
* Each copy tests its vmid and vclamp buffers together. Their non-inverting inputs are the
* divider taps inside the cell, so the test signal is a current into each tap (mid_tap and
* clamp_tap).
xref_idle vdd mid_quiet vmid_idle vclamp_idle reference_bench
xref_source vdd mid_quiet vmid_source vclamp_source reference_bench mid_load=150n clamp_load=100n
xref_sink vdd mid_quiet vmid_sink vclamp_sink reference_bench mid_load=-150n clamp_load=-100n
itap_vmid_idle 0 xref_idle.xref.mid_tap dc 0 ac 1
itap_vmid_source 0 xref_source.xref.mid_tap dc 0 ac 1
itap_vmid_sink 0 xref_sink.xref.mid_tap dc 0 ac 1
itap_vclamp_idle 0 xref_idle.xref.clamp_tap dc 0 ac 1
itap_vclamp_source 0 xref_source.xref.clamp_tap dc 0 ac 1
itap_vclamp_sink 0 xref_sink.xref.clamp_tap dc 0 ac 1

.elseif (part == 4)
* SERVO
* The hold capacitor also drives vrst, and with it the gates of M1, M3 and M7, against the path
* through M5. Both paths start at the servo input pair, where the test signal enters.
xservo_low vdd mid_quiet 0 nunit punit mid_drive vout_servo_low servo_bench

.else
* servo at the high range
xservo_high vdd mid_quiet vdd nunit punit mid_drive vout_servo_high servo_bench
.endif

.control
set tia_loops = ( tia_low_neg tia_low_pos tia_high_neg tia_high_pos )
set receiver_loops = ( in_low_neg in_low_zero in_low_pos in_high_neg in_high_zero in_high_pos )
set nodeb_loops = ( nodeb_60na nodeb_450na )
set reference_cases = ( idle source sink )
set failures = 0
set worst = 1000

* A failed operating point falls back to a transient long enough for the servo's hold
* capacitor, instead of the default 10 us that leaves it unsettled. Gmin stepping fails on the
* servo part at ss_cold. With 10 us steps the transient stopped with "timestep too small" in one
* of the servo parts at tt and ss_cold, and with a supply ramp it settled off the null.
optran 1 1 1 1u 10m 0

foreach part 1 2 3 4 5
  alterparam part = $part
  reset

  * SAVED NODES
  if $part = 1
    foreach loop $tia_loops
      save v(forward_inn_$loop) v(forward_vout_$loop) v(feedback_inn_$loop) v(feedback_vout_$loop)
    end
    set loops = ( $tia_loops )
  end
  if $part = 2
    foreach loop $receiver_loops
      save v(x{$loop}.xin.x)
    end
    foreach loop $nodeb_loops
      save v($loop)
    end
    set loops = ( $receiver_loops $nodeb_loops )
  end
  if $part = 3
    foreach case $reference_cases
      save v(vmid_$case) v(xref_{$case}.xref.mid_tap) v(vclamp_$case) v(xref_{$case}.xref.clamp_tap)
    end
    set loops = ( vmid_idle vmid_source vmid_sink vclamp_idle vclamp_source vclamp_sink )
  end
  if $part = 4
    set loops = ( servo_low )
    save v(vout_servo_low)
  end
  if $part = 5
    set loops = ( servo_high )
    save v(vout_servo_high)
  end
  save v(mid_drive) v(mid_quiet)

  option keepopinfo
  ac dec 20 0.1 10meg
  option nokeepopinfo
  set sweep = $curplot

  * OPERATING POINT
  * Every loop is checked at the bias it is meant to have before its margin is trusted.
  setplot previous
  if $part = 1
    foreach loop $tia_loops
      let vout_{$loop}_mv = (v(forward_vout_$loop) - v(mid_quiet))*1e3
      let twin_$loop = abs(v(feedback_vout_$loop) - v(forward_vout_$loop))
      let swing_$loop = abs(v(forward_vout_$loop) - v(mid_quiet))
      print vout_{$loop}_mv
      if swing_$loop < 0.1 or twin_$loop > 1e-3
        echo "operating point of loop $loop is off"
        let count = $failures + 1
        set failures = "$&count"
      end
    end
  end
  if $part = 2
    foreach loop $receiver_loops
      let x_{$loop}_mv = (v(x{$loop}.xin.x) - v(mid_quiet))*1e3
      let offset_$loop = abs(v(x{$loop}.xin.x) - v(mid_quiet))
      print x_{$loop}_mv
      if offset_$loop > 20e-3
        echo "operating point of loop $loop is off"
        let count = $failures + 1
        set failures = "$&count"
      end
    end
    foreach loop $nodeb_loops
      let {$loop}_mv = (v($loop) - v(mid_quiet))*1e3
      let offset_$loop = abs(v($loop) - v(mid_quiet))
      print {$loop}_mv
      if offset_$loop > 20e-3
        echo "operating point of loop $loop is off"
        let count = $failures + 1
        set failures = "$&count"
      end
    end
  end
  if $part = 3
    foreach case $reference_cases
      let vmid_{$case}_v = v(vmid_$case)
      let vclamp_{$case}_v = v(vclamp_$case)
      print vmid_{$case}_v vclamp_{$case}_v
      let mid_error_$case = abs(v(vmid_$case) - v(mid_quiet))
      let clamp_error_$case = abs(v(vclamp_$case) - v(xref_{$case}.xref.clamp_tap))
      if mid_error_$case > 10e-3 or clamp_error_$case > 10e-3
        echo "operating point of reference copy $case is off"
        let count = $failures + 1
        set failures = "$&count"
      end
    end
  end
  if $part > 3
    foreach loop $loops
      let vout_{$loop}_mv = (v(vout_$loop) - v(mid_quiet))*1e3
      let offset_$loop = abs(v(vout_$loop) - v(mid_quiet))
      print vout_{$loop}_mv
      if offset_$loop > 5e-3
        echo "operating point of loop $loop is off"
        let count = $failures + 1
        set failures = "$&count"
      end
    end
  end
  setplot $sweep

  * LOOP GAINS
  * The TIA loop closes inside the cell, so its gain is the product of the feedback path, read
  * on the feedback copy, and the forward gain, read on the forward copy at the same operating
  * point. Checked at the three corners against a cell with the gate of MINM broken out for a
  * voltage and a current injection, it reads up to 3.5 degrees low.
  if $part = 1
    foreach loop $tia_loops
      let feedback_$loop = v(feedback_inn_$loop)/v(feedback_vout_$loop)
      let loop_$loop = -(v(forward_vout_$loop)/v(forward_inn_$loop))*feedback_$loop
    end
  end

  * The other loops have symmetrical input pairs, so their gain follows from the signal v at the
  * inverting input as v/(u - v), u being the test signal at the non-inverting input. Checked the
  * same way at the broken-out inverting input (the servo at its input wire), it is within 0.4
  * degrees.
  if $part = 2
    foreach loop $receiver_loops
      let loop_$loop = v(x{$loop}.xin.x)/(v(mid_drive) - v(x{$loop}.xin.x))
    end
    foreach loop $nodeb_loops
      let loop_$loop = v($loop)/(v(mid_drive) - v($loop))
    end
  end
  if $part = 3
    foreach case $reference_cases
      let loop_vmid_$case = v(vmid_$case)/(v(xref_{$case}.xref.mid_tap) - v(vmid_$case))
      let loop_vclamp_$case = v(vclamp_$case)/(v(xref_{$case}.xref.clamp_tap) - v(vclamp_$case))
    end
  end
  if $part > 3
    foreach loop $loops
      let loop_$loop = v(vout_$loop)/(v(mid_drive) - v(vout_$loop))
    end
  end

  * PHASE MARGINS
  * A loop without a falling 0 dB crossing, or with positive feedback at low frequency, prints
  * no margin and withholds the final figure.
  foreach loop $loops
    let gain_{$loop} = db(loop_$loop)
    let phase_{$loop} = 180/pi*cph(loop_$loop)
    let start_{$loop} = phase_{$loop}[0]
    let crossover_{$loop} = -1
    meas ac crossover_$loop when gain_$loop=0 fall=1
    if crossover_$loop < 0
      echo "loop $loop has no 0 dB crossing"
      let count = $failures + 1
      set failures = "$&count"
    else
      if abs(start_$loop + 45) > 90
        echo "loop $loop does not start as negative feedback"
        print start_$loop
        let count = $failures + 1
        set failures = "$&count"
      else
        let phase_at_{$loop} = -1000
        meas ac phase_at_$loop find phase_$loop at=crossover_$loop
        let pm_{$loop} = 180 + phase_at_$loop
        let crossover_khz_{$loop} = crossover_$loop/1e3
        print pm_$loop crossover_khz_$loop
        let margin = pm_$loop
        if margin < $worst
          set worst = "$&margin"
        end
      end
    end
  end
  destroy all
end

if $failures = 0
  let phase_margin_deg = $worst
  print phase_margin_deg
else
  echo "phase margin withheld, $failures checks failed"
end
.endc
.end
