// Wake-up sequencer of the modulator: releases pd, then rst, then raises valid.

// The ngspice bridge reports an error when ngspice steps back by more than one Icarus tick after an
// event, which happened by 1.3 ps at ss_cold with a 1 ps precision. A 1 ns precision absorbs that.
`timescale 1ns / 1ns

module demwake_seq #(
  parameter int RESET_CYCLES = 12,  // clk cycles from pd release to rst release
  parameter int VALID_CYCLES = 10   // clk cycles from rst release to valid
) (
  input  logic clk,    // p1
  input  logic rst_n,  // power-on reset
  input  logic en,     // asynchronous enable
  output logic pd,
  output logic rst,
  output logic valid
);

  // Rising edge of p1, so the outputs move early in p1, away from the sample at its fall and from p2d.

  localparam int LAST = RESET_CYCLES + VALID_CYCLES - 1;
  localparam int WIDTH = $clog2(LAST + 1);

  logic             awake_n;
  logic             enable_sync;
  logic [WIDTH-1:0] count;

  // SLEEP
  // en low clears every flop at once, because the clocks may stop on the same edge.
  assign awake_n = rst_n & en;

  // RELEASE SYNCHRONISER
  // Only enable_sync can see its reset released near a clock edge. Every later flop holds its
  // reset value as data until pd falls, so it cannot go metastable on the release.
  always_ff @(posedge clk or negedge awake_n) begin
    if (!awake_n) begin
      enable_sync <= 1'b0;
      pd          <= 1'b1;
    end else begin
      enable_sync <= 1'b1;
      pd          <= !enable_sync;
    end
  end

  // CYCLE COUNTER
  always_ff @(posedge clk or negedge awake_n) begin
    if (!awake_n) begin
      count <= '0;
    end else if (!pd && count != WIDTH'(LAST)) begin
      count <= count + 1'b1;
    end
  end

  // RESET AND VALID
  always_ff @(posedge clk or negedge awake_n) begin
    if (!awake_n) begin
      rst   <= 1'b1;
      valid <= 1'b0;
    end else begin
      if (!pd && count == WIDTH'(RESET_CYCLES - 1)) begin
        rst <= 1'b0;
      end
      if (!rst && count == WIDTH'(LAST)) begin
        valid <= 1'b1;
      end
    end
  end

endmodule
