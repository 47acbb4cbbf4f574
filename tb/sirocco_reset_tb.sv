// Reset test of the conversion controller, counting the output bits that reset leaves unknown.

`timescale 1ns / 1ps

module sirocco_reset_tb;

  localparam real PERIOD = 1000.0;       // ns
  localparam int  RUNNING_CYCLES = 3;    // before reset, so that every flop is still unknown
  localparam int  HELD_CYCLES = 3;
  localparam int  CHECKED_CYCLES = 60;   // calibration and ten conversions
  localparam int  PORTS = 11;
  localparam int  OUTPUT_BITS = 193;

  logic         CLK = 1'b0;
  logic         RST_N = 1'b1;
  logic         TEST = 1'b0;
  logic [22:0]  CMP = 23'd0;
  logic         TRACK, CAL, SELC, SELK, EN;
  logic [15:0]  SEL;
  logic [160:0] TRIM;
  logic         TRIM_SAT;
  logic [7:0]   DOUT;
  logic         VALID, CAL_DONE;

  sirocco_ctrl controller (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // Decisions change at every falling edge, as the latches' do after a strobe.
  int seed = 11;

  always @(negedge CLK)
    CMP = 23'($random(seed));

  // OUTPUTS

  string port_name [PORTS] = '{"TRACK", "CAL", "SELC", "SELK", "SEL", "EN", "TRIM", "TRIM_SAT",
                               "DOUT", "VALID", "CAL_DONE"};
  int    port_width [PORTS] = '{1, 1, 1, 1, 16, 1, 161, 1, 8, 1, 1};

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;   // bits seen as X or Z at any check

  assign outputs = {TRACK, CAL, SELC, SELK, SEL, EN, TRIM, TRIM_SAT, DOUT, VALID, CAL_DONE};

  task automatic look();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  // SEQUENCE

  initial begin
    int total, count, top;

    repeat (RUNNING_CYCLES) @(posedge CLK);

    // Reset is asserted between edges, and checked before the next edge.
    #(PERIOD / 4);
    RST_N = 1'b0;
    #1;
    look();
    repeat (HELD_CYCLES) begin
      @(negedge CLK);
      look();
    end
    RST_N = 1'b1;
    repeat (CHECKED_CYCLES) begin
      @(negedge CLK);
      look();
    end

    // REPORT
    total = 0;
    top = OUTPUT_BITS;
    for (int port = 0; port < PORTS; port++) begin
      count = 0;
      for (int i = top - port_width[port]; i < top; i++)
        count += unknown[i];
      top -= port_width[port];
      if (count > 0)
        $display("unknown: %s, %0d of %0d bits", port_name[port], count, port_width[port]);
      total += count;
    end
    if (top != 0)
      $fatal(1, "sirocco_reset_tb: the port table covers %0d of %0d output bits",
             OUTPUT_BITS - top, OUTPUT_BITS);
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
