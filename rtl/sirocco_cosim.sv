// Controller packed into 32-bit words for ngspice d_cosim (simulation only).

module sirocco_cosim (
  input  logic [25:0] in_bits,
  output logic [31:0] out0,
  output logic [31:0] out1,
  output logic [31:0] out2,
  output logic [31:0] out3,
  output logic [31:0] out4,
  output logic [31:0] out5,
  output logic [31:0] out6
);

  logic         track, cal, selc, selk, en, trim_sat, valid, cal_done;
  logic [15:0]  sel;
  logic [7:0]   dout;
  logic [160:0] trim;

  sirocco_ctrl controller (
    .CLK      (in_bits[25]),
    .RST_N    (in_bits[24]),
    .TEST     (in_bits[23]),
    .CMP      (in_bits[22:0]),
    .TRACK    (track),
    .CAL      (cal),
    .SELC     (selc),
    .SELK     (selk),
    .SEL      (sel),
    .EN       (en),
    .TRIM     (trim),
    .TRIM_SAT (trim_sat),
    .DOUT     (dout),
    .VALID    (valid),
    .CAL_DONE (cal_done)
  );

  assign out0 = {track, cal, selc, selk, sel, en, trim_sat, valid, cal_done, dout};

  // TRIM WORDS
  // Four 7-bit codes per word, comparator 4(w-1) in the low bits of word w.

  assign out1 = {4'd0, trim[27:0]};
  assign out2 = {4'd0, trim[55:28]};
  assign out3 = {4'd0, trim[83:56]};
  assign out4 = {4'd0, trim[111:84]};
  assign out5 = {4'd0, trim[139:112]};
  assign out6 = {11'd0, trim[160:140]};

endmodule
