// Sequencer for d_cosim, which wants one input vector and one output vector

`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire [ 4:0] digital_in,
    output wire [10:0] digital_out
);

  // ngspice hands over the first node of each list as the most significant bit
  sequencer core (
      .CLK(digital_in[4]),
      .RST_N(digital_in[3]),
      .START(digital_in[2]),
      .PWR_OK(digital_in[1]),
      .RL_OK(digital_in[0]),
      .FIRE_PWR(digital_out[10]),
      .FIRE_RL(digital_out[9]),
      .CLEAR(digital_out[8]),
      .LO_EN(digital_out[7]),
      .TRIM(digital_out[6:2]),
      .DONE(digital_out[1]),
      .PASS(digital_out[0])
  );

endmodule
