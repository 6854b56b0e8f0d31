// Two-vector shell of cal_ctrl for Verilator and ngspice d_cosim.
module cal_ctrl_cosim (
  input  logic [11:0] din,  // {override_code, override_en, mux_mode, recal, dec, rst_n, clk}
  output logic [22:0] dout  // {code_b, code_a, range, done, cmp_en, swap, cal, trim}
);

  logic [5:0] trim;
  logic       cal;
  logic       swap;
  logic       cmp_en;
  logic       done;
  logic       range;
  logic [5:0] code_a;
  logic [5:0] code_b;

  cal_ctrl core (
    .clk           (din[0]),
    .rst_n         (din[1]),
    .dec           (din[2]),
    .recal         (din[3]),
    .mux_mode      (din[4]),
    .override_en   (din[5]),
    .override_code (din[11:6]),
    .trim          (trim),
    .cal           (cal),
    .swap          (swap),
    .cmp_en        (cmp_en),
    .done          (done),
    .range         (range),
    .code_a        (code_a),
    .code_b        (code_b)
  );

  assign dout = {code_b, code_a, range, done, cmp_en, swap, cal, trim};

endmodule
