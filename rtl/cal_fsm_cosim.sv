// Single-vector wrapper of cal_fsm for the d_cosim model in ngspice.
module cal_fsm_cosim (
  input  logic [9:0]  din,     // {t[6:0], cal_req, rst_n, clk}
  output logic [57:0] dout     // {trim[48:0], sel[6:0], cal_done, cal}
);

  cal_fsm u_cal_fsm (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .cal_req  (din[2]),
    .t        (din[9:3]),
    .cal      (dout[0]),
    .cal_done (dout[1]),
    .sel      (dout[8:2]),
    .trim     (dout[57:9])
  );

endmodule
