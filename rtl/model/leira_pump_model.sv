// Real-number model of the DSDO converter, advanced one quarter of the pump cycle at a time.
`timescale 1ns/1ps

module leira_pump_model #(
    parameter real T_QUARTER = 125e-9,
    parameter real T_ON = 115e-9,         // a quarter less the break-before-make gaps
    parameter real PRECHARGE_DROP = 0.5,
    parameter real FLOOR_BAND = 25e-3     // VX this close to the floor raises the floor flag
) (
    input  logic       clk,
    input  logic       en,
    input  logic       vcl_hold,          // VCL side and loop held off
    input  real        vci,
    input  real        vcore,
    input  real        vref,
    input  real        i_ddvdh_load,
    input  real        r_vcl_load,

    // STAGE
    input  real        c_fly,
    input  real        c_ddvdh,           // output capacitor and its route
    input  real        c_vcl,
    input  real        r_charge_ddvdh,
    input  real        r_transfer_ddvdh,
    input  real        r_charge_vcl,
    input  real        r_transfer_vcl,
    input  real        i_ddvdh_loss,
    input  real        i_vcl_loss,
    input  real        i_stage_vci,       // plate parasitics and wells while pumping
    input  real        i_drive_vci,
    input  real        i_drive_vcore,     // clock, drivers and stage core side while pumping

    // REGULATION
    input  real        offset_mv,
    input  real        step_mv,
    input  real        latch_offset_mv,
    input  real        integrator_gain,   // dVX/dt per volt at the tap
    input  real        vx_min,
    input  real        tap_gain,
    input  real        vcl_zero,
    input  real        r_divider,
    input  real        skip_trip_floor,
    input  real        skip_trip_loop,
    input  real        i_bias_vci,
    input  real        i_bias_vcore,

    output real        ddvdh,
    output real        vcl,
    output real        vx,
    output real        ddvdh_mean,        // means over the quarter just ended
    output real        vcl_mean,
    output real        i_vci,
    output real        i_vcore,
    output real        p_out,
    output int         vcl_packets,
    output logic [4:0] trim,
    output logic       ready
);

  // CALIBRATION LOGIC AND AMPLIFIER
  logic cmp, cal, arst, strobe, pump_en, vcl_en, skip_en;
  real  residual_mv;

  cal_logic logic_core (
      .clk(clk), .rst_n(en), .en(en), .cmp(cmp), .trim(trim), .cal(cal), .arst(arst),
      .strobe(strobe), .pump_en(pump_en), .vcl_en(vcl_en), .skip_en(skip_en), .ready(ready)
  );

  error_amp_model amp (
      .trim(trim), .cal(cal), .arst(arst), .strobe(strobe), .offset_mv(offset_mv),
      .step_mv(step_mv), .latch_offset_mv(latch_offset_mv), .cmp(cmp), .residual_mv(residual_mv)
  );

  // STATE
  localparam int CHARGE_DDVDH = 0, TRANSFER_DDVDH = 1, CHARGE_VCL = 2, TRANSFER_VCL = 3;

  real  plate [1:2];                      // flying capacitor voltages, top less bottom
  logic skip [1:2];
  int   quarter;
  real  gap;

  initial begin
    plate[1] = 0.0;
    plate[2] = 0.0;
    skip[1] = 1'b1;
    skip[2] = 1'b1;
    quarter = 0;
    ddvdh = 0.0;
    vcl = 0.0;
    vx = 0.0;
    ddvdh_mean = 0.0;
    vcl_mean = 0.0;
    i_vci = 0.0;
    i_vcore = 0.0;
    p_out = 0.0;
    vcl_packets = 0;
    gap = (T_QUARTER - T_ON) / 2.0;
  end

  // Fall of a rail over the quarter under its load. While a transfer switch is closed the flying
  // capacitor hangs on the rail and carries its share of the load for the on-time.
  function automatic real droop(input real current, input real rail, input logic shared);
    return shared ? current * (T_ON / (rail + c_fly) + 2.0 * gap / rail) : current * T_QUARTER / rail;
  endfunction

  // Mean over the quarter of a rail that relaxes by step with time constant tau during the on-time.
  function automatic real packet_mean(input real step, input real tau);
    real settled;
    settled = 1.0 - tau / T_ON * (1.0 - $exp(-T_ON / tau));
    return (T_ON * step * settled + gap * step) / T_QUARTER;
  endfunction

  // ONE QUARTER
  // The quarter that starts at this edge is evaluated whole: the packets of both capacitors, the
  // loads over the quarter, the loop and the supply charge.
  always @(posedge clk) begin : quarter_step
    int   side, phase, ddvdh_side, vcl_side;
    real  series, tau, moved, held, q_vci, vcl_start, ddvdh_start;
    real  ddvdh_shift, vcl_shift, i_vcl_in, i_ddvdh_out, tap_mean, trip, load_vcl, shared;

    q_vci = 0.0;
    ddvdh_shift = 0.0;
    vcl_shift = 0.0;
    vcl_start = vcl;
    ddvdh_start = ddvdh;
    ddvdh_side = 0;
    vcl_side = 0;

    if (!pump_en) quarter = 0;

    for (side = 1; side <= 2; side++) begin
      phase = side == 1 ? quarter : (quarter + 2) % 4;
      if (!pump_en) phase = -1;

      // SKIP DECISION
      // Read in the quarter before the VCL charge, for that charge and its transfer.
      if (phase == TRANSFER_DDVDH) begin
        trip = vx < vx_min + FLOOR_BAND ? skip_trip_floor : skip_trip_loop;
        skip[side] = !vcl_en || vcl_hold || (skip_en && tap_gain * (vcl - vcl_zero) < trip);
      end

      case (phase)
        CHARGE_DDVDH: begin
          held = plate[side];
          plate[side] = vci + (held - vci) * $exp(-T_ON / (r_charge_ddvdh * c_fly));
          q_vci += c_fly * (plate[side] - held);
        end

        TRANSFER_DDVDH: begin
          series = c_fly * c_ddvdh / (c_fly + c_ddvdh);
          tau = r_transfer_ddvdh * series;
          moved = series * (vci + plate[side] - ddvdh) * (1.0 - $exp(-T_ON / tau));
          plate[side] -= moved / c_fly;
          ddvdh += moved / c_ddvdh;
          ddvdh_shift = packet_mean(moved / c_ddvdh, tau);
          q_vci += moved;
          ddvdh_side = side;
        end

        // Raising the plate draws from VCI through S1 and the pull-down sinks the bottom plate's
        // charge. Lowering it returns the charge through S1 while the follower supplies the
        // bottom plate from VCI, so nothing net is drawn.
        CHARGE_VCL: begin
          if (!skip[side]) begin
            held = plate[side];
            plate[side] = vx + (held - vx) * $exp(-T_ON / (r_charge_vcl * c_fly));
            if (plate[side] > held) q_vci += c_fly * (plate[side] - held);
          end
        end

        TRANSFER_VCL: begin
          if (!skip[side]) begin
            series = c_fly * c_vcl / (c_fly + c_vcl);
            tau = r_transfer_vcl * series;
            moved = series * (plate[side] + vcl) * (1.0 - $exp(-T_ON / tau));
            plate[side] -= moved / c_fly;
            vcl -= moved / c_vcl;
            vcl_shift = packet_mean(-moved / c_vcl, tau);
            vcl_packets++;
            vcl_side = side;
          end
        end

        default: ;
      endcase
    end

    // LOADS
    // The share that a connected flying capacitor gives is drawn through its transfer switches,
    // S3 from VCI on the DDVDH side.
    i_ddvdh_out = i_ddvdh_load + i_ddvdh_loss;
    load_vcl = -vcl_start / r_vcl_load;
    i_vcl_in = load_vcl + (vref - vcl_start) / r_divider + i_vcl_loss;
    ddvdh_mean = ddvdh_start + ddvdh_shift - droop(i_ddvdh_out, c_ddvdh, ddvdh_side != 0) / 2.0;
    vcl_mean = vcl_start + vcl_shift + droop(i_vcl_in, c_vcl, vcl_side != 0) / 2.0;
    ddvdh -= droop(i_ddvdh_out, c_ddvdh, ddvdh_side != 0);
    vcl += droop(i_vcl_in, c_vcl, vcl_side != 0);
    if (ddvdh_side != 0) begin
      shared = i_ddvdh_out * T_ON / (c_ddvdh + c_fly);
      plate[ddvdh_side] -= shared;
      q_vci += c_fly * shared;
    end
    if (vcl_side != 0) plate[vcl_side] -= i_vcl_in * T_ON / (c_vcl + c_fly);

    // LOOP
    // The demand is parked at the floor until the logic lets the amplifier go.
    tap_mean = tap_gain * (vcl_mean - vcl_zero);
    if (cal || !vcl_en || vcl_hold) vx = vx_min;
    else vx += integrator_gain * (tap_mean - 1e-3 * residual_mv) * T_QUARTER;
    if (vx < vx_min) vx = vx_min;
    if (vx > vci) vx = vci;

    // SUPPLIES
    // The DDVDH output capacitor is returned to VCI, so its charge passes through VCI. The
    // pre-charge device fills it from VCI and is left out of the count.
    q_vci -= c_ddvdh * (ddvdh - ddvdh_start);
    if (ddvdh < vci - PRECHARGE_DROP) ddvdh = vci - PRECHARGE_DROP;
    i_vci = q_vci / T_QUARTER + i_bias_vci + (pump_en ? i_stage_vci + i_drive_vci : 0.0);
    i_vcore = i_bias_vcore + (pump_en ? i_drive_vcore : 0.0);
    p_out = ddvdh_mean * i_ddvdh_load + vcl_mean * vcl_mean / r_vcl_load;

    if (pump_en) quarter = (quarter + 1) % 4;
  end

endmodule
