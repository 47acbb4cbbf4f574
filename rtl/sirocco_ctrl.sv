// Conversion controller of the sirocco two-step subranging ADC.

module sirocco_ctrl (
  input  logic         CLK,
  input  logic         RST_N,
  input  logic         TEST,
  input  logic [22:0]  CMP,
  output logic         TRACK,
  output logic         CAL,
  output logic         SELC,
  output logic         SELK,
  output logic [15:0]  SEL,
  output logic         EN,
  output logic [160:0] TRIM,
  output logic         TRIM_SAT,
  output logic [7:0]   DOUT,
  output logic         VALID,
  output logic         CAL_DONE
);

  localparam int COMPARATORS = 23;
  localparam logic [6:0] TRIM_MID = 7'd64;

  typedef enum logic [3:0] {
    START,
    CAL_SAMPLE,
    CAL_STROBE,
    CAL_END,
    CONV_TRACK,
    CONV_COARSE,
    CONV_WAIT,
    CONV_FINE,
    READ_SAMPLE,
    READ_STROBE
  } state_t;

  state_t     state;
  logic       step_done;
  logic       test_mode;  // TEST after one flop
  logic [3:0] window;     // coarse count j

  // RESET SYNCHRONISER

  logic reset_meta_n, reset_n;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_meta_n <= 1'b0;
      reset_n      <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_n      <= reset_meta_n;
    end
  end

  // DECODING

  function automatic logic [3:0] coarse_count(input logic [14:0] decisions);
    logic [3:0] count;
    count = 4'd0;
    for (int i = 0; i < 15; i++)
      count = count + {3'd0, decisions[i]};
    return count;
  endfunction

  function automatic logic [4:0] fine_count(input logic [22:0] decisions);
    logic [4:0] count;
    count = 5'd0;
    for (int i = 0; i < COMPARATORS; i++)
      count = count + {4'd0, decisions[i]};
    return count;
  endfunction

  // First tap of the fine window less one, from s = clamp(16*j - 3, 1, 233).
  function automatic logic [7:0] window_base(input logic [3:0] coarse);
    logic signed [9:0] first_tap;
    first_tap = $signed({2'b00, coarse, 4'b0000}) - 10'sd3;
    if (first_tap < 10'sd1)
      first_tap = 10'sd1;
    if (first_tap > 10'sd233)
      first_tap = 10'sd233;
    return first_tap[7:0] - 8'd1;
  endfunction

  logic [3:0] coarse_ones;
  logic [4:0] fine_ones;
  logic [7:0] code;

  assign coarse_ones = coarse_count(CMP[18:4]);
  assign fine_ones   = fine_count(CMP);
  assign code        = window_base(window) + {3'd0, fine_ones};

  // CALIBRATION SEARCH

  logic [COMPARATORS-1:0][6:0] trim_code;
  logic [COMPARATORS-1:0][6:0] trim_decided;
  logic [6:0] trial_bit;  // one-hot bit under test
  logic [6:0] next_bit;
  logic       trim_limit;

  assign next_bit = trial_bit >> 1;

  always_comb begin
    trim_limit = 1'b0;
    for (int k = 0; k < COMPARATORS; k++) begin
      trim_decided[k] = (trim_code[k] & ~trial_bit) | (CMP[k] ? trial_bit : 7'd0) | next_bit;
      if (trim_code[k] == 7'd0 || trim_code[k] == 7'd127)
        trim_limit = 1'b1;
    end
  end

  assign TRIM = trim_code;

  // SEQUENCER

  // A conversion's rise 3, the end of calibration and a readout rise 2 all
  // lead into tracking or into the next readout step, chosen by TEST as
  // sampled one edge earlier. Unused state codes leave the same way.
  assign step_done = state == CAL_END || state == CONV_FINE || state == READ_STROBE
                     || state > READ_STROBE;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      state     <= START;
      trial_bit <= 7'b1000000;
      trim_code <= {COMPARATORS{TRIM_MID}};
      window    <= 4'd0;
      test_mode <= 1'b0;
      TRACK     <= 1'b0;
      CAL       <= 1'b1;
      SELC      <= 1'b0;
      SELK      <= 1'b1;
      SEL       <= 16'd0;
      EN        <= 1'b0;
      TRIM_SAT  <= 1'b0;
      DOUT      <= 8'd0;
      VALID     <= 1'b0;
      CAL_DONE  <= 1'b0;
    end else begin
      test_mode <= TEST;
      VALID     <= 1'b0;

      case (state)
        START: state <= CAL_SAMPLE;

        CAL_SAMPLE: begin
          state <= CAL_STROBE;
          CAL   <= 1'b0;
          EN    <= 1'b1;
        end

        CAL_STROBE: begin
          if (trial_bit[0])
            state <= CAL_END;
          else
            state <= CAL_SAMPLE;
          trim_code <= trim_decided;
          trial_bit <= next_bit;
          CAL       <= 1'b1;
          EN        <= 1'b0;
        end

        CAL_END: begin
          CAL_DONE <= 1'b1;
          TRIM_SAT <= trim_limit;
        end

        CONV_TRACK: begin
          state <= CONV_COARSE;
          TRACK <= 1'b0;
          EN    <= 1'b1;
        end

        CONV_COARSE: begin
          state  <= CONV_WAIT;
          window <= coarse_ones;
          SEL    <= 16'd1 << coarse_ones;
          SELC   <= 1'b0;
          EN     <= 1'b0;
        end

        CONV_WAIT: begin
          state <= CONV_FINE;
          EN    <= 1'b1;
        end

        CONV_FINE: begin
          DOUT  <= code;
          VALID <= 1'b1;
        end

        READ_SAMPLE: begin
          state <= READ_STROBE;
          TRACK <= 1'b0;
          EN    <= 1'b1;
        end

        READ_STROBE: ;  // decisions are read by the testbench from CMP

        default: ;
      endcase

      if (step_done) begin
        if (test_mode)
          state <= READ_SAMPLE;
        else
          state <= CONV_TRACK;
        TRACK <= 1'b1;
        CAL   <= 1'b0;
        SELC  <= !test_mode;
        SELK  <= test_mode;
        SEL   <= 16'd0;
        EN    <= 1'b0;
      end
    end
  end

endmodule
