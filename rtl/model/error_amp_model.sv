// Real-number model of the error amplifier's offset, trim and calibration latch.
`timescale 1ns/1ps

module error_amp_model #(
    parameter real LATCH_DELAY_NS = 20.0
) (
    input  logic [4:0] trim,
    input  logic       cal,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       arst,  // first-stage reset, no effect on the decision here
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       strobe,
    input  real        offset_mv,
    input  real        step_mv,
    input  real        latch_offset_mv,
    output logic       cmp,
    output real        residual_mv
);

  localparam real MID_CODE = 16.0;
  localparam real HALF_CODE = 0.5;

  real  trial_mv;
  logic decision;

  // NORMAL OPERATION
  assign residual_mv = offset_mv + ($itor(trim) - MID_CODE) * step_mv;

  // CALIBRATION LATCH
  // The half-code unit is only switched in with cal, so the search rounds to the nearest code.
  // Icarus 13 misreads $isunknown on a concatenation, so the XOR reduction flags an unknown input.
  assign trial_mv = offset_mv + ($itor(trim) - MID_CODE - (cal ? HALF_CODE : 0.0)) * step_mv +
                    latch_offset_mv;
  assign decision = (^{trim, cal} === 1'bx) ? 1'bx :
                    (step_mv > 0.0) ? trial_mv > 0.0 :
                    (step_mv < 0.0) ? trial_mv < 0.0 : 1'b0;

  initial cmp = 1'b0;

  always @(posedge strobe) cmp <= #(LATCH_DELAY_NS) decision;

endmodule
