// Sequencer with splitter bits 0 and 1 swapped

`timescale 1ns / 1ps

// Code 1 then switches the quarter branch and code 2 the eighth, an error of
// about 1 LSB that the model check of benches/sequencer_tb.sv must report.
module seq_swapped_bits (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [1:0]  slew,
  input  logic [7:0]  code,
  output logic [32:0] sample,
  output logic [32:0] sel_out,
  output logic [32:0] sel_ref,
  output logic [32:0] sel_split,
  output logic [2:0]  bits
);

  logic [2:0] bits_core;

  laocalidac_seq core (
    .clk(clk), .rst_n(rst_n), .en(en), .slew(slew), .code(code),
    .sample(sample), .sel_out(sel_out), .sel_ref(sel_ref),
    .sel_split(sel_split), .bits(bits_core)
  );

  assign bits = {bits_core[2], bits_core[0], bits_core[1]};

endmodule
