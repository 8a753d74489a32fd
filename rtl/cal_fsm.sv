// Start-up trim search of the seven comparator slices, one successive-approximation pass per slice.
module cal_fsm #(
  parameter int CLOCKS_PER_DECISION = 4,
  parameter int SETTLE_CLOCKS = 2         // extra wait before a slice's first decision
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_req,
  input  logic [6:0]  t,
  output logic        cal,
  output logic [6:0]  sel,
  output logic [48:0] trim,
  output logic        cal_done
);

  localparam int FIRST_WAIT = SETTLE_CLOCKS + CLOCKS_PER_DECISION;
  localparam int TIMER_WIDTH = $clog2(FIRST_WAIT);
  localparam logic [6:0] MID_CODE = 7'b1000000;

  // RESET SYNCHRONIZER
  // Assertion is asynchronous, release is retimed so that no flop sees
  // reset removal close to a clock edge.
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // INPUT SYNCHRONIZERS
  logic [6:0] t_meta, t_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      t_meta <= '0;
      t_sync <= '0;
    end else begin
      t_meta <= t;
      t_sync <= t_meta;
    end

  // The request chain resets high, so a request already high at reset is
  // served by the start-up calibration and is not taken as a new edge.
  logic req_meta, req_sync, req_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      req_meta <= 1'b1;
      req_sync <= 1'b1;
      req_last <= 1'b1;
    end else begin
      req_meta <= cal_req;
      req_sync <= req_meta;
      req_last <= req_sync;
    end

  // SEARCH
  logic                   start_pending;
  logic [6:0]             trial;               // one-hot bit under test
  logic [TIMER_WIDTH-1:0] timer;
  logic [6:0]             code [7];
  logic                   start, decide, above;

  assign start  = start_pending || (req_sync && !req_last);
  assign decide = cal && !start && (timer == '0);
  assign above  = |(sel & t_sync);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_pending <= 1'b1;
      cal           <= 1'b0;
      cal_done      <= 1'b0;
      sel           <= '0;
      trial         <= '0;
      timer         <= '0;
    end else if (start) begin
      start_pending <= 1'b0;
      cal           <= 1'b1;
      cal_done      <= 1'b0;
      sel           <= 7'b0000001;
      trial         <= MID_CODE;
      timer         <= TIMER_WIDTH'(FIRST_WAIT - 1);
    end else if (cal) begin
      if (!decide) begin
        timer <= timer - 1'b1;
      end else if (!trial[0]) begin
        trial <= trial >> 1;
        timer <= TIMER_WIDTH'(CLOCKS_PER_DECISION - 1);
      end else if (!sel[6]) begin
        sel   <= sel << 1;
        trial <= MID_CODE;
        timer <= TIMER_WIDTH'(FIRST_WAIT - 1);
      end else begin
        cal      <= 1'b0;
        cal_done <= 1'b1;
        sel      <= '0;
        trial    <= '0;
      end
    end

  // TRIM REGISTERS
  // A decision keeps the trial bit when t is low and sets the next lower
  // bit as the new trial. Slice i loads the mid code when its turn starts.
  for (genvar i = 0; i < 7; i++) begin : g_slice
    logic [6:0] next_code;
    logic       turn_starts;

    assign turn_starts = start ? (i == 0) : (decide && trial[0] && (i > 0) && sel[i > 0 ? i - 1 : 0]);

    assign next_code = turn_starts      ? MID_CODE :
                       decide && sel[i] ? (above ? code[i] & ~trial : code[i]) | (trial >> 1) :
                                          code[i];

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) code[i] <= MID_CODE;
      else          code[i] <= next_code;

    assign trim[7*i +: 7] = code[i];
  end

endmodule
