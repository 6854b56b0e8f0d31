// Late decision select of cal_ctrl, kept apart in synthesis.
(* keep_hierarchy *)
module cal_ctrl_select (
  input  logic        dec,
  input  logic [17:0] if_high,
  input  logic [17:0] if_low,
  output logic [17:0] chosen
);

  assign chosen = dec ? if_high : if_low;

endmodule
