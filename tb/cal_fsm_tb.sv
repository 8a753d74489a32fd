// Self-checking testbench of cal_fsm around a behavioural model of the seven comparators.
`timescale 1ns / 1ps

module cal_fsm_tb;

  parameter  int  CLOCKS_PER_DECISION = 4;
  localparam real CLOCK_PERIOD = 50.0;
  localparam int  SLICE_CYCLES = 7 * CLOCKS_PER_DECISION + 2;
  localparam int  CAL_CYCLES = 7 * SLICE_CYCLES;
  localparam real LSB_STEPS = 6.5;           // threshold spacing in trim steps
  localparam real COMPARE_DELAY = 35.0;      // comparator and trim settling, ns

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cal_req = 1'b0;
  logic [6:0]  t;
  logic        cal;
  logic [6:0]  sel;
  logic [48:0] trim;
  logic        cal_done;

  cal_fsm #(.CLOCKS_PER_DECISION(CLOCKS_PER_DECISION)) dut (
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

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s", $time, message);
  endtask

  // COMPARATOR MODEL
  // Levels are in trim steps. Comparator i trips at its tap plus its own
  // offset at code 64, and every code above 64 lowers it by one step.
  real  offset [7];
  real  signal_level = 3.0 * LSB_STEPS;
  logic [6:0] t_ideal;

  function automatic real tap_level(input int slice);
    return real'(slice) * LSB_STEPS;
  endfunction

  function automatic int code_of(input int slice);
    return int'(trim[7*slice +: 7]);
  endfunction

  always_comb begin
    real input_level;
    input_level = signal_level;
    for (int i = 0; i < 7; i++)
      if (cal && sel[i]) input_level = tap_level(i);
    for (int i = 0; i < 7; i++)
      t_ideal[i] = input_level > tap_level(i) + offset[i] - real'(code_of(i) - 64);
  end

  assign #(COMPARE_DELAY) t = t_ideal;

  function automatic int expected_code(input int slice);
    real target;
    target = 64.0 + offset[slice];
    if (target < 0.0) return 0;
    if (target >= 127.0) return 127;
    return int'($floor(target));
  endfunction

  task automatic set_offsets(input real o0, o1, o2, o3, o4, o5, o6);
    offset[0] = o0; offset[1] = o1; offset[2] = o2; offset[3] = o3;
    offset[4] = o4; offset[5] = o5; offset[6] = o6;
  endtask

  task automatic check_codes(input string label);
    for (int i = 0; i < 7; i++) begin
      real error;
      error = real'(code_of(i)) - (64.0 + offset[i]);
      if (code_of(i) != expected_code(i) && (error > 1.0 || error < -1.0))
        fail($sformatf("%s: slice %0d code %0d, expected %0d", label, i, code_of(i), expected_code(i)));
    end
  endtask

  task automatic check_reset_state(input string label);
    if (cal !== 1'b0 || sel !== 7'b0 || cal_done !== 1'b0)
      fail($sformatf("%s: cal %b sel %b cal_done %b in reset", label, cal, sel, cal_done));
    for (int i = 0; i < 7; i++)
      if (trim[7*i +: 7] !== 7'd64)
        fail($sformatf("%s: slice %0d code %0d in reset", label, i, code_of(i)));
  endtask

  // SEQUENCE MONITOR
  // Outputs are sampled on the falling edge, half a period after they move.
  int   cycle = 0;
  int   starts = 0;
  int   restarts = 0;
  int   finishes = 0;
  int   run_start = 0;
  int   last_length = 0;
  logic was_cal = 1'b0;
  logic [6:0] last_sel = '0;
  logic [48:0] last_trim = '0;
  logic last_done = 1'b0;

  always @(negedge clk) begin
    cycle++;
    if (!rst_n) begin
      was_cal   = 1'b0;
      last_sel  = '0;
      last_trim = trim;
      last_done = cal_done;
    end else begin
      if (cal && !was_cal) begin
        starts++;
        run_start = cycle;
      end else if (cal && sel == 7'b0000001 && last_sel != 7'b0000001) begin
        restarts++;
        run_start = cycle;
      end

      if (cal) begin
        int slice;
        slice = (cycle - run_start) / SLICE_CYCLES;
        if (slice > 6 || sel != 7'(1 << slice))
          fail($sformatf("sel %b at cycle %0d of a calibration", sel, cycle - run_start));
        if (cal_done)
          fail("cal_done high during calibration");
        for (int i = 0; i < 7; i++)
          if (trim[7*i +: 7] != last_trim[7*i +: 7] && !sel[i] && !last_sel[i])
            fail($sformatf("slice %0d code moved while slice %b was selected", i, sel));
      end else begin
        if (sel != 7'b0)
          fail($sformatf("sel %b with cal low", sel));
        if (was_cal) begin
          finishes++;
          last_length = cycle - run_start;
          if (last_length != CAL_CYCLES)
            fail($sformatf("calibration took %0d cycles", last_length));
          if (!cal_done)
            fail("cal_done low after calibration");
        end else if (trim != last_trim || cal_done != last_done) begin
          fail("outputs toggled while idle");
        end
      end

      was_cal   = cal;
      last_sel  = sel;
      last_trim = trim;
      last_done = cal_done;
    end
  end

  // SCENARIO HELPERS
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_done(input string label, input int limit);
    int waited;
    waited = 0;
    @(negedge clk);
    while (!(cal_done && !cal) && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    if (!(cal_done && !cal))
      fail($sformatf("%s: no cal_done within %0d cycles", label, limit));
  endtask

  task automatic wait_start(input string label);
    for (int waited = 0; waited < 8 && !cal; waited++) @(negedge clk);
    if (!cal) fail($sformatf("%s: request not accepted", label));
  endtask

  task automatic wait_slice(input int slice, input int limit);
    int waited;
    waited = 0;
    while (!(cal && sel[slice]) && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    if (!(cal && sel[slice]))
      fail($sformatf("slice %0d never selected", slice));
  endtask

  task automatic pulse_request(input int cycles);
    #13;
    cal_req = 1'b1;
    wait_cycles(cycles);
    #7;
    cal_req = 1'b0;
  endtask

  task automatic check_idle(input string label, input int cycles);
    logic [57:0] snapshot;
    snapshot = {trim, sel, cal_done, cal};
    for (int step = 0; step < cycles; step++) begin
      signal_level = real'(step % 50) - 5.0;
      @(negedge clk);
      if ({trim, sel, cal_done, cal} != snapshot) begin
        fail($sformatf("%s: output moved while idle", label));
        break;
      end
    end
    signal_level = 3.0 * LSB_STEPS;
  endtask

  // SCENARIOS
  initial begin
    int starts_before, restarts_before;
    logic done_dropped;

    // Power-up and start-up calibration
    // Reset falls 1 ns after power-up so that its edge is seen. Two-state
    // flops that start at 0 see no edge on the internal reset, so the reset
    // state is checked only once a clock edge has passed.
    $timeformat(-9, 1, " ns", 0);
    set_offsets(12.4, -7.6, 0.3, -20.8, 31.2, -0.5, 5.9);
    #1 rst_n = 1'b0;
    wait_cycles(1);
    #2;
    check_reset_state("power-up");
    wait_cycles(4);
    check_reset_state("power-up");
    #17 rst_n = 1'b1;
    wait_done("start-up", CAL_CYCLES + 20);
    check_codes("start-up");
    if (starts != 1) fail($sformatf("%0d calibrations after power-up", starts));
    check_idle("after start-up", 200);

    // Request held high until the end and beyond
    set_offsets(-3.3, 9.1, -44.7, 2.2, -11.6, 17.5, -0.2);
    starts_before = starts;
    #11 cal_req = 1'b1;
    wait_cycles(5);
    if (!cal || cal_done) fail("held request not accepted");
    wait_done("held request", CAL_CYCLES + 20);
    check_codes("held request");
    check_idle("request still high", 400);
    if (starts - starts_before != 1)
      fail($sformatf("held request gave %0d calibrations", starts - starts_before));
    cal_req = 1'b0;
    wait_cycles(10);

    // Second request edge during a calibration
    set_offsets(1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5);
    starts_before = starts;
    restarts_before = restarts;
    pulse_request(4);
    wait_start("first request");
    wait_slice(3, 3 * SLICE_CYCLES + 10);
    set_offsets(-30.2, 25.7, -1.1, 8.8, -15.4, 40.6, -60.3);
    pulse_request(3);
    done_dropped = 1'b0;
    for (int waited = 0; waited < 8 && !(cal && sel[0]); waited++) @(negedge clk);
    if (!(cal && sel[0])) fail("second request did not restart from slice 0");
    while (cal) begin
      if (cal_done) done_dropped = 1'b1;
      @(negedge clk);
    end
    if (done_dropped) fail("cal_done rose before the restarted calibration ended");
    wait_done("restart", 10);
    check_codes("restart");
    if (starts - starts_before != 1 || restarts - restarts_before != 1)
      fail($sformatf("restart gave %0d starts and %0d restarts",
                     starts - starts_before, restarts - restarts_before));

    // Reset during a calibration
    set_offsets(22.2, -18.9, 10.1, -5.7, 0.9, -33.3, 14.6);
    pulse_request(2);
    wait_start("reset in calibration");
    wait_slice(4, 4 * SLICE_CYCLES + 10);
    wait_cycles(7);
    #9 rst_n = 1'b0;
    #1 check_reset_state("reset in calibration");
    wait_cycles(3);
    check_reset_state("reset in calibration");
    #21 rst_n = 1'b1;
    wait_done("after reset", CAL_CYCLES + 20);
    check_codes("after reset");

    // Codes at both ends of the range
    set_offsets(-64.7, 63.6, -70.0, 80.0, -63.5, 62.9, 0.0);
    pulse_request(2);
    wait_start("range ends");
    wait_done("range ends", CAL_CYCLES + 20);
    check_codes("range ends");
    check_idle("end", 300);

    // Reset with a request held high
    starts_before = starts;
    restarts_before = restarts;
    #13 cal_req = 1'b1;
    wait_start("request before reset");
    #9 rst_n = 1'b0;
    wait_cycles(3);
    #21 rst_n = 1'b1;
    wait_start("reset with request high");
    wait_done("reset with request high", CAL_CYCLES + 20);
    check_codes("reset with request high");
    check_idle("request high after reset", 300);
    if (starts - starts_before != 2 || restarts != restarts_before)
      fail($sformatf("request held over reset gave %0d starts and %0d restarts",
                     starts - starts_before, restarts - restarts_before));
    cal_req = 1'b0;

    if (finishes != 6) fail($sformatf("%0d calibrations finished, expected 6", finishes));

    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
