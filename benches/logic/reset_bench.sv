// Reset testbench of the calibration logic: one case a run, from power-up, with known or unknown inputs.
`timescale 1ns/1ps

module reset_bench;

  localparam real PERIOD_NS = 125.0;
  localparam int  HELD_CYCLES = 8;      // cycles checked with rst_n low, and again after release
  localparam int  OUTPUTS = 8;

  logic       clk, rst_n, en, cmp;
  logic [4:0] trim;
  logic       cal, arst, strobe, pump_en, vcl_en, skip_en, ready;
  bit         clock_runs = 0;

  cal_logic dut (
      .clk, .rst_n, .en, .cmp, .trim, .cal, .arst, .strobe, .pump_en, .vcl_en, .skip_en, .ready
  );

  always #(PERIOD_NS / 2) if (clock_runs) clk = ~clk;

  // CHECKS
  string output_names[OUTPUTS] = '{"trim", "cal", "arst", "strobe", "pump_en", "vcl_en", "skip_en",
                                   "ready"};
  bit    unknown_seen[OUTPUTS];
  int    wrong = 0;

  function automatic bit is_unknown(logic [4:0] value);
    return ^value === 1'bx;
  endfunction

  task automatic check(bit in_reset);
    logic [4:0] values[OUTPUTS];
    values = '{trim, 5'(cal), 5'(arst), 5'(strobe), 5'(pump_en), 5'(vcl_en), 5'(skip_en),
               5'(ready)};
    foreach (values[k]) if (is_unknown(values[k])) unknown_seen[k] = 1;
    if (in_reset && {trim, cal, arst, strobe, pump_en, vcl_en, skip_en, ready} !== {5'd16, 7'b0})
      wrong++;
  endtask

  function automatic logic level(string text);
    if (text == "0") return 1'b0;
    if (text == "1") return 1'b1;
    if (text == "z") return 1'bz;
    return 1'bx;
  endfunction

  // CASE
  string path, wanted, kind, name, reset_from, en_text, cmp_text, clock_text;
  int    fd, count, preamble, unknowns;
  bit    found = 0;
  reg    [8*400:1] line;
  string listing;

  initial begin
    if (!$value$plusargs("cases=%s", path) || !$value$plusargs("case=%s", wanted))
      $fatal(1, "give +cases=PATH and +case=NAME");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while (!found && $fgets(line, fd)) begin
      count = $sscanf(line, "%s %s %s %s %s %s %d", kind, name, reset_from, en_text, cmp_text,
                      clock_text, preamble);
      if (count == 7 && kind == "reset" && name == wanted) found = 1;
    end
    $fclose(fd);
    if (!found) $fatal(1, "no reset case %s", wanted);

    // power-up, and a few cycles of a search if asked
    clk   = 1'b0;
    rst_n = level(reset_from);
    en    = 1'b0;
    cmp   = 1'b0;
    if (preamble > 0) begin
      rst_n = 1'b0;
      clock_runs = 1;
      #(3 * PERIOD_NS) rst_n = 1'b1;
      #(PERIOD_NS) en = 1'b1;
      repeat (preamble) @(posedge clk) #20 cmp = ~cmp;
      rst_n = level(reset_from);
    end

    // inputs under test, then reset
    en  = level(en_text);
    cmp = level(cmp_text);
    if (clock_text == "run") clock_runs = 1;
    else if (clock_text == "x") begin
      clock_runs = 0;
      clk = 1'bx;
    end else clock_runs = 0;
    #(PERIOD_NS + 10.0) rst_n = 1'b0;
    #1;
    check(1);
    repeat (2 * HELD_CYCLES) begin
      #(PERIOD_NS / 2);
      check(1);
    end

    // release, only where every input is known
    if (clock_text == "run" && ^{en, cmp} !== 1'bx) begin
      rst_n = 1'b1;
      repeat (2 * HELD_CYCLES) begin
        #(PERIOD_NS / 2);
        check(0);
      end
    end

    unknowns = 0;
    listing  = "";
    foreach (unknown_seen[k])
      if (unknown_seen[k]) begin
        unknowns++;
        listing = {listing, " ", output_names[k]};
      end
    if (unknowns == 0 && wrong == 0)
      $display("reset %s PASS unknowns 0", name);
    else
      $display("reset %s FAIL unknowns %0d wrong %0d%s", name, unknowns, wrong, listing);
    $finish;
  end

endmodule
