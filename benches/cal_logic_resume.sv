// Bench-side wrapper that starts the calibration logic in its run state with a stored trim code.
`timescale 1ns/1ps

module cal_logic_resume #(
    parameter logic [4:0] TRIM = 5'b10000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cal,
    output logic       arst,
    output logic       strobe,
    output logic       pump_en,
    output logic       vcl_en,
    output logic       skip_en,
    output logic       ready
);

  cal_logic core (.*);

  // The enable of a stored run is high from time zero, so no reset edge overwrites this.
  initial begin
    core.state     = core.DONE;
    core.count     = '0;
    core.bit_index = '0;
    core.trim      = TRIM;
    core.en_meta   = 1'b1;
    core.en_synced = 1'b1;
    core.cmp_meta  = 1'b0;
    core.cmp_synced = 1'b0;
    core.cal       = 1'b0;
    core.arst      = 1'b0;
    core.strobe    = 1'b0;
    core.pump_en   = 1'b1;
    core.vcl_en    = 1'b1;
    core.skip_en   = 1'b1;
    core.ready     = 1'b1;
  end

endmodule
