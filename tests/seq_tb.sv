// laocalidac_seq testbench

`timescale 1ns / 1ps

`ifndef DUT
`define DUT laocalidac_seq
`endif

// The wait comes from the RTL: tests/test_seq.tcl passes it with -P.
module seq_tb #(
  parameter int WAIT_CLOCKS = 0
);

  localparam int CELLS       = 33;
  localparam int SPARE       = 32;
  localparam int SPLIT_UNIT  = 31;
  localparam int CYCLES      = 3;
  localparam int GROUPS      = 11;
  localparam int SYNC_STAGES = 2;
  localparam realtime HALF   = 500;

  typedef enum int {ROLE_DUMP, ROLE_OUT, ROLE_REF, ROLE_SPLIT, ROLE_BAD} role_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b1;
  logic [1:0]  slew = 2'd0;
  logic [7:0]  code = 8'd0;
  logic [32:0] sample, sel_out, sel_ref, sel_split;
  logic [2:0]  bits;

  `DUT dut (
    .clk(clk), .rst_n(rst_n), .en(en), .slew(slew), .code(code),
    .sample(sample), .sel_out(sel_out), .sel_ref(sel_ref),
    .sel_split(sel_split), .bits(bits)
  );

  // Check groups
  string group_name [GROUPS] = '{
    "no unknown output",
    "at most one role per cell",
    "exactly one cell on ref",
    "unit 31 on split or ref",
    "thermometer roles and bits",
    "spare stands in",
    "start-up wait",
    "reset acts at once",
    "sample only while clk high",
    "sample pulses once per cycle in its phase",
    "shutdown clears every output"
  };
  int checks [GROUPS];
  int errors [GROUPS];
  int run_checks [GROUPS];
  int run_errors [GROUPS];

  // Clock and edge count
  // The count moves before clk rises, so every response to an edge sees it.
  // The gated clock first reaches the registers at the second edge after a
  // release, so they hold code 0 until then.
  int     edge_count = 0;
  logic   released = 1'b0;
  logic [7:0] code_at_edge = 8'd0;

  always begin
    #(HALF);
    if (released)
      edge_count++;
    code_at_edge = (released && edge_count < SYNC_STAGES) ? 8'd0 : code;
    clk = 1'b1;
    #(HALF);
    clk = 1'b0;
  end

  // Record a check
  task automatic check(input int group, input bit ok, input string what);
    checks[group]++;
    if (!ok) begin
      errors[group]++;
      if (errors[group] <= 5)
        $display("ERROR at %t, %s: %s", $realtime, group_name[group], what);
    end
  endtask

  // Phases 0 to 31 take the units in bit-reversed order, phase 32 the spare
  function automatic int cell_of(input int phase);
    int reversed;
    if (phase == SPARE)
      return SPARE;
    reversed = 0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (phase & (1 << bit_index))
        reversed |= 1 << (4 - bit_index);
    return reversed;
  endfunction

  function automatic int ref_cell(input int edges);
    if (edges < WAIT_CLOCKS)
      return 0;
    return cell_of((edges - WAIT_CLOCKS) % CELLS);
  endfunction

  function automatic role_t own_role(input int unit, input logic [7:0] value);
    if (unit == SPLIT_UNIT)
      return ROLE_SPLIT;
    return (int'(value[7:3]) > unit) ? ROLE_OUT : ROLE_DUMP;
  endfunction

  function automatic role_t role_of(input int slot);
    int count;
    count = int'(sel_out[slot]) + int'(sel_ref[slot]) + int'(sel_split[slot]);
    if (count > 1)    return ROLE_BAD;
    if (sel_out[slot])   return ROLE_OUT;
    if (sel_ref[slot])   return ROLE_REF;
    if (sel_split[slot]) return ROLE_SPLIT;
    return ROLE_DUMP;
  endfunction

  // Check roles, bits and sample away from edges
  task automatic check_state(input bit high_half);
    int    cell_on_ref;
    role_t expected;
    role_t got;
    bit    ok;

    check(0, (^{sample, sel_out, sel_ref, sel_split, bits}) !== 1'bx,
          $sformatf("outputs %b %b %b %b %b", sample, sel_out, sel_ref, sel_split, bits));

    ok = 1'b1;
    for (int slot = 0; slot < CELLS; slot++)
      if (role_of(slot) == ROLE_BAD) ok = 1'b0;
    check(1, ok, $sformatf("out %h ref %h split %h", sel_out, sel_ref, sel_split));

    cell_on_ref = ref_cell(edge_count);
    check(2, $countones(sel_ref) == 1 && sel_ref[cell_on_ref],
          $sformatf("edge %0d expects cell %0d, sel_ref %h", edge_count, cell_on_ref, sel_ref));

    got = role_of(SPLIT_UNIT);
    check(3, !sel_out[SPLIT_UNIT] && (got == ROLE_SPLIT || got == ROLE_REF),
          $sformatf("unit 31 role %s", got.name()));

    ok = (bits == code_at_edge[2:0]);
    for (int unit = 0; unit < SPARE; unit++) begin
      expected = (unit == cell_on_ref) ? ROLE_REF : own_role(unit, code_at_edge);
      if (role_of(unit) != expected) ok = 1'b0;
    end
    check(4, ok, $sformatf("code %0d edge %0d out %h split %h bits %b",
                           code_at_edge, edge_count, sel_out, sel_split, bits));

    expected = (cell_on_ref == SPARE) ? ROLE_REF : own_role(cell_on_ref, code_at_edge);
    got = role_of(SPARE);
    check(5, got == expected,
          $sformatf("cell %0d on ref, spare %s, expected %s", cell_on_ref, got.name(), expected.name()));

    if (edge_count <= WAIT_CLOCKS) begin
      ok = sel_ref[0] && (sample == CELLS'(1) || (!high_half && edge_count == WAIT_CLOCKS && sample == '0));
      check(6, ok, $sformatf("edge %0d high %0b sample %h sel_ref %h", edge_count, high_half, sample, sel_ref));
    end

    if (edge_count >= WAIT_CLOCKS) begin
      if (high_half)
        ok = (sample == (CELLS'(1) << cell_on_ref));
      else
        ok = (sample == '0);
      check(8, ok, $sformatf("edge %0d high %0b sample %h", edge_count, high_half, sample));
    end
  endtask

  // Count sample edges
  int rises [CELLS][CYCLES];

  for (genvar slot = 0; slot < CELLS; slot++) begin : watch
    always @(posedge sample[slot]) begin
      if (released) begin
        check(8, clk === 1'b1, $sformatf("sample[%0d] rose while clk low", slot));
        if (edge_count >= WAIT_CLOCKS && edge_count < WAIT_CLOCKS + CYCLES * CELLS) begin
          rises[slot][(edge_count - WAIT_CLOCKS) / CELLS]++;
          check(9, ref_cell(edge_count) == slot,
                $sformatf("sample[%0d] rose at edge %0d, the phase of cell %0d", slot, edge_count, ref_cell(edge_count)));
        end else begin
          check(9, 1'b0, $sformatf("sample[%0d] rose at edge %0d, outside the counted cycles", slot, edge_count));
        end
      end
    end

    always @(negedge sample[slot]) begin
      if (released) begin
        check(8, clk !== 1'b1, $sformatf("sample[%0d] fell while clk high", slot));
        if (slot == 0)
          check(6, edge_count >= WAIT_CLOCKS, $sformatf("sample[0] fell at edge %0d", edge_count));
      end
    end
  end

  // Shut down while a cell samples, and wake up again
  task automatic shutdown();
    @(posedge clk);
    #(HALF * 0.43);
    en = 1'b0;
    #(10);
    check(10, {sample, sel_out, sel_ref, sel_split, bits} === '0,
          $sformatf("10 ns into shutdown sample %h ref %h split %h", sample, sel_ref, sel_split));
    repeat (3) begin
      @(negedge clk);
      #(HALF / 2);
      check(10, {sample, sel_out, sel_ref, sel_split, bits} === '0, "in shutdown, clk low");
      @(posedge clk);
      #(HALF / 2);
      check(10, {sample, sel_out, sel_ref, sel_split, bits} === '0, "in shutdown, clk high");
    end
    @(negedge clk);
    #(HALF * 0.3);
    en = 1'b1;
  endtask

  // Run one shutdown, one reset and three cycles
  task automatic run(input string label, input bit sweep);
    int seed;
    seed = 7;

    foreach (checks[group]) begin
      run_checks[group] = checks[group];
      run_errors[group] = errors[group];
    end
    foreach (rises[slot, cycle]) rises[slot][cycle] = 0;

    shutdown();

    // Assert reset away from a clock edge
    @(negedge clk);
    #(HALF * 0.37);
    rst_n = 1'b0;
    released = 1'b0;
    #(10);
    check(7, sel_ref == CELLS'(1) && sample[0] === 1'b1,
          $sformatf("10 ns into reset sel_ref %h sample %h", sel_ref, sample));
    check(0, (^{sample, sel_out, sel_ref, sel_split, bits}) !== 1'bx, "in reset");
    repeat (3) begin
      @(negedge clk);
      #(HALF / 2);
      check(7, sel_ref == CELLS'(1) && sample == CELLS'(1) && sel_out[SPARE] == 1'b0,
            $sformatf("clocked reset sel_ref %h sample %h", sel_ref, sample));
    end

    // Release reset while clk is low
    @(negedge clk);
    #(HALF * 0.41);
    edge_count = 0;
    rst_n = 1'b1;
    released = 1'b1;

    while (edge_count < WAIT_CLOCKS + CYCLES * CELLS - 1) begin
      @(posedge clk);
      #(HALF / 2);
      check_state(1'b1);
      #(HALF);
      check_state(1'b0);
      if (sweep) begin
        seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
        code = 8'(seed >> 11);
      end
    end
    released = 1'b0;

    // Judge the sample pulse counts
    for (int slot = 0; slot < CELLS; slot++)
      for (int cycle = 0; cycle < CYCLES; cycle++)
        check(9, rises[slot][cycle] == ((slot == 0 && cycle == 0) ? 0 : 1),
              $sformatf("sample[%0d] rose %0d times in cycle %0d", slot, rises[slot][cycle], cycle));

    foreach (checks[group])
      $display("%s %s: %s (%0d checks, %0d errors)",
               (errors[group] == run_errors[group]) ? "PASS" : "FAIL", label, group_name[group],
               checks[group] - run_checks[group], errors[group] - run_errors[group]);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 12);
    if (WAIT_CLOCKS <= 2) begin
      $display("ERROR: WAIT_CLOCKS is %0d, not set from the RTL", WAIT_CLOCKS);
      $finish;
    end
    $display("start-up wait %0d clocks", WAIT_CLOCKS);
    foreach (checks[group]) begin
      checks[group] = 0;
      errors[group] = 0;
    end

    foreach (run_checks[group]) run_checks[group] = 0;

    code = 8'd0;
    run("code 0", 1'b0);
    code = 8'd127;
    run("code 127", 1'b0);
    code = 8'd128;
    run("code 128", 1'b0);
    code = 8'd255;
    run("code 255", 1'b0);
    run("code sweep", 1'b1);

    $display("testbench done");
    $finish;
  end

endmodule
