// Real-number model of the sirocco analog core, joined to the conversion controller.

`timescale 1ns / 1ps

module sirocco_core_model (
  input  logic         CLK,
  input  logic         TRACK,
  input  logic         CAL,
  input  logic         SELC,
  input  logic         SELK,
  input  logic [15:0]  SEL,
  input  logic         EN,
  input  logic [160:0] TRIM,
  input  real          VIN,
  output logic [22:0]  CMP
);

  localparam int  COMPARATORS = 23;
  localparam int  TAPS = 257;
  localparam int  MID_TAP = 128;
  localparam int  TRIM_MID = 64;
  localparam int  LEVELS = 5;          // sampler levels
  localparam int  OFFSET_POINTS = 8;   // most levels a comparator's offset may give
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real TWO_PI = 6.283185307179586;

  // sampler quantities
  localparam int  TAU = 0;
  localparam int  PEDESTAL = 1;
  localparam int  DROOP = 2;

  // tap selections
  localparam int  SELECT_NONE = 0;
  localparam int  SELECT_MID = 1;
  localparam int  SELECT_COARSE = 2;
  localparam int  SELECT_FINE = 3;

  // PARAMETERS

  bit  ready;
  real temperature_c;
  real vrefn;
  real vrefp;
  real hold_capacitance;
  real isolation_capacitance;
  real comparator_noise;
  real sampler_level [0:LEVELS-1];
  real sampler [0:2][0:LEVELS-1];        // tau in s, pedestal in V, droop in V/s
  real tap_error [0:TAPS-1];
  real raw_offset [0:COMPARATORS-1];     // threshold at code 64 and 1.1 V
  real trim_step [0:COMPARATORS-1];      // threshold change a code
  int  search_code [0:COMPARATORS-1];    // code of the transistor search
  int  offset_points [0:COMPARATORS-1];
  real offset_level [0:COMPARATORS-1][0:OFFSET_POINTS-1];
  real trimmed_offset [0:COMPARATORS-1][0:OFFSET_POINTS-1];

  // STATE

  int  noise_state;
  bit  spare_ready;
  real spare_normal;
  real hold;
  real sample_time;
  bit  sampled_by_cal;
  bit  track_closed;
  bit  cal_closed;
  real track_start;
  bit  calibration_seen;                 // calibration strobes since the last freeze
  int  selection;
  int  first_tap;
  int  trim_reached [0:COMPARATORS-1];
  int  noiseless_code [0:COMPARATORS-1];
  real frozen [0:COMPARATORS-1];         // c_k

  initial begin
    noise_state = 1;
    CMP = 'x;
    for (int k = 0; k < COMPARATORS; k++) begin
      trim_reached[k] = -1;
      noiseless_code[k] = -1;
      frozen[k] = 0.0;
    end
  end

  // NOISE

  function automatic real uniform();
    return ($unsigned($random(noise_state)) + 0.5) / 4294967296.0;
  endfunction

  // Box-Muller, both values of a pair used
  function automatic real normal();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare_normal;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = TWO_PI * uniform();
    spare_normal = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  task automatic set_seed(input int seed);
    noise_state = seed;
    spare_ready = 1'b0;
  endtask

  function automatic real kelvin();
    return temperature_c + 273.15;
  endfunction

  function automatic real hold_noise();
    return $sqrt(BOLTZMANN * kelvin() / hold_capacitance);
  endfunction

  function automatic real decision_noise();
    return $sqrt(comparator_noise ** 2 + 2.0 * BOLTZMANN * kelvin() / isolation_capacitance);
  endfunction

  // LEVELS

  function automatic real tap_level(input int tap);
    return vrefn + tap * (vrefp - vrefn) / 256.0 + tap_error[tap];
  endfunction

  // linear between levels, flat beyond the end levels
  function automatic real sampler_at(input int quantity, input real v);
    if (v <= sampler_level[0])
      return sampler[quantity][0];
    for (int i = 1; i < LEVELS; i++)
      if (v < sampler_level[i])
        return sampler[quantity][i-1] + (sampler[quantity][i] - sampler[quantity][i-1])
               * (v - sampler_level[i-1]) / (sampler_level[i] - sampler_level[i-1]);
    return sampler[quantity][LEVELS-1];
  endfunction

  function automatic real tau(input real v);
    return sampler_at(TAU, v);
  endfunction

  function automatic real pedestal(input real v);
    return sampler_at(PEDESTAL, v);
  endfunction

  function automatic real droop_rate(input real v);
    return sampler_at(DROOP, v);
  endfunction

  // r_k(v), interpolated the same way
  function automatic real residual(input int k, input real v);
    int last;
    last = offset_points[k] - 1;
    if (v <= offset_level[k][0])
      return trimmed_offset[k][0];
    for (int i = 1; i <= last; i++)
      if (v < offset_level[k][i])
        return trimmed_offset[k][i-1] + (trimmed_offset[k][i] - trimmed_offset[k][i-1])
               * (v - offset_level[k][i-1]) / (offset_level[k][i] - offset_level[k][i-1]);
    return trimmed_offset[k][last];
  endfunction

  function automatic real trimmed_offset_noisy(input int k);
    return residual(k, tap_level(MID_TAP)) + frozen[k];
  endfunction

  // TAP SELECTION

  function automatic int window_start(input int window);
    int first;
    first = 16 * window - 3;
    if (first < 1)
      first = 1;
    if (first > 233)
      first = 233;
    return first;
  endfunction

  // Two switches on at once short two taps, so that, like no switch or an
  // unknown one, gives unknown decisions.
  task automatic read_selects();
    int count;
    count = 0;
    selection = SELECT_NONE;
    if (^{SELK, SELC, SEL} === 1'bx)
      return;
    if (SELK) begin
      count++;
      selection = SELECT_MID;
    end
    if (SELC) begin
      count++;
      selection = SELECT_COARSE;
    end
    for (int window = 0; window < 16; window++)
      if (SEL[window]) begin
        count++;
        selection = SELECT_FINE;
        first_tap = window_start(window);
      end
    if (count != 1)
      selection = SELECT_NONE;
  endtask

  function automatic int comparator_tap(input int k);
    case (selection)
      SELECT_MID:    return MID_TAP;
      SELECT_COARSE: return k >= 4 && k <= 18 ? 16 * (k - 3) : MID_TAP;
      SELECT_FINE:   return first_tap + k;
      default:       return -1;
    endcase
  endfunction

  // CALIBRATION

  function automatic real calibration_threshold(input int k, input int code);
    return raw_offset[k] + trim_step[k] * (code - TRIM_MID);
  endfunction

  // the controller's search without noise
  function automatic int noiseless_search(input int k);
    real held;
    int code;
    held = tap_level(MID_TAP) + pedestal(tap_level(MID_TAP));
    code = 0;
    for (int trial_bit = 64; trial_bit > 0; trial_bit = trial_bit / 2)
      if (held - tap_level(MID_TAP) > calibration_threshold(k, code + trial_bit))
        code = code + trial_bit;
    return code;
  endfunction

  task automatic freeze_calibration();
    for (int k = 0; k < COMPARATORS; k++) begin
      trim_reached[k] = TRIM[7*k +: 7];
      noiseless_code[k] = noiseless_search(k);
      frozen[k] = trim_step[k] * (trim_reached[k] - noiseless_code[k]);
    end
    calibration_seen = 1'b0;
  endtask

  // SAMPLER

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  task automatic sample_input();
    real hold_start, hold_tracked;
    hold_start = hold;
    if (track_start > sample_time)
      hold_start = hold + droop_rate(hold) * (track_start - sample_time);
    hold_tracked = VIN + (hold_start - VIN) * $exp(-(now() - track_start) / tau(VIN));
    hold = hold_tracked + pedestal(hold_tracked) + normal() * hold_noise();
    sample_time = now();
    sampled_by_cal = 1'b0;
  endtask

  task automatic sample_reference();
    real hold_tracked;
    hold_tracked = tap_level(MID_TAP);
    hold = hold_tracked + pedestal(hold_tracked) + normal() * hold_noise();
    sample_time = now();
    sampled_by_cal = 1'b1;
  endtask

  // CAL falls as TRACK rises at the end of calibration, so both switches are
  // handled in one block whose result does not depend on their event order.
  always @(TRACK or CAL) begin
    if (cal_closed && CAL === 1'b0) begin
      if (!ready)
        $fatal(1, "sirocco_core_model: CAL fell before the parameters were set");
      cal_closed = 1'b0;
      sample_reference();
    end
    if (!cal_closed && CAL === 1'b1)
      cal_closed = 1'b1;

    if (!track_closed && TRACK === 1'b1) begin
      track_closed = 1'b1;
      track_start = now();
    end
    if (track_closed && TRACK === 1'b0) begin
      if (!ready)
        $fatal(1, "sirocco_core_model: TRACK fell before the parameters were set");
      track_closed = 1'b0;
      sample_input();
      if (calibration_seen)
        freeze_calibration();
    end
  end

  // COMPARATORS

  logic strobe;
  assign strobe = EN & ~CLK;

  // Every latch takes its decision at once, so that the controller's decoding
  // sees one change of CMP a strobe.
  always @(posedge strobe) begin : decide
    logic [COMPARATORS-1:0] decision;
    real seen, sigma, reference_pedestal, threshold, noise;
    int tap;
    bit calibrating;
    if (!ready)
      $fatal(1, "sirocco_core_model: strobe before the parameters were set");

    seen = hold + droop_rate(hold) * (now() - sample_time);
    sigma = decision_noise();
    reference_pedestal = pedestal(tap_level(MID_TAP));
    calibrating = sampled_by_cal && SELK === 1'b1;
    if (calibrating)
      calibration_seen = 1'b1;
    read_selects();

    for (int k = 0; k < COMPARATORS; k++) begin
      tap = comparator_tap(k);
      if (calibrating)
        threshold = calibration_threshold(k, TRIM[7*k +: 7]);
      else
        threshold = residual(k, seen) + reference_pedestal + frozen[k];
      noise = sigma * normal();
      if (tap < 0 || (calibrating && ^TRIM[7*k +: 7] === 1'bx))
        decision[k] = 1'bx;
      else
        decision[k] = seen - tap_level(tap) > threshold + noise;
    end
    CMP = decision;
  end

  // PARAMETERS SET BY A BENCH

  // Absolute zero silences every kT/C term.
  task automatic set_ideal();
    temperature_c = -273.15;
    vrefn = 0.7;
    vrefp = 1.5;
    hold_capacitance = 2.1e-12;
    isolation_capacitance = 92e-15;
    comparator_noise = 0.0;
    for (int i = 0; i < LEVELS; i++) begin
      sampler_level[i] = 0.7 + 0.2 * i;
      sampler[TAU][i] = 1e-9;
      sampler[PEDESTAL][i] = 0.0;
      sampler[DROOP][i] = 0.0;
    end
    for (int tap = 0; tap < TAPS; tap++)
      tap_error[tap] = 0.0;
    for (int k = 0; k < COMPARATORS; k++) begin
      set_comparator(k, 0.0, 0.5e-3);
      set_trimmed_offset(k, 0.0);
      search_code[k] = TRIM_MID;
    end
    ready = 1'b1;
  endtask

  task automatic set_comparator(input int k, input real raw, input real step);
    raw_offset[k] = raw;
    trim_step[k] = step;
  endtask

  // the same trimmed offset at every level
  task automatic set_trimmed_offset(input int k, input real offset);
    offset_points[k] = 1;
    offset_level[k][0] = 1.1;
    trimmed_offset[k][0] = offset;
  endtask

  // PARAMETER FILE

  localparam int  FIELDS = 300;
  localparam int  KEYWORDS = 11;            // one line each
  localparam int  COMPARATOR_KEYWORDS = 4;  // one line a comparator each

  // keywords
  localparam int  KEY_TEMPERATURE_C           = 0;
  localparam int  KEY_VREFN_V                 = 1;
  localparam int  KEY_VREFP_V                 = 2;
  localparam int  KEY_HOLD_CAPACITANCE_F      = 3;
  localparam int  KEY_ISOLATION_CAPACITANCE_F = 4;
  localparam int  KEY_COMPARATOR_NOISE_V      = 5;
  localparam int  KEY_SAMPLER_LEVELS_V        = 6;
  localparam int  KEY_TRACKING_TAU_S          = 7;
  localparam int  KEY_PEDESTAL_V              = 8;
  localparam int  KEY_DROOP_V_PER_S           = 9;
  localparam int  KEY_TAP_ERROR_V             = 10;
  localparam int  KEY_RAW_V                   = 11;
  localparam int  KEY_STEP_V                  = 12;
  localparam int  KEY_CODE                    = 13;
  localparam int  KEY_TRIMMED_OFFSET_V        = 14;

  string field [0:FIELDS-1];
  int    fields;
  string file_name;
  int    line_number;
  bit    keyword_given [0:KEYWORDS-1];
  bit    comparator_given [0:COMPARATOR_KEYWORDS-1][0:COMPARATORS-1];

  function automatic string keyword_name(input int index);
    case (index)
      KEY_TEMPERATURE_C:            return "temperature_c";
      KEY_VREFN_V:                  return "vrefn_v";
      KEY_VREFP_V:                  return "vrefp_v";
      KEY_HOLD_CAPACITANCE_F:       return "hold_capacitance_f";
      KEY_ISOLATION_CAPACITANCE_F:  return "isolation_capacitance_f";
      KEY_COMPARATOR_NOISE_V:       return "comparator_noise_v";
      KEY_SAMPLER_LEVELS_V:         return "sampler_levels_v";
      KEY_TRACKING_TAU_S:           return "tracking_tau_s";
      KEY_PEDESTAL_V:               return "pedestal_v";
      KEY_DROOP_V_PER_S:            return "droop_v_per_s";
      KEY_TAP_ERROR_V:              return "tap_error_v";
      KEY_RAW_V:                    return "raw_v";
      KEY_STEP_V:                   return "step_v";
      KEY_CODE:                     return "code";
      KEY_TRIMMED_OFFSET_V:         return "trimmed_offset_v";
      default:                      return "";
    endcase
  endfunction

  function automatic int keyword_index(input string name);
    for (int index = 0; index < KEYWORDS + COMPARATOR_KEYWORDS; index++)
      if (name == keyword_name(index))
        return index;
    return -1;
  endfunction

  function automatic void fail(input string message);
    $fatal(1, "%s:%0d: %s", file_name, line_number, message);
  endfunction

  task automatic split(input string line);
    int start;
    fields = 0;
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == "#" || line[i] <= 8'd32) begin
        if (start >= 0) begin
          if (fields == FIELDS)
            fail("too many fields");
          field[fields] = line.substr(start, i - 1);
          fields++;
          start = -1;
        end
        if (i < line.len() && line[i] == "#")
          break;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  function automatic real number(input int index);
    real value;
    string text, rest;
    text = field[index];
    if ($sscanf(text, "%f%s", value, rest) != 1 || value != value
        || value > 1e300 || value < -1e300)
      fail($sformatf("'%s' is not a number", text));
    return value;
  endfunction

  function automatic int whole(input int index);
    int value;
    string text, rest;
    text = field[index];
    if ($sscanf(text, "%d%s", value, rest) != 1)
      fail($sformatf("'%s' is not a whole number", text));
    return value;
  endfunction

  function automatic void expect_fields(input int count);
    if (fields != count)
      fail($sformatf("%s takes %0d values, the line has %0d", field[0], count - 1, fields - 1));
  endfunction

  task automatic read_levels(input int quantity);
    expect_fields(LEVELS + 1);
    for (int i = 0; i < LEVELS; i++)
      sampler[quantity][i] = number(i + 1);
  endtask

  task automatic read_line();
    int keyword, k, points;
    keyword = keyword_index(field[0]);
    if (keyword < 0)
      fail($sformatf("unknown keyword %s", field[0]));

    if (keyword >= KEYWORDS) begin
      if (fields < 2)
        fail($sformatf("%s needs a comparator number", field[0]));
      k = whole(1);
      if (k < 0 || k >= COMPARATORS)
        fail($sformatf("no comparator %0d", k));
      if (comparator_given[keyword - KEYWORDS][k])
        fail($sformatf("second %s for comparator %0d", field[0], k));
      comparator_given[keyword - KEYWORDS][k] = 1'b1;
    end else begin
      if (keyword_given[keyword])
        fail($sformatf("second %s", field[0]));
      keyword_given[keyword] = 1'b1;
    end

    case (keyword)
      KEY_TEMPERATURE_C: begin
        expect_fields(2);
        temperature_c = number(1);
        if (temperature_c < -273.15)
          fail("temperature below absolute zero");
      end
      KEY_VREFN_V: begin
        expect_fields(2);
        vrefn = number(1);
      end
      KEY_VREFP_V: begin
        expect_fields(2);
        vrefp = number(1);
      end
      KEY_HOLD_CAPACITANCE_F: begin
        expect_fields(2);
        hold_capacitance = number(1);
        if (hold_capacitance <= 0.0)
          fail("a capacitance must be positive");
      end
      KEY_ISOLATION_CAPACITANCE_F: begin
        expect_fields(2);
        isolation_capacitance = number(1);
        if (isolation_capacitance <= 0.0)
          fail("a capacitance must be positive");
      end
      KEY_COMPARATOR_NOISE_V: begin
        expect_fields(2);
        comparator_noise = number(1);
        if (comparator_noise < 0.0)
          fail("noise must not be negative");
      end
      KEY_SAMPLER_LEVELS_V: begin
        expect_fields(LEVELS + 1);
        for (int i = 0; i < LEVELS; i++) begin
          sampler_level[i] = number(i + 1);
          if (i > 0 && sampler_level[i] <= sampler_level[i-1])
            fail("sampler levels must rise");
        end
      end
      KEY_TRACKING_TAU_S: begin
        read_levels(TAU);
        for (int i = 0; i < LEVELS; i++)
          if (sampler[TAU][i] <= 0.0)
            fail("a time constant must be positive");
      end
      KEY_PEDESTAL_V: read_levels(PEDESTAL);
      KEY_DROOP_V_PER_S: read_levels(DROOP);
      KEY_TAP_ERROR_V: begin
        expect_fields(TAPS + 1);
        for (int tap = 0; tap < TAPS; tap++)
          tap_error[tap] = number(tap + 1);
        if (tap_error[0] != 0.0 || tap_error[TAPS-1] != 0.0)
          fail("taps 0 and 256 are the references and carry no error");
      end
      KEY_RAW_V: begin
        expect_fields(3);
        raw_offset[k] = number(2);
      end
      KEY_STEP_V: begin
        expect_fields(3);
        trim_step[k] = number(2);
        if (trim_step[k] <= 0.0)
          fail("a trim step must be positive");
      end
      KEY_CODE: begin
        expect_fields(3);
        search_code[k] = whole(2);
        if (search_code[k] < 0 || search_code[k] > 127)
          fail("a trim code lies in 0..127");
      end
      KEY_TRIMMED_OFFSET_V: begin
        points = (fields - 2) / 2;
        if (fields < 4 || fields % 2 != 0 || points > OFFSET_POINTS)
          fail($sformatf("trimmed_offset_v takes a comparator and 1 to %0d level and offset pairs",
                         OFFSET_POINTS));
        offset_points[k] = points;
        for (int i = 0; i < points; i++) begin
          offset_level[k][i] = number(2 + 2 * i);
          trimmed_offset[k][i] = number(3 + 2 * i);
          if (i > 0 && offset_level[k][i] <= offset_level[k][i-1])
            fail("offset levels must rise");
        end
      end
    endcase
  endtask

  task automatic read_parameters(input string path);
    int handle;
    string line;

    file_name = path;
    line_number = 0;
    for (int index = 0; index < KEYWORDS; index++)
      keyword_given[index] = 1'b0;
    for (int index = 0; index < COMPARATOR_KEYWORDS; index++)
      for (int k = 0; k < COMPARATORS; k++)
        comparator_given[index][k] = 1'b0;

    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "sirocco_core_model: cannot open the parameter file %s", path);
    while ($fgets(line, handle) > 0) begin
      line_number++;
      split(line);
      if (fields > 0)
        read_line();
    end
    $fclose(handle);

    line_number = 0;
    for (int index = 0; index < KEYWORDS; index++)
      if (!keyword_given[index])
        fail($sformatf("no %s line", keyword_name(index)));
    for (int index = 0; index < COMPARATOR_KEYWORDS; index++)
      for (int k = 0; k < COMPARATORS; k++)
        if (!comparator_given[index][k])
          fail($sformatf("no %s line for comparator %0d", keyword_name(KEYWORDS + index), k));
    if (vrefp <= vrefn)
      fail("vrefp_v must lie above vrefn_v");
    ready = 1'b1;
  endtask

endmodule


module sirocco_model (
  input  logic         CLK,
  input  logic         RST_N,
  input  logic         TEST,
  input  real          VIN,
  output logic [7:0]   DOUT,
  output logic         VALID,
  output logic         CAL_DONE,
  output logic         TRIM_SAT,
  output logic         TRACK,
  output logic         CAL,
  output logic         SELC,
  output logic         SELK,
  output logic [15:0]  SEL,
  output logic         EN,
  output logic [160:0] TRIM,
  output logic [22:0]  CMP
);

  sirocco_core_model core (
    .CLK   (CLK),
    .TRACK (TRACK),
    .CAL   (CAL),
    .SELC  (SELC),
    .SELK  (SELK),
    .SEL   (SEL),
    .EN    (EN),
    .TRIM  (TRIM),
    .VIN   (VIN),
    .CMP   (CMP)
  );

  sirocco_ctrl controller (
    .CLK      (CLK),
    .RST_N    (RST_N),
    .TEST     (TEST),
    .CMP      (CMP),
    .TRACK    (TRACK),
    .CAL      (CAL),
    .SELC     (SELC),
    .SELK     (SELK),
    .SEL      (SEL),
    .EN       (EN),
    .TRIM     (TRIM),
    .TRIM_SAT (TRIM_SAT),
    .DOUT     (DOUT),
    .VALID    (VALID),
    .CAL_DONE (CAL_DONE)
  );

endmodule
