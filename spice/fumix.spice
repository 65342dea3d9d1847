* Fumix: 61 GHz receive front end with return-loss self-test
.include sequencer.spice
.include mixer.spice
.include det_core.spice

.subckt fumix LO ANT FWD_RF REV_RF FWD_OUT FWD_REF REV_OUT REV_REF BB_OUT BB_AC IREF
+ BIAS0 BIAS1 BIAS2 CLK RST_N START DONE PASS LO_EN VDD VSS

* bias
Xbias IREF en_n0 en_n1 en_n2 bb vcm iamp ipair_f ipair_r idref_f idref_r icmp_rl icmp_pwr ipwr VDD VSS bias

* receive path
Xmix LO ANT bb vcm VSS mixer
Xcm bb vcm VSS cm_ref
Xamp bb BB_AC BB_OUT iamp VDD VSS bb_amp

* forward detector
* 4 ohm pad: the forward reading gives up the coupler's through loss, so the reading is
* centred (0.25, 0.32 and 0.42 dB off the forward reading at -40, 27 and 125 C, tt)
XRpad_f FWD_RF fwd_pad VSS rsil w=10u l=4.5u m=1 b=0
Xdet_f fwd_pad rf_f ret_f VSS detector
Xcore_f rf_f dref_f ret_f ipair_f FWD_OUT FWD_REF VDD VSS det_core
Xref_f dref_f dref_f ret_f ret_f idref_f VDD VSS det_ref

* reverse detector
Xdet_r REV_RF rf_r ret_r VSS detector
Xcore_r rf_r dref_r ret_r ipair_r REV_OUT REV_REF VDD VSS det_core
Xref_r dref_r dref_r ret_r ret_r idref_r VDD VSS det_ref

* Tap at a tenth of the forward reading, and its dummy on the reverse pair. The return-loss
* comparator takes FWD_REF through the tap's own source resistance (top), so that both of its
* B pins lag the detector outputs alike while det_ref settles.
Xdiv_f FWD_REF tap FWD_OUT VSS top divider
Xdiv_r REV_REF tap_dummy REV_OUT VSS top_dummy divider

* power check and return-loss decision, each comparator with its own trim
Xthr vth_p vth_n ref_en ref_high ipwr VDD VSS pwr_ref
Xcmp_pwr vth_p vth_n FWD_REF FWD_OUT fire_pwr clear
+ trim_pwr6 trim_pwr5 trim_pwr4 trim_pwr3 trim_pwr2 trim_pwr1 trim_pwr0 pwr_ok icmp_pwr VDD VSS comparator
Xcmp_rl REV_REF REV_OUT top tap fire_rl clear
+ trim_rl6 trim_rl5 trim_rl4 trim_rl3 trim_rl2 trim_rl1 trim_rl0 rl_ok icmp_rl VDD VSS comparator

* self-test sequencer
Xseq clk_b rst_n_b start_b pwr_ok rl_ok fire_pwr_en fire_rl_en clear_i lo_en_i ref_en_i ref_high_i
+ trim_rl6_i trim_rl5_i trim_rl4_i trim_rl3_i trim_rl2_i trim_rl1_i trim_rl0_i
+ trim_pwr6_i trim_pwr5_i trim_pwr4_i trim_pwr3_i trim_pwr2_i trim_pwr1_i trim_pwr0_i
+ done_i pass_i VDD VSS sequencer

* comparator clocks: gated in the low half of each enabled cycle
Xinv_clk clk_n clk_b VDD VSS sg13g2_inv_1
Xgate_pwr fire_pwr clk_n fire_pwr_en VDD VSS sg13g2_lgcp_1
Xgate_rl fire_rl clk_n fire_rl_en VDD VSS sg13g2_lgcp_1

