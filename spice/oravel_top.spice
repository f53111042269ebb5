.subckt oravel_top vdd vss iin1 iin2 iden vout vmid ibout clk rst_n fg_reset pd range div ready

* SEQUENCER
xseq vdd vss clk rst_n fg_reset pd range div en mute clamp rst_fg rst_line hold nulling
+ inject_x inject_y chop blank drive_y tie_y drive_x tie_x range_q div_q ready oravel_seq_cosim

* COMPLEMENTS
* The reset switches are pMOS, closed while their line is low.
xinvfg rst_fg_n rst_fg vdd vss sg13g2_inv_1
xinvln rst_line_n rst_line vdd vss sg13g2_inv_1
xinvho hold_n hold vdd vss sg13g2_inv_1

* REFERENCE
xref vdd vss en range_q div_q vmid vclamp vrst nbias pbias pden ibout oravel_ref

* RECEIVERS
* The x receiver takes the test current during the y null and carries the x trim.
xin1 vdd vss vmid iin1 n4_feed pden pden pbias range_q mute vdd vss inject_x chop trim_x vrst rst_fg_n
+ rst_line_n hold_n oravel_in
xin2 vdd vss vmid iin2 n6_feed pden pden pbias range_q mute vdd vss inject_y chop trim_y vrst rst_fg_n
+ rst_line_n hold_n oravel_in
xden vdd vss vmid iden n2_feed pden pden pbias range_q div_q oravel_den

* DIODE FEEDS
* Zero-volt ammeters, so that a bench reads the core's bias currents.
vfeed_n2 n2 n2_feed 0
vfeed_n4 n4 n4_feed 0
vfeed_n6 n6 n6_feed 0

* CORE
* The bias devices' second inputs (vb) sit on vdd, so that after the reset the whole loop follows
* the supply and only the copies' drains see a step.
xcore vdd vss vdd vclamp vrst vnull n2 n4 n6 nodea nodeb clamp rst_fg_n rst_line_n hold_n
+ oravel_core

* OUTPUT PATH
xsub vdd vss vmid pbias nodeb nodea oravel_sub
xtia vdd vss en range_q nbias pbias vmid nodea vout oravel_tia
xservo vdd vss nulling vmid vout vrst nbias vnull hold_n chop blank drive_y tie_y drive_x tie_x
+ trim_y trim_x oravel_servo

.ends oravel_top
