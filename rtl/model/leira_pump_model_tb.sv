// Testbench that runs the converter model from its plusargs and writes one trace line a quarter.
`timescale 1ns/1ps

module leira_pump_model_tb;

  localparam int NAMES = 30;

  real        value [NAMES];
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       vcl_hold = 1'b0;
  string      trace_file;
  int         trace, hold;
  real        trace_from_us;

  real        ddvdh, vcl, vx, ddvdh_mean, vcl_mean, i_vci, i_vcore, p_out;
  int         vcl_packets;
  logic [4:0] trim;
  logic       ready;

  leira_pump_model dut (
      .clk(clk), .en(en), .vcl_hold(vcl_hold),
      .vci(value[0]), .vcore(value[1]), .vref(value[2]), .i_ddvdh_load(value[3]),
      .r_vcl_load(value[4]), .r_charge_ddvdh(value[5]), .r_transfer_ddvdh(value[6]),
      .r_charge_vcl(value[7]), .r_transfer_vcl(value[8]), .i_ddvdh_loss(value[9]),
      .i_vcl_loss(value[10]), .i_stage_vci(value[11]), .i_drive_vci(value[12]),
      .i_drive_vcore(value[13]), .offset_mv(value[14]), .step_mv(value[15]),
      .latch_offset_mv(value[16]), .integrator_gain(value[17]), .vx_min(value[18]),
      .tap_gain(value[19]), .vcl_zero(value[20]), .r_divider(value[21]),
      .skip_trip_floor(value[22]), .skip_trip_loop(value[23]), .i_bias_vci(value[24]),
      .i_bias_vcore(value[25]), .c_fly(value[27]), .c_ddvdh(value[28]), .c_vcl(value[29]),
      .ddvdh(ddvdh), .vcl(vcl), .vx(vx), .ddvdh_mean(ddvdh_mean), .vcl_mean(vcl_mean),
      .i_vci(i_vci), .i_vcore(i_vcore), .p_out(p_out), .vcl_packets(vcl_packets), .trim(trim),
      .ready(ready)
  );

  // PLUSARGS
  // Every value is required, so that a value left out stops the run instead of reading as zero.
  task automatic require(input int index, input string name);
    real read;
    if (!$value$plusargs({name, "=%f"}, read)) begin
      $display("error: +%s= is missing", name);
      $finish(1);
    end
    value[index] = read;
  endtask

  initial begin
    require(0, "vci");
    require(1, "vcore");
    require(2, "vref");
    require(3, "i_ddvdh_load");
    require(4, "r_vcl_load");
    require(5, "r_charge_ddvdh");
    require(6, "r_transfer_ddvdh");
    require(7, "r_charge_vcl");
    require(8, "r_transfer_vcl");
    require(9, "i_ddvdh_loss");
    require(10, "i_vcl_loss");
    require(11, "i_stage_vci");
    require(12, "i_drive_vci");
    require(13, "i_drive_vcore");
    require(14, "offset_mv");
    require(15, "step_mv");
    require(16, "latch_offset_mv");
    require(17, "integrator_gain");
    require(18, "vx_min");
    require(19, "tap_gain");
    require(20, "vcl_zero");
    require(21, "r_divider");
    require(22, "skip_trip_floor");
    require(23, "skip_trip_loop");
    require(24, "i_bias_vci");
    require(25, "i_bias_vcore");
    require(26, "stop_us");
    require(27, "c_fly");
    require(28, "c_ddvdh");
    require(29, "c_vcl");
    if (!$value$plusargs("trace=%s", trace_file)) begin
      $display("error: +trace= is missing");
      $finish(1);
    end
    if (!$value$plusargs("trace_from_us=%f", trace_from_us)) trace_from_us = 0.0;
    if ($value$plusargs("vcl_hold=%d", hold)) vcl_hold = hold != 0;
    trace = $fopen(trace_file, "w");
    if (trace == 0) begin
      $display("error: cannot write %s", trace_file);
      $finish(1);
    end
    $fdisplay(trace, "time_us,ddvdh_v,vcl_v,vx_v,ivci_ua,ivcore_ua,pout_uw,vcl_packets,trim,ready");
  end

  // CLOCK AND ENABLE
  always #62.5 clk = ~clk;

  initial begin
    #1000 en = 1'b1;
  end

  // TRACE
  // The model updates at the rising edge, so its quarter is read half a clock later.
  always @(negedge clk) begin
    if ($realtime / 1000.0 >= trace_from_us)
      $fdisplay(trace, "%.4f,%.7f,%.7f,%.7f,%.5f,%.5f,%.5f,%0d,%0d,%0d", $realtime / 1000.0, ddvdh_mean,
                vcl_mean, vx, 1e6 * i_vci, 1e6 * i_vcore, 1e6 * p_out, vcl_packets, trim, ready);
    if ($realtime / 1000.0 >= value[26]) begin
      $fclose(trace);
      $finish(0);
    end
  end

endmodule
