.subckt oravel_seq_cosim vdd vss clk rst_n fg_reset pd range div en mute clamp rst_fg rst_line hold nulling
+ inject_x inject_y chop blank drive_y tie_y drive_x tie_x range_q div_q ready

* INPUT BRIDGES
* Both thresholds sit at vdd/2. A band between them would pass an unknown on every
* edge, and Icarus takes 0 to x and x to 1 as two rising edges of clk.
ain [clk rst_n fg_reset pd range div]
+ [clk_d rst_n_d fg_reset_d pd_d range_d div_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* SEQUENCER
aseq [clk_d rst_n_d fg_reset_d pd_d range_d div_d]
+ [en_d mute_d clamp_d rst_fg_d rst_line_d hold_d nulling_d inject_x_d inject_y_d chop_d blank_d drive_y_d
+ tie_y_d drive_x_d tie_x_d range_q_d div_q_d ready_d] seqmodel
.model seqmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/oravel_seq.vvp"]

* OUTPUT BRIDGES
aout [en_d mute_d clamp_d rst_fg_d rst_line_d hold_d nulling_d inject_x_d inject_y_d chop_d blank_d drive_y_d
+ tie_y_d drive_x_d tie_x_d range_q_d div_q_d ready_d]
+ [en_a mute_a clamp_a rst_fg_a rst_line_a hold_a nulling_a inject_x_a inject_y_a chop_a blank_a drive_y_a
+ tie_y_a drive_x_a tie_x_a range_q_a div_q_a ready_a] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* OUTPUT CELLS
xen en en_a vdd vss sg13g2_buf_1
xmute mute mute_a vdd vss sg13g2_buf_1
xclamp clamp clamp_a vdd vss sg13g2_buf_1
xrst_fg rst_fg rst_fg_a vdd vss sg13g2_buf_1
xrst_line rst_line rst_line_a vdd vss sg13g2_buf_1
xhold hold hold_a vdd vss sg13g2_buf_1
xnulling nulling nulling_a vdd vss sg13g2_buf_1
xinject_x inject_x inject_x_a vdd vss sg13g2_buf_1
xinject_y inject_y inject_y_a vdd vss sg13g2_buf_1
xchop chop chop_a vdd vss sg13g2_buf_1
xblank blank blank_a vdd vss sg13g2_buf_1
xdrive_y drive_y drive_y_a vdd vss sg13g2_buf_1
xtie_y tie_y tie_y_a vdd vss sg13g2_buf_1
xdrive_x drive_x drive_x_a vdd vss sg13g2_buf_1
xtie_x tie_x tie_x_a vdd vss sg13g2_buf_1
xrange_q range_q range_q_a vdd vss sg13g2_buf_1
xdiv_q div_q div_q_a vdd vss sg13g2_buf_1
xready ready ready_a vdd vss sg13g2_buf_1

.ends oravel_seq_cosim
