// Reset test of cal_fsm in four-state simulation, counting output bits left unknown.
`timescale 1ns / 1ps

module cal_fsm_reset_tb;

  localparam real CLOCK_PERIOD = 50.0;
  localparam int  RESET_CYCLES = 4;
  localparam int  RELEASE_CYCLES = 8;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cal_req;
  logic [6:0]  t;
  logic        cal;
  logic [6:0]  sel;
  logic [48:0] trim;
  logic        cal_done;

  cal_fsm dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .cal_req  (cal_req),
    .t        (t),
    .cal      (cal),
    .sel      (sel),
    .trim     (trim),
    .cal_done (cal_done)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Comparator outputs keep moving, away from the clock edges
  always #(0.37 * CLOCK_PERIOD) t = t + 7'd37;

  logic [57:0] outputs;
  logic [57:0] unknown_seen = '0;
  int          unknowns;

  assign outputs = {trim, sel, cal_done, cal};

  // Every output bit that reads x or z at any sample is counted once
  task automatic sample;
    for (int b = 0; b < 58; b++)
      if ($isunknown(outputs[b])) unknown_seen[b] = 1'b1;
  endtask

  initial begin
    rst_n = 1'b0;
    cal_req = 1'b0;
    t = 7'b0101100;

    repeat (RESET_CYCLES) @(negedge clk);
    sample();

    #7 rst_n = 1'b1;
    #1 sample();
    repeat (RELEASE_CYCLES) begin
      @(negedge clk);
      sample();
      @(posedge clk);
      #1 sample();
    end

    unknowns = 0;
    for (int b = 0; b < 58; b++)
      if (unknown_seen[b]) unknowns++;
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
