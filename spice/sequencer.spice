* Self-test sequencer, run by Verilator through d_cosim

.subckt sequencer CLK RST_N START PWR_OK RL_OK FIRE_PWR FIRE_RL CLEAR LO_EN REF_EN REF_HIGH
+ TRIM_RL6 TRIM_RL5 TRIM_RL4 TRIM_RL3 TRIM_RL2 TRIM_RL1 TRIM_RL0
+ TRIM_PWR6 TRIM_PWR5 TRIM_PWR4 TRIM_PWR3 TRIM_PWR2 TRIM_PWR1 TRIM_PWR0 DONE PASS VDD VSS
abridge_in [CLK RST_N START PWR_OK RL_OK] [clk_d rst_n_d start_d pwr_ok_d rl_ok_d] sequencer_in
acore [clk_d rst_n_d start_d pwr_ok_d rl_ok_d]
+ [fire_pwr_d fire_rl_d clear_d lo_en_d ref_en_d ref_high_d
+ trim_rl6_d trim_rl5_d trim_rl4_d trim_rl3_d trim_rl2_d trim_rl1_d trim_rl0_d
+ trim_pwr6_d trim_pwr5_d trim_pwr4_d trim_pwr3_d trim_pwr2_d trim_pwr1_d trim_pwr0_d done_d pass_d]
+ sequencer_core
abridge_out [fire_pwr_d fire_rl_d clear_d lo_en_d ref_en_d ref_high_d
+ trim_rl6_d trim_rl5_d trim_rl4_d trim_rl3_d trim_rl2_d trim_rl1_d trim_rl0_d
+ trim_pwr6_d trim_pwr5_d trim_pwr4_d trim_pwr3_d trim_pwr2_d trim_pwr1_d trim_pwr0_d done_d pass_d]
+ [FIRE_PWR FIRE_RL CLEAR LO_EN REF_EN REF_HIGH
+ TRIM_RL6 TRIM_RL5 TRIM_RL4 TRIM_RL3 TRIM_RL2 TRIM_RL1 TRIM_RL0
+ TRIM_PWR6 TRIM_PWR5 TRIM_PWR4 TRIM_PWR3 TRIM_PWR2 TRIM_PWR1 TRIM_PWR0 DONE PASS] sequencer_out

* Every bridge gets its own edges, since the XSPICE default is 1 ns.
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_core d_cosim simulation="$ROOT/build/rtl/sequencer.so" delay=10p
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends
