// Start-up sequencer that trims the error amplifier by successive approximation and then releases the pump.
`timescale 1ns/1ps

module cal_logic (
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

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    TRIAL,
    PUMP,
    VCL,
    DONE
  } state_t;

  localparam logic [6:0] SETTLE_CYCLES = 7'd16;
  localparam logic [6:0] TRIAL_CYCLES = 7'd16;
  localparam logic [6:0] RESET_CYCLES = 7'd4;
  localparam logic [6:0] STROBE_CYCLE = 7'd12;  // one cycle ahead of the synchroniser's sample
  localparam logic [6:0] VCL_DELAY = 7'd24;
  localparam logic [6:0] SKIP_DELAY = 7'd8;
  localparam logic [6:0] AMP_HOLD = 7'd24;  // VCL comes in from the floor before the loop takes over
  localparam logic [4:0] MID_CODE = 5'b10000;

  state_t     state, state_next;
  logic [6:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [4:0] trim_next;
  logic       en_meta, en_synced;
  logic       cmp_meta, cmp_synced;

  // SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta    <= 1'b0;
      en_synced  <= 1'b0;
      cmp_meta   <= 1'b0;
      cmp_synced <= 1'b0;
    end else begin
      en_meta    <= en;
      en_synced  <= en_meta;
      cmp_meta   <= cmp;
      cmp_synced <= cmp_meta;
    end
  end

  // NEXT STATE
  always_comb begin
    state_next     = state;
    count_next     = count + 7'd1;
    bit_index_next = bit_index;
    trim_next      = trim;

    case (state)
      IDLE: begin
        state_next = SETTLE;
        count_next = 7'd0;
      end

      SETTLE: begin
        if (count == SETTLE_CYCLES - 7'd1) begin
          state_next = TRIAL;
          count_next = 7'd0;
        end
      end

      // The bit under trial is already set; keep it unless the amplifier reads high.
      TRIAL: begin
        if (count == TRIAL_CYCLES - 7'd1) begin
          count_next = 7'd0;
          trim_next[bit_index] = ~cmp_synced;
          if (bit_index == 3'd0) begin
            state_next = PUMP;
          end else begin
            bit_index_next = bit_index - 3'd1;
            trim_next[bit_index - 3'd1] = 1'b1;
          end
        end
      end

      PUMP: begin
        if (count == VCL_DELAY - 7'd1) begin
          state_next = VCL;
          count_next = 7'd0;
        end
      end

      VCL: begin
        if (count == AMP_HOLD - 7'd1) begin
          state_next = DONE;
          count_next = 7'd0;
        end
      end

      default: begin
        count_next = count;
      end
    endcase

    if (!en_synced) begin
      state_next     = IDLE;
      count_next     = 7'd0;
      bit_index_next = 3'd4;
      trim_next      = MID_CODE;
    end
  end

  // REGISTERS
  // Every output is a flop so that the analog blocks never see a decoding glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= 7'd0;
      bit_index <= 3'd4;
      trim      <= MID_CODE;
      cal       <= 1'b0;
      arst      <= 1'b0;
      strobe    <= 1'b0;
      pump_en   <= 1'b0;
      vcl_en    <= 1'b0;
      skip_en   <= 1'b0;
      ready     <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      bit_index <= bit_index_next;
      trim      <= trim_next;
      // The amplifier stays parked at its lowest demand while DDVDH starts and for AMP_HOLD
      // cycles after the VCL release. Let go with the release, it would integrate the tap of a
      // VCL still near 0 V and wind the demand up before VCL had come in.
      cal       <= state_next == SETTLE || state_next == TRIAL || state_next == PUMP ||
                   state_next == VCL;
      arst      <= state_next == SETTLE || state_next == PUMP || state_next == VCL ||
                   (state_next == TRIAL && count_next < RESET_CYCLES);
      strobe    <= state_next == TRIAL && count_next == STROBE_CYCLE;
      pump_en   <= state_next == PUMP || state_next == VCL || state_next == DONE;
      vcl_en    <= state_next == VCL || state_next == DONE;
      skip_en   <= (state_next == VCL && count_next >= SKIP_DELAY) || state_next == DONE;
      ready     <= state_next == DONE;
    end
  end

endmodule
