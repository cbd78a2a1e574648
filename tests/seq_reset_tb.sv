// laocalidac_seq reset test

`timescale 1ns / 1ps

module seq_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic [1:0]  slew = 2'bxx;
  logic [7:0]  code = 8'hxx;
  logic [32:0] sample, sel_out, sel_ref, sel_split;
  logic [2:0]  bits;
  int          unknowns = 0;
  int          checks = 0;

  laocalidac_seq dut (
    .clk(clk), .rst_n(rst_n), .en(en), .slew(slew), .code(code),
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

  // Check every half period through the wait and two cycles
  task automatic run_checked(string when);
    repeat (2 * (dut.WAIT_CLOCKS + 2 * 33)) begin
      @(clk);
      #100 check(when);
    end
  endtask

  initial begin
    // Start in shutdown with the clock stopped low and code and slew unknown
    #10 check("in shutdown from time 0, before any clock edge");
    repeat (4) @(posedge clk);
    #10 check("in shutdown from time 0, after clock edges");

    // Assert reset, then leave shutdown with reset still asserted
    @(negedge clk) rst_n = 1'b0;
    #10 check("in reset and shutdown");
    @(posedge clk) #200 en = 1'b1;
    #10 check("in reset, en just asserted");
    repeat (4) @(posedge clk);
    #10 check("in reset, after clock edges");

    // Release reset with a known code
    @(negedge clk) begin
      code = 8'd128;
      slew = 2'd0;
    end
    #200 rst_n = 1'b1;
    run_checked("after release");

    // Shut down in the high half with code and slew unknown
    @(posedge clk) #200 begin
      en = 1'b0;
      code = 8'hxx;
      slew = 2'bxx;
    end
    #1 check("right after en fell");
    repeat (8) begin
      @(clk);
      #100 check("in shutdown");
    end

    // Wake up in a slewed mode
    @(negedge clk) begin
      code = 8'd77;
      slew = 2'd1;
    end
    #200 en = 1'b1;
    run_checked("after wake-up");

    $display("%0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
