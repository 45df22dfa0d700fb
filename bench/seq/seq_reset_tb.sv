`timescale 1ps / 1ps

module seq_reset_tb;

  localparam longint PERIOD = 195312;
  localparam longint HIGH = 90000;
  localparam int CASES = 4;
  localparam int RESET_PERIODS = 4;
  localparam int RUN_PERIODS = 40;  // past valid, which rises 34 edges after the release

  // CASES
  // Each case is an instance of its own, so that every one starts from power-on with X in its flops.
  //   case 0: en low, clock running through the reset
  //   case 1: en high, clock running
  //   case 2: en low, clock held low until after the release
  //   case 3: en high, clock held low
  logic             clock_running;
  logic             clock_held;
  logic             rst_n;
  logic [CASES-1:0] en;
  wire  [CASES-1:0] pd, rst, valid;

  genvar index;
  for (index = 0; index < CASES; index++) begin : cases
    demwake_seq dut (
      .clk  (index < 2 ? clock_running : clock_held),
      .rst_n(rst_n),
      .en   (en[index]),
      .pd   (pd[index]),
      .rst  (rst[index]),
      .valid(valid[index])
    );
  end

  // COUNT UNKNOWN OUTPUTS
  int checked;
  int unknown;

  task automatic report(string port, int index, logic value, string point);
    checked++;
    if ($isunknown(value)) begin
      unknown++;
      $display("unknown %s of case %0d %s at %0.3f ns: %b", port, index, point, $realtime / 1000.0, value);
    end
  endtask

  task automatic check(string point);
    for (int index = 0; index < CASES; index++) begin
      report("pd", index, pd[index], point);
      report("rst", index, rst[index], point);
      report("valid", index, valid[index], point);
    end
  endtask

  // CLOCKS
  bit held_runs;

  initial begin
    #1;
    clock_running = 1'b0;
    clock_held = 1'b0;
    forever begin
      #(PERIOD - HIGH);
      clock_running = 1'b1;
      if (held_runs) clock_held = 1'b1;
      #(HIGH);
      clock_running = 1'b0;
      clock_held = 1'b0;
    end
  end

  // RESET AND RELEASE
  // rst_n is driven 1 ps in, once the design's processes wait on their edges, so that its change
  // from X is seen as a falling edge.
  initial begin
    checked = 0;
    unknown = 0;
    held_runs = 1'b0;

    #1;
    rst_n = 1'b0;
    en = 4'b1010;
    #1;
    check("as rst_n falls");

    #(RESET_PERIODS * PERIOD);
    check("at the end of reset");

    #(PERIOD / 2);
    rst_n = 1'b1;
    held_runs = 1'b1;
    #(RUN_PERIODS * PERIOD);
    check("after the release");

    $display("end checked=%0d unknown=%0d", checked, unknown);
    $finish(0);
  end

endmodule
