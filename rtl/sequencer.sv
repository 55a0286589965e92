`timescale 1ns / 1ps

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        d,
  output logic        pd,
  output logic        clk_en,
  output logic        int_reset,
  output logic [11:0] code,
  output logic        ready
);

  // timing in clk cycles
  localparam int START_CYCLES = 10;
  localparam int RESET_CYCLES = 2;
  localparam int CONVERT_CYCLES = 256;

  // the two synchroniser edges and the edge that leaves IDLE belong to the start count
  localparam int WAKE_CYCLES = START_CYCLES - RESET_CYCLES - 3;

  // code = CODE_MID + floor(STEP_NUM (D - D_OFFSET) / STEP_DEN), clamped
  localparam int D_OFFSET = 16320;
  localparam int CODE_MID = 2048;
  localparam int CODE_MAX = 4095;
  localparam int STEP_NUM = 128;
  localparam int STEP_DEN = 765;
  localparam int SCALED_ZERO = STEP_NUM * D_OFFSET - CODE_MID * STEP_DEN;

  typedef enum logic [1:0] {IDLE, WAKE, RESET, CONVERT} state_t;

  logic        en_meta;
  logic        en_sync;
  state_t      state;
  logic [7:0]  count;
  logic [8:0]  acc1;
  logic [15:0] acc2;
  logic        reset_hold;
  logic        terminal;

  logic [15:0] d_sum;
  logic [22:0] scaled;
  logic [22:0] quotient;
  logic [11:0] code_next;

  // enable synchroniser
  // both flops and ready clear as soon as en falls, so pd rises and a stale ready drops
  // without a clock edge, and a conversion stopped with the clock can never resume
  wire sync_clear_n = rst_n & en;

  always_ff @(posedge clk or negedge sync_clear_n) begin
    if (!sync_clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  assign pd = ~en_sync;
  assign clk_en = en_sync;
  assign int_reset = reset_hold | ~en_sync;

  // ready
  // a conversion cut in its last cycle with clk stopped still sits at its terminal count
  // on the first edge of the next wake, so ready and code also need en_sync
  assign terminal = state == CONVERT && count == 8'(CONVERT_CYCLES - 1);

  always_ff @(posedge clk or negedge sync_clear_n) begin
    if (!sync_clear_n)
      ready <= 1'b0;
    else
      ready <= en_sync & terminal;
  end

  // code mapping
  assign d_sum = acc2 + 16'(acc1);
  assign scaled = 23'(d_sum) * 23'(STEP_NUM);

  assign quotient = (scaled - 23'(SCALED_ZERO)) / 23'(STEP_DEN);

  always_comb begin
    if (scaled < 23'(SCALED_ZERO))
      code_next = '0;
    else if (quotient > 23'(CODE_MAX))
      code_next = 12'(CODE_MAX);
    else
      code_next = 12'(quotient);
  end

  // state machine
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      acc1 <= '0;
      acc2 <= '0;
      reset_hold <= 1'b1;
      code <= '0;
    end else if (!en_sync) begin
      state <= IDLE;
      count <= '0;
      acc1 <= '0;
      acc2 <= '0;
      reset_hold <= 1'b1;
    end else begin
      case (state)
        IDLE: begin
          state <= WAKE;
          count <= '0;
        end

        WAKE: begin
          if (count == 8'(WAKE_CYCLES - 1)) begin
            state <= RESET;
            count <= '0;
          end else begin
            count <= count + 8'd1;
          end
        end

        RESET: begin
          acc1 <= '0;
          acc2 <= '0;
          if (count == 8'(RESET_CYCLES - 1)) begin
            state <= CONVERT;
            count <= '0;
            reset_hold <= 1'b0;
          end else begin
            count <= count + 8'd1;
          end
        end

        CONVERT: begin
          // acc2 takes acc1 before acc1 takes d, so the last decision never enters D
          acc2 <= d_sum;
          acc1 <= acc1 + 9'(d);
          count <= count + 8'd1;
          if (terminal) begin
            state <= RESET;
            count <= '0;
            reset_hold <= 1'b1;
            code <= code_next;
          end
        end
      endcase
    end
  end

endmodule
