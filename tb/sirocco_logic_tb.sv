// Self-checking testbench of the conversion controller around the core model.

`timescale 1ns / 1ps

module sirocco_logic_tb;

  localparam real PERIOD = 1000.0;        // ns
  localparam real VREFN = 0.7;
  localparam real VREFP = 1.5;
  localparam real LSB = (VREFP - VREFN) / 256.0;
  localparam int  COMPARATORS = 23;
  localparam int  MID_TAP = 128;
  localparam int  TRIM_MID = 64;
  localparam int  TRIM_MAX = 127;
  localparam int  CALIBRATION_CYCLES = 18;
  localparam int  CONVERSION_CYCLES = 4;
  localparam int  WAIT_LIMIT = 40;        // cycles before an awaited output counts as missing
  localparam int  CYCLE_LIMIT = 4000;     // whole run
  localparam real SATURATING_STEPS = 80.0;

  logic         CLK = 1'b0;
  logic         RST_N = 1'b0;
  logic         TEST = 1'b0;
  real          VIN = 1.1;
  logic [7:0]   DOUT;
  logic         VALID, CAL_DONE, TRIM_SAT;
  logic         TRACK, CAL, SELC, SELK, EN;
  logic [15:0]  SEL;
  logic [160:0] TRIM;
  logic [22:0]  CMP;

  sirocco_model model (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // FAILURES

  int failures = 0;

  function automatic void fail(input string message);
    failures++;
    $display("failure: %s", message);
  endfunction

  task automatic finish();
    $display("failures = %0d", failures);
    $finish;
  endtask

  int cycles = 0;

  always @(posedge CLK) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      fail($sformatf("expected the sequence to end within %0d cycles, saw it still running", CYCLE_LIMIT));
      finish();
    end
  end

  // A VALID that stays high is counted once, however long it stays.
  bit valid_before = 1'b0;
  bit valid_stuck = 1'b0;

  always @(negedge CLK) begin
    if (VALID === 1'b1 && valid_before) begin
      if (!valid_stuck)
        fail("expected VALID high for one cycle, saw it high for two");
      valid_stuck = 1'b1;
    end else begin
      valid_stuck = 1'b0;
    end
    valid_before = VALID === 1'b1;
  end

  // OFFSETS

  real raw_offset [COMPARATORS];
  real trim_step [COMPARATORS];
  real trimmed_offset [COMPARATORS];

  // Trimmed offsets of -1.1 to +1.1 mV in 0.1 mV steps stay well inside half an LSB, and
  // give each comparator its own switching point in the readout.
  task automatic set_trimmed_offsets();
    for (int k = 0; k < COMPARATORS; k++) begin
      trimmed_offset[k] = (k - 11) * 0.1e-3;
      model.core.set_trimmed_offset(k, trimmed_offset[k]);
    end
  endtask

  // Raw offsets from 62.5 steps on one side to 62.5 on the other take the search to codes
  // 1 to 126, next to both ends of the trim but on neither.
  task automatic spread_raw_offsets(input real sign);
    for (int k = 0; k < COMPARATORS; k++) begin
      trim_step[k] = 0.45e-3 + 0.01e-3 * k;
      raw_offset[k] = sign * trim_step[k] * (62.5 - 125.0 * k / (COMPARATORS - 1));
    end
  endtask

  task automatic load_raw_offsets();
    for (int k = 0; k < COMPARATORS; k++)
      model.core.set_comparator(k, raw_offset[k], trim_step[k]);
  endtask

  // A larger code raises the threshold, so the search aims at code 64 - raw / step.
  function automatic real ideal_trim(input int k);
    return TRIM_MID - raw_offset[k] / trim_step[k];
  endfunction

  function automatic int ideal_code(input real vin);
    real code;
    code = $floor((vin - VREFN) / LSB);
    if (code < 0.0)
      return 0;
    if (code > 255.0)
      return 255;
    return int'(code);
  endfunction

  function automatic real code_input(input int code);
    return VREFN + (code + 0.5) * LSB;
  endfunction

  // RESET AND CALIBRATION

  // Asserted a quarter cycle after the last edge, away from every clock edge.
  task automatic assert_reset();
    #(PERIOD / 4);
    RST_N = 1'b0;
    #1;
    if ({TRACK, CAL, SELC, SELK, SEL, EN, VALID, CAL_DONE, TRIM_SAT} !== {4'b0101, 16'd0, 4'b0000})
      fail($sformatf({"reset: expected TRACK 0 CAL 1 SELC 0 SELK 1 SEL 0000 EN 0 VALID 0 CAL_DONE 0 ",
                      "TRIM_SAT 0, saw TRACK %b CAL %b SELC %b SELK %b SEL %h EN %b VALID %b ",
                      "CAL_DONE %b TRIM_SAT %b"},
                     TRACK, CAL, SELC, SELK, SEL, EN, VALID, CAL_DONE, TRIM_SAT));
  endtask

  // Holds reset across two rising edges, releases it between edges and returns at the
  // falling edge where CAL_DONE is first seen, which is a conversion's tracking cycle.
  task automatic calibrate(input string name);
    int count;
    bit saturate;
    real ideal, clamped;
    logic [6:0] trim_code;
    int code;

    load_raw_offsets();
    repeat (2) @(posedge CLK);
    @(negedge CLK);
    if (VALID !== 1'b0 || CAL_DONE !== 1'b0)
      fail($sformatf("%s, in reset: expected VALID 0 CAL_DONE 0, saw VALID %b CAL_DONE %b",
                     name, VALID, CAL_DONE));
    RST_N = 1'b1;

    count = 0;
    while (CAL_DONE !== 1'b1 && count < WAIT_LIMIT) begin
      @(negedge CLK);
      count++;
      if (VALID !== 1'b0)
        fail($sformatf("%s, cycle %0d of calibration: expected VALID 0, saw %b", name, count, VALID));
    end
    if (CAL_DONE !== 1'b1) begin
      fail($sformatf("%s: expected CAL_DONE %0d cycles after reset release, saw none in %0d",
                     name, CALIBRATION_CYCLES, WAIT_LIMIT));
      return;
    end
    if (count != CALIBRATION_CYCLES)
      fail($sformatf("%s: expected CAL_DONE %0d cycles after reset release, saw it after %0d",
                     name, CALIBRATION_CYCLES, count));

    // TRIM CODES
    saturate = 1'b0;
    for (int k = 0; k < COMPARATORS; k++) begin
      ideal = ideal_trim(k);
      clamped = ideal < 0.0 ? 0.0 : ideal > TRIM_MAX ? TRIM_MAX : ideal;
      if (ideal < 0.0 || ideal > TRIM_MAX)
        saturate = 1'b1;
      // Icarus 13 reports an indexed part-select of a known vector as unknown, so the
      // code is copied before it is tested.
      trim_code = TRIM[7*k +: 7];
      code = trim_code;
      if ($isunknown(trim_code) || code < clamped - 1.0 || code > clamped + 1.0)
        fail($sformatf("%s: expected comparator %0d (raw %.3f mV, step %.3f mV) to trim within one code of %.2f, saw %0d",
                       name, k, raw_offset[k] * 1e3, trim_step[k] * 1e3, clamped, trim_code));
    end
    if (TRIM_SAT !== saturate)
      fail($sformatf("%s: expected TRIM_SAT %b, saw %b", name, saturate, TRIM_SAT));
  endtask

  // CONVERSION

  function automatic bit conversion_tracking();
    return TRACK === 1'b1 && SELC === 1'b1 && SELK === 1'b0 && CAL === 1'b0;
  endfunction

  // Waits for a falling edge in a conversion's tracking cycle, and counts a failure when
  // none comes.
  task automatic await_tracking(input string what, output bit found);
    int count;
    count = 0;
    while (!conversion_tracking() && count < WAIT_LIMIT) begin
      @(negedge CLK);
      count++;
    end
    found = conversion_tracking();
    if (!found)
      fail($sformatf("%s: expected conversion tracking (TRACK 1 SELC 1 SELK 0 CAL 0) within %0d cycles, saw TRACK %b SELC %b SELK %b CAL %b",
                     what, WAIT_LIMIT, TRACK, SELC, SELK, CAL));
  endtask

  // VIN changes in the tracking cycle, and the code is read at the falling edge after
  // VALID, which is the next conversion's tracking cycle.
  task automatic convert(input real vin);
    string what;
    int count, expected;
    bit found;

    what = $sformatf("VIN %.6f V", vin);
    await_tracking(what, found);
    if (!found)
      return;
    VIN = vin;
    expected = ideal_code(vin);

    count = 0;
    do begin
      @(negedge CLK);
      count++;
    end while (VALID !== 1'b1 && count < WAIT_LIMIT);
    if (VALID !== 1'b1) begin
      fail($sformatf("%s: expected VALID %0d cycles after the tracking cycle, saw none in %0d (VALID %b)",
                     what, CONVERSION_CYCLES, WAIT_LIMIT, VALID));
      return;
    end
    if (count != CONVERSION_CYCLES)
      fail($sformatf("%s: expected VALID %0d cycles after the tracking cycle, saw it after %0d",
                     what, CONVERSION_CYCLES, count));
    if (DOUT !== expected)
      fail($sformatf("%s: expected code %0d, saw %0d (%b)", what, expected, DOUT, DOUT));
  endtask

  // Both ends of every segment, and beyond both ends of the range.
  task automatic convert_segments();
    for (int j = 0; j < 16; j++) begin
      convert(code_input(16 * j + 2));
      convert(code_input(16 * j + 13));
    end
    convert(code_input(0));
    convert(code_input(255));
    convert(VREFN - 0.5 * LSB);
    convert(VREFP + 0.5 * LSB);
  endtask

  // OFFSET READOUT

  task automatic read_step(input real delta);
    logic [COMPARATORS-1:0] expected;
    string what;

    what = $sformatf("readout at tap 128 %+.3f mV", delta * 1e3);
    if ({TRACK, CAL, SELC, SELK, SEL} !== {4'b1001, 16'd0})
      fail($sformatf("%s, tracking: expected TRACK 1 CAL 0 SELC 0 SELK 1 SEL 0000, saw TRACK %b CAL %b SELC %b SELK %b SEL %h",
                     what, TRACK, CAL, SELC, SELK, SEL));
    VIN = VREFN + MID_TAP * LSB + delta;
    for (int k = 0; k < COMPARATORS; k++)
      expected[k] = delta > trimmed_offset[k];

    @(negedge CLK);
    if ({TRACK, CAL, SELK, EN, VALID} !== 5'b00110)
      fail($sformatf("%s, strobe: expected TRACK 0 CAL 0 SELK 1 EN 1 VALID 0, saw TRACK %b CAL %b SELK %b EN %b VALID %b",
                     what, TRACK, CAL, SELK, EN, VALID));

    // CMP keeps the strobe's decisions until the next strobe.
    @(negedge CLK);
    if (CMP !== expected)
      fail($sformatf("%s: expected CMP %b, saw %b", what, expected, CMP));
    if (VALID !== 1'b0)
      fail($sformatf("%s: expected VALID 0 after the step, saw %b", what, VALID));
  endtask

  // TEST is taken in a conversion's tracking cycle. That conversion still ends with its
  // code, and the readout steps follow it. The step in flight when TEST falls is still a
  // readout step.
  task automatic read_offsets();
    bit found;

    await_tracking("readout entry", found);
    if (!found)
      return;
    TEST = 1'b1;
    convert(code_input(100));
    for (int step = -13; step <= 12; step++) begin
      if (step == 12)
        TEST = 1'b0;
      read_step((step + 0.5) * 0.1e-3);
    end
  endtask

  // SEQUENCE

  initial begin
    model.core.set_ideal();
    set_trimmed_offsets();

    // POWER-UP
    spread_raw_offsets(1.0);
    calibrate("power-up calibration");
    for (int code = 0; code < 256; code++)
      convert(code_input(code));
    convert(0.6);
    convert(VREFN - 0.5 * LSB);
    convert(VREFP + 0.5 * LSB);
    convert(1.6);

    // READOUT
    read_offsets();
    convert_segments();

    // RESET DURING A CONVERSION
    begin : interrupted
      bit found;
      await_tracking("interrupted conversion", found);
      if (found) begin
        VIN = code_input(200);
        repeat (2) @(posedge CLK);
        #1;
        if (SEL !== 16'd1 << 200 / 16)
          fail($sformatf("interrupted conversion: expected SEL %h after the coarse step, saw %h",
                         16'd1 << 200 / 16, SEL));
      end
      assert_reset();
    end
    spread_raw_offsets(-1.0);
    calibrate("calibration after a reset during a conversion");
    convert_segments();

    // TRIM SATURATION
    assert_reset();
    spread_raw_offsets(1.0);
    raw_offset[5] = SATURATING_STEPS * trim_step[5];
    calibrate("calibration with comparator 5 beyond code 0");

    assert_reset();
    spread_raw_offsets(1.0);
    raw_offset[17] = -SATURATING_STEPS * trim_step[17];
    calibrate("calibration with comparator 17 beyond code 127");

    assert_reset();
    spread_raw_offsets(-1.0);
    calibrate("calibration after saturation");
    convert_segments();

    finish();
  end

endmodule
