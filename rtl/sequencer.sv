// Self-test sequencer. A rising START, sampled by CLK, clears DONE and PASS and runs eleven cycles:
// a power check with the LO off, a seven-bit offset-trim search of both comparators with the LO still
// off, and a final decision of both comparators with the LO on. The power threshold is switched out
// while its comparator is trimmed, so the search nulls the offsets alone. The comparators fire in the
// low half of a cycle through clock gates, so each FIRE output is an enable for the cycle that follows
// the rising edge. DONE, PASS and both trim codes hold until the next START or reset.

`timescale 1ns / 1ps

module sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       PWR_OK,
    input  logic       RL_OK,
    output logic       FIRE_PWR,
    output logic       FIRE_RL,
    output logic       CLEAR,
    output logic       LO_EN,
    output logic       REF_EN,
    output logic       REF_HIGH,
    output logic [6:0] TRIM_RL,
    output logic [6:0] TRIM_PWR,
    output logic       DONE,
    output logic       PASS
);

  localparam logic [6:0] TRIM_MID = 7'b1000000;

  localparam logic [3:0] POWER_CHECK = 4'd1;
  localparam logic [3:0] SEARCH_FIRST = 4'd2;
  localparam logic [3:0] SEARCH_LAST = 4'd8;
  localparam logic [3:0] RECLEAR = 4'd9;
  localparam logic [3:0] DECIDE = 4'd10;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] start_sync;
  logic       start_last;
  logic       start_edge;
  logic       busy;
  logic [3:0] cycle;
  logic [2:0] trial_bit;
  logic       lo_window;
  logic       lo_window_late;

  // reset release
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  // RST_N also gates the synchronised reset directly, so the outputs clear at time zero in
  // simulation even before the first clock edge.
  assign reset_n = reset_sync[1] & RST_N;

  // START synchroniser and edge
  // These flops keep sampling through reset, so a START held high across reset is not
  // mistaken for a new edge, and a START right after reset is not lost.
  always_ff @(posedge CLK) begin
    start_sync <= {start_sync[0], START};
    start_last <= start_sync[1];
  end

  assign start_edge = start_sync[1] & ~start_last;

  // trial bit of the search, most significant first
  assign trial_bit = 3'(SEARCH_LAST - cycle);

  // sequence
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      busy      <= 1'b0;
      cycle     <= '0;
      FIRE_PWR  <= 1'b0;
      FIRE_RL   <= 1'b0;
      CLEAR     <= 1'b1;
      lo_window <= 1'b0;
      REF_EN    <= 1'b1;
      REF_HIGH  <= 1'b1;
      TRIM_RL   <= TRIM_MID;
      TRIM_PWR  <= TRIM_MID;
      DONE      <= 1'b0;
      PASS      <= 1'b0;
    end else begin
      FIRE_PWR <= 1'b0;
      FIRE_RL  <= 1'b0;
      CLEAR    <= 1'b0;

      if (!busy) begin
        if (start_edge) begin
          busy  <= 1'b1;
          cycle <= '0;
          CLEAR    <= 1'b1;
          REF_EN   <= 1'b1;
          REF_HIGH <= 1'b1;
          TRIM_RL  <= TRIM_MID;
          TRIM_PWR <= TRIM_MID;
          DONE     <= 1'b0;
          PASS     <= 1'b0;
        end
      end else begin
        cycle <= cycle + 4'd1;

        case (cycle)
          4'd0: FIRE_PWR <= 1'b1;

          // A powered LO before LO_EN would make the search null the load's own signal.
          POWER_CHECK:
          if (PWR_OK) begin
            busy <= 1'b0;
            DONE <= 1'b1;
          end else begin
            REF_EN   <= 1'b0;
            FIRE_PWR <= 1'b1;
            FIRE_RL  <= 1'b1;
          end

          // A fail at a trial code means the code is too high, so its bit is dropped.
          SEARCH_FIRST, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, SEARCH_LAST: begin
            if (!RL_OK) TRIM_RL[trial_bit] <= 1'b0;
            if (!PWR_OK) TRIM_PWR[trial_bit] <= 1'b0;
            if (cycle == SEARCH_LAST) begin
              CLEAR     <= 1'b1;
              lo_window <= 1'b1;
              REF_EN    <= 1'b1;
              REF_HIGH  <= 1'b0;
            end else begin
              TRIM_RL[trial_bit-3'd1]  <= 1'b1;
              TRIM_PWR[trial_bit-3'd1] <= 1'b1;
              FIRE_PWR <= 1'b1;
              FIRE_RL  <= 1'b1;
            end
          end

          RECLEAR: begin
            FIRE_PWR <= 1'b1;
            FIRE_RL  <= 1'b1;
          end

          DECIDE: begin
            busy      <= 1'b0;
            lo_window <= 1'b0;
            DONE      <= 1'b1;
            PASS      <= PWR_OK & RL_OK;
          end

          default: busy <= 1'b0;
        endcase
      end
    end

  // LO request
  // LO_EN rises on the falling edge of the re-clear cycle, half a cycle after the latches were
  // cleared, and falls with the rising edge that ends the decision cycle.
  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) lo_window_late <= 1'b0;
    else lo_window_late <= lo_window;

  assign LO_EN = lo_window & lo_window_late;

endmodule
