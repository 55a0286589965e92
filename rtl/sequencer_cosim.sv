`timescale 1ns / 1ps

// d_cosim connects single vectors only, because Verilator reorders separate ports
module sequencer_cosim (
  input  logic [3:0]  in,
  output logic [15:0] out
);

  logic        pd;
  logic        clk_en;
  logic        int_reset;
  logic        ready;
  logic [11:0] code;

  sequencer core (
    .clk       (in[0]),
    .rst_n     (in[3]),
    .en        (in[2]),
    .d         (in[1]),
    .pd        (pd),
    .clk_en    (clk_en),
    .int_reset (int_reset),
    .code      (code),
    .ready     (ready)
  );

  assign out = {pd, clk_en, int_reset, ready, code};

endmodule
