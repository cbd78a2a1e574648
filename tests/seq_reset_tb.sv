// laocalidac_seq reset test

`timescale 1ns / 1ps

module seq_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  code = 8'hxx;
  logic [32:0] sample, sel_out, sel_ref, sel_split;
  logic [2:0]  bits;
  int          unknowns = 0;
  int          checks = 0;

  laocalidac_seq dut (
    .clk(clk), .rst_n(rst_n), .code(code),
    .sample(sample), .sel_out(sel_out), .sel_ref(sel_ref),
    .sel_split(sel_split), .bits(bits)
  );

  always #500 clk = ~clk;

  // Count unknown output bits
  task automatic check(string when);
    logic [134:0] outputs;
    outputs = {sample, sel_out, sel_ref, sel_split, bits};
    checks++;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknowns++;
        $display("unknown output bit %0d %s, at %t", bit_index, when, $realtime);
      end
  endtask

  initial begin
    // Assert reset with the clock stopped low and the code unknown
    #100 rst_n = 1'b0;
    #10 check("during reset, before any clock edge");

    // Clock through reset, then release it with a known code
    repeat (4) @(posedge clk);
    #10 check("during reset, after clock edges");
    @(negedge clk) code = 8'd128;
    #200 rst_n = 1'b1;

    // Check every half period through the wait and two cycles
    repeat (2 * (dut.WAIT_CLOCKS + 2 * 33)) begin
      @(clk);
      #100 check("after release");
    end

    $display("%0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
