oravel noise: output noise from 100 Hz to 10 kHz at (0, 0.9) Ib, low range, estimated from .noise

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000
.options sparse

* TIMING
* ready rises about 1.8 ms after the start at tt. The read time counts from it, so a longer
* reset sequence moves only ready_time.
.param ready_time=1.8m
.csparam read_time={ready_time+0.2m}
.csparam supply={vdd}

* PINS
* The clock stops after ready, so the held voltages are read with no edge on the switches.
vclkon clk_on 0 pwl(0 1 {ready_time+0.1m} 1 {ready_time+0.1m+10n} 0)
vpd pd_s 0 0
vrange range_s 0 0
vdiv div_s 0 0

* INPUT LEVELS
* The transient follows each pwl and the operating point takes its dc value, so input 2 sits
* at 0.9 Ib in both. Input 1 is the reference of the noise analysis.
vs1 s1 0 dc 0 ac 1
vs2 s2 0 dc 0.9 pwl(0 0 {ready_time+0.05m} 0 {ready_time+0.06m} 0.9)
vs3 s3 0 0

* DC STAND-INS
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* noise is an estimate from .noise at an operating point. A floating gate or a held node has
* no DC solution there, and the sequencer's outputs are 0 V at an operating point. So after the
* transient reset each floating gate and held node is tied through 1 Gohm, and each control
* line through 1 ohm, to a source set to the voltage read at read_time. Every tie is 1e30 ohm
* during the transient and noiseless, since it stands for charge that no device supplies.
* With 1 Tohm or 10 Gohm ties the operating point does not converge (Newton, gmin and source
* stepping and the transient op all fail). A 1 Gohm tie on a 1.4 pF gate puts a pole near
* 110 Hz, which lowers only the gate-coupled terms at the bottom of the band.
rtie_fg2 xdut.xcore.fg2 tie_fg2 1e30 noisy=0
vtie_fg2 tie_fg2 0 0
rtie_fg4 xdut.xcore.fg4 tie_fg4 1e30 noisy=0
vtie_fg4 tie_fg4 0 0
rtie_fg5 xdut.xcore.fg5 tie_fg5 1e30 noisy=0
vtie_fg5 tie_fg5 0 0
rtie_fg6 xdut.xcore.fg6 tie_fg6 1e30 noisy=0
vtie_fg6 tie_fg6 0 0
rtie_vnull xdut.vnull tie_vnull 1e30 noisy=0
vtie_vnull tie_vnull 0 0
rtie_en xdut.en tie_en 1e30 noisy=0
vtie_en tie_en 0 0
rtie_mute xdut.mute tie_mute 1e30 noisy=0
vtie_mute tie_mute 0 0
rtie_clamp xdut.clamp tie_clamp 1e30 noisy=0
vtie_clamp tie_clamp 0 0
rtie_rst_fg xdut.rst_fg tie_rst_fg 1e30 noisy=0
vtie_rst_fg tie_rst_fg 0 0
rtie_rst_line xdut.rst_line tie_rst_line 1e30 noisy=0
vtie_rst_line tie_rst_line 0 0
rtie_hold xdut.hold tie_hold 1e30 noisy=0
vtie_hold tie_hold 0 0
rtie_nulling xdut.nulling tie_nulling 1e30 noisy=0
vtie_nulling tie_nulling 0 0
rtie_range_q xdut.range_q tie_range_q 1e30 noisy=0
vtie_range_q tie_range_q 0 0
rtie_div_q xdut.div_q tie_div_q 1e30 noisy=0
vtie_div_q tie_div_q 0 0

.control
set core_gates = ( fg2 fg4 fg5 fg6 )
set held_nodes = ( vnull )
set control_lines = ( en mute clamp rst_fg rst_line hold nulling range_q div_q )
save v(vout) v(vmid) v(ready)
foreach gate $core_gates
  save v(xdut.xcore.$gate)
end
foreach node $held_nodes $control_lines
  save v(xdut.$node)
end
tran 1u $&read_time uic

* READ
let last = length(time) - 1
let ready_read = v(ready)[last]
if ready_read < 0.6
  echo "ready is low at the read time, so no operating point is taken"
else
  foreach gate $core_gates
    let level = v(xdut.xcore.$gate)[last]
    alter vtie_$gate dc = $&level
    alter rtie_$gate = 1e9
  end
  foreach node $held_nodes
    let level = v(xdut.$node)[last]
    alter vtie_$node dc = $&level
    alter rtie_$node = 1e9
  end
  foreach line $control_lines
    let level = v(xdut.$line)[last]
    alter vtie_$line dc = $&level
    alter rtie_$line = 1
  end

  * OPERATING POINT
  * The supply ramp starts at 0 V, which an operating point would take, so the ramp is replaced
  * by its final value. The transient's save list would hold back the noise vectors, so it is
  * cleared.
  alter vsupply pwl = [ 0 $&supply 1 $&supply ]
  delete all
  op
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
  let points = length(frequency)
  let f = real(frequency)
  let psd = onoise_spectrum^2
  let width = f[1,points-1] - f[0,points-2]
  let height = (psd[1,points-1] + psd[0,points-2]) / 2
  let replica_power = mean(width * height) * (points - 1)
  let thermal_power = 4 * 1.380649e-23 * 300.15 * $r_ohm / 4 * (f[points-1] - f[0])
  let rhigh_noise_ratio = replica_power / thermal_power
  print rhigh_noise_ratio
  if rhigh_noise_ratio < 0.5
    echo "the rhigh string is silent in .noise, so no noise figure is given"
  else

    * OUTPUT NOISE
    noise v(vout, vmid) vs1 dec 50 100 10k
    set noise_plot = noise3
    .include measure/noise.spice
  end
end
.endc
.end
