// Self-checking testbench of the calibration logic around the amplifier's real-number model.
`timescale 1ns/1ps

module cal_logic_bench;

  localparam real PERIOD_NS = 125.0;
  localparam real ENABLE_NS = 40.0;  // en moves this long after a rising edge
  localparam real SAMPLE_NS = 1.0;   // outputs are read this long after a rising edge
  localparam real TOLERANCE_MV = 1.0e-6;
  localparam int  TAIL = 16;         // cycles checked after ready
  localparam int  OFF_CYCLES = 8;    // en held low held_value a restart
  localparam int  MID_CODE = 16;

  // COUNTS FROM THE CASE FILE
  int latency, settle, trials, trial_length, reset_length, strobe_cycle, ddvdh, vcl, skip;
  bit have_counts = 0;

  // DUT AND MODEL
  logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic       cmp, cmp_model, cmp_held = 1'b0, hold = 1'b0;
  logic [4:0] trim;
  logic       cal, arst, strobe, pump_en, vcl_en, skip_en, ready;
  real        offset_mv = 0.0, step_mv = -1.5, latch_mv = 0.0, residual_mv;

  assign cmp = hold ? cmp_held : cmp_model;

  cal_logic dut (
      .clk, .rst_n, .en, .cmp, .trim, .cal, .arst, .strobe, .pump_en, .vcl_en, .skip_en, .ready
  );

  error_amp_model amp (
      .trim, .cal, .arst, .strobe,
      .offset_mv, .step_mv, .latch_offset_mv(latch_mv),
      .cmp(cmp_model), .residual_mv
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // EXPECTED SEQUENCE
  // Cycle n is the state after the n-th rising edge that follows the rise of en.
  function automatic int trial_start(int trial);
    return latency + settle + trial * trial_length;
  endfunction

  function automatic int pump_start();
    return trial_start(trials);
  endfunction

  function automatic int done_start();
    return pump_start() + ddvdh + vcl;
  endfunction

  function automatic logic [6:0] expected(int n);  // cal arst strobe pump_en vcl_en skip_en ready
    logic cal_wanted, arst_wanted, strobe_wanted;
    int   vcl_start, into_trial;
    vcl_start  = pump_start() + ddvdh;
    cal_wanted    = n >= latency && n < done_start();
    arst_wanted   = (n >= latency && n < trial_start(0)) || (n >= pump_start() && n < done_start());
    strobe_wanted = 1'b0;
    if (n >= trial_start(0) && n < pump_start()) begin
      into_trial = (n - trial_start(0)) % trial_length;
      arst_wanted   = into_trial < reset_length;
      strobe_wanted = into_trial == strobe_cycle;
    end
    return {cal_wanted, arst_wanted, strobe_wanted, n >= pump_start(), n >= vcl_start,
            n >= vcl_start + skip, n >= done_start()};
  endfunction

  function automatic logic [6:0] controls();
    return {cal, arst, strobe, pump_en, vcl_en, skip_en, ready};
  endfunction

  function automatic bit unknown_output();
    return ^{trim, cal, arst, strobe, pump_en, vcl_en, skip_en, ready} === 1'bx;
  endfunction

  // Code under trial for a bit: the found bits above it, the bit itself set, the ones below clear.
  function automatic int trial_code(int code, int bit_number);
    return (code & ~((2 << bit_number) - 1)) | (1 << bit_number);
  endfunction

  function automatic int phase_start(string phase);
    if (phase == "idle") return 0;
    if (phase == "settle") return latency;
    if (phase == "trial4") return trial_start(0);
    if (phase == "trial3") return trial_start(1);
    if (phase == "trial2") return trial_start(2);
    if (phase == "trial1") return trial_start(3);
    if (phase == "trial0") return trial_start(4);
    if (phase == "ddvdh") return pump_start();
    if (phase == "vcl") return pump_start() + ddvdh;
    if (phase == "done") return done_start();
    return -1;
  endfunction

  // STIMULUS
  task automatic next_cycle();
    @(posedge clk);
    #(SAMPLE_NS);
  endtask

  task automatic power_up();
    en    = 1'b0;
    hold  = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(ENABLE_NS) rst_n = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  // The sequence cases run with no offset and the drawn step.
  task automatic power_up_nominal();
    offset_mv = 0.0;
    step_mv   = -1.5;
    latch_mv  = 0.0;
    power_up();
  endtask

  task automatic raise_en();
    @(posedge clk);
    #(ENABLE_NS) en = 1'b1;
  endtask

  // One whole sequence from the rise of en. The first mismatch of each kind is kept.
  task automatic run_sequence(input int mask_bits, input int expected_code, input int stop_cycle,
                              output string timing_error, output string trial_error,
                              output int unknowns, output int found_code);
    logic [6:0] mask, got, want;
    int         trial;
    mask         = mask_bits[6:0];
    timing_error = "";
    trial_error  = "";
    unknowns     = 0;
    raise_en();
    for (int n = 1; n <= stop_cycle; n++) begin
      next_cycle();
      if (unknown_output()) unknowns++;
      got  = controls() & mask;
      want = expected(n) & mask;
      if (got !== want && timing_error == "")
        timing_error = $sformatf("cycle %0d cal_arst_strobe_pump_vcl_skip_ready %b expected %b",
                                 n, controls(), expected(n));
      if (n >= trial_start(0) && n < pump_start()) begin
        trial = (n - trial_start(0)) / trial_length;
        if ((n - trial_start(0)) % trial_length == strobe_cycle && expected_code >= 0 &&
            trim !== trial_code(expected_code, 4 - trial) && trial_error == "")
          trial_error = $sformatf("bit %0d tried code %0d expected %0d", 4 - trial, trim,
                                  trial_code(expected_code, 4 - trial));
      end
    end
    found_code = trim;
  endtask

  function automatic string verdict(string failures);
    if (failures == "") return "PASS";
    return {"FAIL", failures};
  endfunction

  // SEARCH
  task automatic search_case(string name, real offset, real step, real latch, int code,
                             real residual);
    string timing_error, trial_error, failures;
    int    unknowns, found;
    offset_mv = offset;
    step_mv   = step;
    latch_mv  = latch;
    power_up();
    run_sequence(7'b0, code, done_start() + 1, timing_error, trial_error, unknowns, found);
    failures = "";
    if (unknowns) failures = {failures, $sformatf(" unknown outputs in %0d cycles", unknowns)};
    if (found !== code) failures = {failures, $sformatf(" code %0d expected %0d", found, code)};
    if (residual_mv > residual + TOLERANCE_MV || residual_mv < residual - TOLERANCE_MV)
      failures = {failures, $sformatf(" residual %.4f mV expected %.4f", residual_mv, residual)};
    if (trial_error != "") failures = {failures, " ", trial_error};
    $display("case %s %s code %0d residual_mv %.4f", name, verdict(failures), found, residual_mv);
  endtask

  // TIMING
  task automatic timing_case(string name, string output_name);
    string timing_error, trial_error, failures;
    int    unknowns, found, bit_position;
    bit_position = output_name == "cal"     ? 6 :
                   output_name == "arst"    ? 5 :
                   output_name == "strobe"  ? 4 :
                   output_name == "pump_en" ? 3 :
                   output_name == "vcl_en"  ? 2 :
                   output_name == "skip_en" ? 1 :
                   output_name == "ready"   ? 0 : -1;
    if (bit_position < 0) begin
      $display("case %s FAIL unknown output %s", name, output_name);
      return;
    end
    power_up_nominal();
    run_sequence(1 << bit_position, -1, done_start() + TAIL, timing_error, trial_error, unknowns,
                 found);
    failures = "";
    if (unknowns) failures = {failures, $sformatf(" unknown outputs in %0d cycles", unknowns)};
    if (timing_error != "") failures = {failures, " ", output_name, " at ", timing_error};
    $display("case %s %s", name, verdict(failures));
  endtask

  // RESTART
  // en falls in the named phase, every output must be back at its reset value once the
  // synchroniser has passed the fall, and the next rise of en must give the whole sequence.
  task automatic restart_case(string name, string phase, int into_phase, int code);
    string timing_error, trial_error, failures;
    int    unknowns, found, drop, late, stray;
    drop = phase_start(phase) + into_phase;
    if (phase_start(phase) < 0) begin
      $display("case %s FAIL unknown phase %s", name, phase);
      return;
    end
    power_up_nominal();
    failures = "";

    // first run, cut short
    run_sequence(7'h7f, code, drop, timing_error, trial_error, unknowns, found);
    if (timing_error != "") failures = {failures, " before the drop at ", timing_error};
    #(ENABLE_NS - SAMPLE_NS) en = 1'b0;
    stray = unknowns;
    late  = 0;
    for (int n = 1; n <= latency + OFF_CYCLES; n++) begin
      next_cycle();
      if (unknown_output()) stray++;
      if (n >= latency && ({trim, controls()} !== {5'(MID_CODE), 7'b0}) && late == 0) late = n;
    end
    if (late) failures = {failures, $sformatf(" outputs not at reset %0d cycles after the drop", late)};

    // second run, whole
    run_sequence(7'h7f, code, done_start() + TAIL, timing_error, trial_error, unknowns, found);
    unknowns += stray;
    if (unknowns) failures = {failures, $sformatf(" unknown outputs in %0d cycles", unknowns)};
    if (timing_error != "") failures = {failures, " after the restart at ", timing_error};
    if (trial_error != "") failures = {failures, " after the restart ", trial_error};
    if (found !== code) failures = {failures, $sformatf(" code %0d expected %0d", found, code)};
    $display("case %s %s drop_cycle %0d", name, verdict(failures), drop);
  endtask

  // DECISION NEAR THE SAMPLE EDGE
  // The latch's decision for one trial reaches cmp skew_ns from the edge in trial cycle
  // sample_cycle; until then cmp keeps the previous trial's decision.
  task automatic sample_case(string name, real offset, real step, int bit_number, int sample_cycle,
                             real skew_ns, string direction, int new_code, int old_code);
    string timing_error, trial_error, failures;
    int    unknowns, found;
    logic  held_value, decided_value;
    offset_mv = offset;
    step_mv   = step;
    latch_mv  = 0.0;
    power_up();
    fork
      run_sequence(7'h7f, -1, done_start() + 1, timing_error, trial_error, unknowns, found);
      begin
        repeat (4 - bit_number + 1) @(posedge strobe);
        cmp_held = cmp_model;
        hold     = 1'b1;
        held_value   = cmp_model;
        #((sample_cycle - strobe_cycle) * PERIOD_NS + skew_ns) hold = 1'b0;
        decided_value = cmp_model;
      end
    join
    failures = "";
    if (unknowns) failures = {failures, $sformatf(" unknown outputs in %0d cycles", unknowns)};
    if (timing_error != "") failures = {failures, " ", timing_error};
    if ((direction == "rise" && !(held_value === 1'b0 && decided_value === 1'b1)) ||
        (direction == "fall" && !(held_value === 1'b1 && decided_value === 1'b0)))
      failures = {failures, $sformatf(" cmp went %b to %b, not a %s", held_value, decided_value, direction)};
    if (found !== new_code && found !== old_code)
      failures = {failures, $sformatf(" code %0d is neither %0d nor %0d", found, new_code, old_code)};
    $display("case %s %s code %0d", name, verdict(failures), found);
  endtask

  // CASE FILE
  string path, kind, name, word, direction;
  real   offset, step, latch, residual, skew;
  int    fd, count, code, phase_cycles, bit_number, cycle, new_code, old_code;
  reg    [8*400:1] line;

  initial begin
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no case file given (+cases=PATH)");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%s", kind);
      if (count < 1 || kind.substr(0, 0) == "#") continue;
      if (kind == "counts") begin
        count = $sscanf(line, "%s %d %d %d %d %d %d %d %d %d", kind, latency, settle, trials,
                        trial_length, reset_length, strobe_cycle, ddvdh, vcl, skip);
        if (count != 10) $fatal(1, "garbled counts line");
        have_counts = 1;
      end else if (kind == "search") begin
        count = $sscanf(line, "%s %s %f %f %f %d %f", kind, name, offset, step, latch, code,
                        residual);
        if (count != 7 || !have_counts) $display("case %s FAIL garbled line or no counts", name);
        else search_case(name, offset, step, latch, code, residual);
      end else if (kind == "timing") begin
        count = $sscanf(line, "%s %s %s", kind, name, word);
        if (count != 3 || !have_counts) $display("case %s FAIL garbled line or no counts", name);
        else timing_case(name, word);
      end else if (kind == "restart") begin
        count = $sscanf(line, "%s %s %s %d %d", kind, name, word, phase_cycles, code);
        if (count != 5 || !have_counts) $display("case %s FAIL garbled line or no counts", name);
        else restart_case(name, word, phase_cycles, code);
      end else if (kind == "sample") begin
        count = $sscanf(line, "%s %s %f %f %d %d %f %s %d %d", kind, name, offset, step,
                        bit_number, cycle, skew, direction, new_code, old_code);
        if (count != 10 || !have_counts) $display("case %s FAIL garbled line or no counts", name);
        else
          sample_case(name, offset, step, bit_number, cycle, skew, direction, new_code, old_code);
      end else $fatal(1, "unknown case kind %s", kind);
    end
    $fclose(fd);
    $display("end of cases");
    $finish;
  end

endmodule
