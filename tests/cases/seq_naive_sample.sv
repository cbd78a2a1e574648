// Sequencer with a hazardous sample decode

`timescale 1ns / 1ps

// Gate sample with the registered ref selects instead of falling-edge
// enables. The cell that leaves refline at a rising edge then gets a short
// extra pulse, 1 ns long in RTL and one unit delay in the gate netlist.
// seq_tb must report it. In shutdown sample falls 1 ns after en, which the
// sequencer bench must report too.
module seq_naive_sample (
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

  logic [32:0] sample_core;
  logic [32:0] ref_late;

  laocalidac_seq core (
    .clk(clk), .rst_n(rst_n), .en(en), .slew(slew), .code(code),
    .sample(sample_core), .sel_out(sel_out), .sel_ref(sel_ref),
    .sel_split(sel_split), .bits(bits)
  );

  assign #1 ref_late = sel_ref;
  assign sample = (ref_late & {33{clk}}) | (sample_core & ~{33{clk}});

endmodule
