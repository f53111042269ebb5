oravel reset pair leak: gate-side switch of one pair against its drain-source voltage

.param vdd=1.2

* SUPPLY AND LINES
* The pair is the core's: gate side 0.6u/1u with its well on the gate, line side 0.6u/0.5u
* and hold side 0.3u/1u with their wells on the line, all sg13_hv_pmos. Open, the gate sides
* sit at vdd.
* The line is at the gate's reset level.
vsupply vdd 0 {vdd}
vline line 0 {vdd-0.4}
vgate gate line 0

xsg gate vdd mid gate sg13_hv_pmos w=0.6u l=1u ng=1 m=1
xsl mid vdd line line sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
xsh mid 0 line line sg13_hv_pmos w=0.3u l=1u ng=1 m=1

.control
dc vgate 0 0.06 0.003
.include measure/leak.spice
.endc
.end
