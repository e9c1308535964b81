* ============================================================================
* wake_seq_cosim.spice  wake-up sequencer in d_cosim with its bridges
* ============================================================================
* The compiled sequencer is build/rtl/wake_seq.vvp (make rtl). vsup sets the
* bridge threshold and output level, and must follow the supply of the
* corner ({vdd} in a bench).

.subckt wake_seq_cosim clk rst_n en ph2 ph1 ph0 bias_en amp_on d45 d180 d90 ready
+ vsup=1.8

* ----------------------------------------------------------------------------
* Input pins
* ----------------------------------------------------------------------------
* About the input capacitance of a sky130_fd_sc_hd cell pin.
cclk   clk   0  2f
crst   rst_n 0  2f
cen    en    0  2f
cph2   ph2   0  2f
cph1   ph1   0  2f
cph0   ph0   0  2f

aadc [clk rst_n en ph2 ph1 ph0] [clk_d rst_n_d en_d ph2_d ph1_d ph0_d] seq_in
.model seq_in adc_bridge in_low={vsup/2} in_high={vsup/2}
+ rise_delay=20p fall_delay=20p

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* The output delay stands for the clock-to-output delay of a kit flop.
aseq [clk_d rst_n_d en_d ph2_d ph1_d ph0_d]
+ [bias_en_d amp_on_d d45_d d180_d d90_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/wake_seq.vvp"]

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
adac [bias_en_d amp_on_d d45_d d180_d d90_d ready_d]
+ [bias_en_o amp_on_o d45_o d180_o d90_o ready_o] seq_out
.model seq_out dac_bridge out_low=0 out_high={vsup} out_undef={vsup/2}
+ t_rise=100p t_fall=100p

* Output resistance of a single-strength kit flop.
rbias  bias_en_o bias_en 1k
ramp   amp_on_o  amp_on  1k
rd45   d45_o     d45     1k
rd180  d180_o    d180    1k
rd90   d90_o     d90     1k
rready ready_o   ready   1k
.ends wake_seq_cosim
