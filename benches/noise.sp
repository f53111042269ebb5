oravel noise: output noise from 100 Hz to 10 kHz at (0, 0.9) Ib, low range, estimated from .noise

.include harness.spice

.param vdd=1.2
.param clk_pulses={start_pulses}
.options sparse

* TIMING
.param read_time={t_start+0.2m}
.csparam read_time={read_time}
.csparam supply={vdd}

* PINS
* The clock stops after ready, so the held voltages are read with no edge on the switches.
vclkon clk_on 0 pwl(0 1 {t_start-0.1m} 1 {t_start-0.1m+10n} 0)
vpd pd_s 0 0
vrange range_s 0 0
vdiv div_s 0 0

* INPUT LEVELS
* The transient follows each pwl and the operating point takes its dc value, so input 2 sits
* at 0.9 Ib in both. Input 1 is the reference of the noise analysis.
vs1 s1 0 dc 0 ac 1
vs2 s2 0 dc 0.9 pwl(0 0 {t_start} 0 {t_start+10u} 0.9)
vs3 s3 0 0

* DC STAND-IN
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
* is an estimate from .noise at an operating point. The cosimulated sequencer cannot start
* twice in one ngspice process, because Icarus refuses to rerun its VVP simulation, so this
* control block runs twice. The first pass runs the transient reset and writes every node
* voltage at the read time. benches/noise_op.sp then loads run.sp again with the sequencer
* replaced by sources, and the second pass takes the op and the noise in that circuit.

.control
* The receiver side of each ammeter on the diode feeds stays unheld (noise_pins.tcl).
set ammeter_sides = ( n2_feed n4_feed n6_feed )
set control_lines = ( en mute clamp rst_fg rst_line hold nulling inject_x inject_y chop blank
+ drive_y tie_y drive_x tie_x range_q div_q )

if $?dc_stand_in = 0

  * TRANSIENT RESET
  save v(ready)
  tran 1u $&read_time uic

  * READ
  let last = length(time) - 1
  let ready_read = v(ready)[last]
  if ready_read > 0.6
    * wrnodev rounds to six significant digits, about 1 uV here.
    wrnodev noise_read.ic
    shell tclsh $ROOT/benches/noise_pins.tcl noise_read.ic noise_pins.spice $control_lines -- $ammeter_sides
    set dc_stand_in
    source benches/noise_op.sp
  else
    echo "ready is low at the read time, so no operating point is taken"
  end

else

  * OPERATING POINT
  * The supply ramp starts at 0 V, which an operating point would take, so the ramp is replaced
  * by its final value. A failed op leaves an empty plot or the transient's as the current one,
  * and a condition that cannot be evaluated is false.
  alter vsupply pwl = [ 0 $&supply 1 $&supply ]
  op
  if length(v(vout)) = 1
    let offset_mv = 1e3 * (v(vout) - v(vmid))
    print offset_mv
    let ib = abs(i(vib))
    let r_replica = 0.1 / abs(i(vra))
    set ib_read = "$&ib"
    set r_ohm = "$&r_replica"
    set kgain = 8

    * RHIGH NOISE
    * The replica string, tapped in its middle, must show at least the thermal noise of R/4
    * before the output noise is trusted.
    alter vra ac = 1
    noise v(r3) vra dec 50 100 10k
    setplot noise1
    strcmp plot_differs $curplot noise1
    let rhigh_noise_ratio = 0
    if $plot_differs = 0
      let points = length(frequency)
      let f = real(frequency)
      let psd = onoise_spectrum^2
      let width = f[1,points-1] - f[0,points-2]
      let height = (psd[1,points-1] + psd[0,points-2]) / 2
      let replica_power = mean(width * height) * (points - 1)
      let thermal_power = 4 * 1.380649e-23 * 300.15 * $r_ohm / 4 * (f[points-1] - f[0])
      let rhigh_noise_ratio = replica_power / thermal_power
    end
    print rhigh_noise_ratio
    if rhigh_noise_ratio >= 0.5

      * OUTPUT NOISE
      noise v(vout, vmid) vs1 dec 50 100 10k
      set noise_plot = noise3
      .include measure/noise.spice
    else
      echo "the rhigh string is silent in .noise, so no noise figure is given"
    end
  else
    echo "the operating point failed, so no noise figure is given"
  end
end
.endc
.end
