// Sequencer for d_cosim, which wants one input vector and one output vector

`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire [ 4:0] digital_in,
    output wire [21:0] digital_out
);

  // ngspice hands over the first node of each list as the most significant bit
  sequencer core (
      .CLK(digital_in[4]),
      .RST_N(digital_in[3]),
      .START(digital_in[2]),
      .PWR_OK(digital_in[1]),
      .RL_OK(digital_in[0]),
      .FIRE_PWR(digital_out[21]),
      .FIRE_RL(digital_out[20]),
      .CLEAR(digital_out[19]),
      .LO_EN(digital_out[18]),
      .REF_EN(digital_out[17]),
      .REF_HIGH(digital_out[16]),
      .TRIM_RL(digital_out[15:9]),
      .TRIM_PWR(digital_out[8:2]),
      .DONE(digital_out[1]),
      .PASS(digital_out[0])
  );

endmodule
