// Calibration testbench: the logic trims the model once for every offset of a list.
`timescale 1ns/1ps

module calibration_bench;

  localparam real PERIOD_NS = 125.0;
  localparam int  MAX_CYCLES = 400;  // far beyond the whole sequence

  logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, cmp;
  logic [4:0] trim;
  logic       cal, arst, strobe, pump_en, vcl_en, skip_en, ready;
  real        offset_mv = 0.0, step_mv, residual_mv;

  cal_logic dut (
      .clk, .rst_n, .en, .cmp, .trim, .cal, .arst, .strobe, .pump_en, .vcl_en, .skip_en, .ready
  );

  error_amp_model amp (
      .trim, .cal, .arst, .strobe,
      .offset_mv, .step_mv, .latch_offset_mv(0.0),
      .cmp, .residual_mv
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  string path, label;
  int    fd, count, cycles;
  bit    unknown;
  real   offset;
  reg    [8*200:1] line;

  initial begin
    if (!$value$plusargs("offsets=%s", path) || !$value$plusargs("step_mv=%f", step_mv))
      $fatal(1, "give +offsets=PATH and +step_mv=STEP");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);

    repeat (3) @(posedge clk);
    #40 rst_n = 1'b1;

    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%s %f", label, offset);
      if (count != 2) $fatal(1, "garbled offset line: %0s", line);

      // one start from the disabled state
      @(posedge clk);
      #40 en = 1'b0;
      repeat (4) @(posedge clk);
      offset_mv = offset;
      #40 en = 1'b1;
      cycles  = 0;
      unknown = 0;
      while (ready !== 1'b1 && cycles < MAX_CYCLES) begin
        @(posedge clk);
        #1 cycles++;
        if (^{trim, cal, arst, strobe, pump_en, vcl_en, skip_en, ready} === 1'bx) unknown = 1;
      end

      if (ready !== 1'b1 || unknown)
        $display("draw %s offset_mv %.6f code x residual_mv x", label, offset);
      else
        $display("draw %s offset_mv %.6f code %0d residual_mv %.6f", label, offset, trim,
                 residual_mv);
    end
    $fclose(fd);
    $display("end of draws");
    $finish;
  end

endmodule
