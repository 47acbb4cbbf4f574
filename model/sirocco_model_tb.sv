// Conversion testbench of the sirocco model, driven by sirocco/model.py.

`timescale 1ns / 1ps

module sirocco_model_tb;

  localparam real PERIOD = 1000.0;      // ns
  localparam int  COMPARATORS = 23;
  localparam int  CALIBRATION_LIMIT = 40;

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

  // STIMULUS

  real   inputs [$];
  int    next_input;
  int    codes;
  int    seed;
  int    cycles;
  int    cycle_limit;
  int    calibration_cycles;
  string parameter_path, stimulus_path;

  task automatic read_stimulus(input string path);
    int handle, line_number;
    real value;
    string line, rest;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "sirocco_model_tb: cannot open the stimulus %s", path);
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      if ($sscanf(line, "%f%s", value, rest) != 1 || value != value || value > 1e3 || value < -1e3)
        $fatal(1, "%s:%0d: not one input in volts", path, line_number);
      inputs.push_back(value);
    end
    $fclose(handle);
    if (inputs.size() == 0)
      $fatal(1, "%s: no inputs", path);
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_path))
      $fatal(1, "sirocco_model_tb: no +parameters=FILE");
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "sirocco_model_tb: no +stimulus=FILE");
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "sirocco_model_tb: no +seed=N");
    model.core.read_parameters(parameter_path);
    model.core.set_seed(seed);
    read_stimulus(stimulus_path);
    cycle_limit = CALIBRATION_LIMIT + 4 * inputs.size() + 8;
  end

  // RESET AND CALIBRATION

  // RST_N is held low across two rising edges and released between edges.
  initial begin
    repeat (2) @(posedge CLK);
    @(negedge CLK);
    RST_N = 1'b1;
    calibration_cycles = 0;
    while (CAL_DONE !== 1'b1) begin
      @(posedge CLK);
      calibration_cycles++;
      @(negedge CLK);
      if (calibration_cycles > CALIBRATION_LIMIT)
        $fatal(1, "sirocco_model_tb: no CAL_DONE within %0d cycles", CALIBRATION_LIMIT);
    end
    $display("calibration_cycles %0d", calibration_cycles);
  end

  always @(posedge CLK) begin
    cycles++;
    if (cycles > cycle_limit)
      $fatal(1, "sirocco_model_tb: %0d codes after %0d cycles", codes, cycles);
  end

  // CONVERSIONS

  always @(posedge TRACK) begin
    if (next_input < inputs.size()) begin
      VIN = inputs[next_input];
      next_input++;
    end
  end

  always @(negedge CLK) begin
    if (VALID === 1'b1) begin
      $display("code %0d", DOUT);
      codes++;
      if (codes == inputs.size()) begin
        report();
        $finish;
      end
    end
  end

  // REPORT

  task automatic report();
    $display("trim_sat %0d", TRIM_SAT);
    $display("decision_noise_v %.6e", model.core.decision_noise());
    for (int k = 0; k < COMPARATORS; k++)
      $display("comparator %0d %0d %0d %0d %.6e %.6e", k, model.core.search_code[k],
               model.core.trim_reached[k], model.core.noiseless_code[k], model.core.frozen[k],
               model.core.trimmed_offset_noisy(k));
    $display("done %0d", codes);
  endtask

endmodule