* digital pins, latch clear, trim codes and threshold select through kit cells
Xinv_bias0 en_n0 BIAS0 VDD VSS sg13g2_inv_1
Xinv_bias1 en_n1 BIAS1 VDD VSS sg13g2_inv_1
Xinv_bias2 en_n2 BIAS2 VDD VSS sg13g2_inv_1
Xbuf_clk clk_b CLK VDD VSS sg13g2_buf_1
Xbuf_rst rst_n_b RST_N VDD VSS sg13g2_buf_1
Xbuf_start start_b START VDD VSS sg13g2_buf_1
Xbuf_clear clear clear_i VDD VSS sg13g2_buf_1
Xbuf_trim_rl6 trim_rl6 trim_rl6_i VDD VSS sg13g2_buf_1
Xbuf_trim_rl5 trim_rl5 trim_rl5_i VDD VSS sg13g2_buf_1
Xbuf_trim_rl4 trim_rl4 trim_rl4_i VDD VSS sg13g2_buf_1
Xbuf_trim_rl3 trim_rl3 trim_rl3_i VDD VSS sg13g2_buf_1
Xbuf_trim_rl2 trim_rl2 trim_rl2_i VDD VSS sg13g2_buf_1
Xbuf_trim_rl1 trim_rl1 trim_rl1_i VDD VSS sg13g2_buf_1
Xbuf_trim_rl0 trim_rl0 trim_rl0_i VDD VSS sg13g2_buf_1
Xbuf_trim_pwr6 trim_pwr6 trim_pwr6_i VDD VSS sg13g2_buf_1
Xbuf_trim_pwr5 trim_pwr5 trim_pwr5_i VDD VSS sg13g2_buf_1
Xbuf_trim_pwr4 trim_pwr4 trim_pwr4_i VDD VSS sg13g2_buf_1
Xbuf_trim_pwr3 trim_pwr3 trim_pwr3_i VDD VSS sg13g2_buf_1
Xbuf_trim_pwr2 trim_pwr2 trim_pwr2_i VDD VSS sg13g2_buf_1
Xbuf_trim_pwr1 trim_pwr1 trim_pwr1_i VDD VSS sg13g2_buf_1
Xbuf_trim_pwr0 trim_pwr0 trim_pwr0_i VDD VSS sg13g2_buf_1
Xbuf_ref_en ref_en ref_en_i VDD VSS sg13g2_buf_1
Xbuf_ref_high ref_high ref_high_i VDD VSS sg13g2_buf_1
Xbuf_done DONE done_i VDD VSS sg13g2_buf_1
Xbuf_pass PASS pass_i VDD VSS sg13g2_buf_1
Xbuf_lo_en LO_EN lo_en_i VDD VSS sg13g2_buf_1

* pads, with an estimated 80 fF each since the kit's bondpad model is empty
Xpad_fwd_out FWD_OUT bondpad
Xpad_fwd_ref FWD_REF bondpad
Xpad_rev_out REV_OUT bondpad
Xpad_rev_ref REV_REF bondpad
Xpad_bb_out BB_OUT bondpad
Xpad_bb_ac BB_AC bondpad
Xpad_iref IREF bondpad
Xpad_bias0 BIAS0 bondpad
Xpad_bias1 BIAS1 bondpad
Xpad_bias2 BIAS2 bondpad
Xpad_clk CLK bondpad
Xpad_rst_n RST_N bondpad
Xpad_start START bondpad
Xpad_done DONE bondpad
Xpad_pass PASS bondpad
Xpad_lo_en LO_EN bondpad
Xpad_vdd VDD bondpad
Xpad_vss VSS bondpad
Xcpad_fwd_out FWD_OUT VSS cparasitic C=80f
Xcpad_fwd_ref FWD_REF VSS cparasitic C=80f
Xcpad_rev_out REV_OUT VSS cparasitic C=80f
Xcpad_rev_ref REV_REF VSS cparasitic C=80f
Xcpad_bb_out BB_OUT VSS cparasitic C=80f
Xcpad_bb_ac BB_AC VSS cparasitic C=80f
Xcpad_iref IREF VSS cparasitic C=80f
Xcpad_bias0 BIAS0 VSS cparasitic C=80f
Xcpad_bias1 BIAS1 VSS cparasitic C=80f
Xcpad_bias2 BIAS2 VSS cparasitic C=80f
Xcpad_clk CLK VSS cparasitic C=80f
Xcpad_rst_n RST_N VSS cparasitic C=80f
Xcpad_start START VSS cparasitic C=80f
Xcpad_done DONE VSS cparasitic C=80f
Xcpad_pass PASS VSS cparasitic C=80f
Xcpad_lo_en LO_EN VSS cparasitic C=80f
.ends fumix
