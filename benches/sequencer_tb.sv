// laocalidac_seq testbench around the model

`timescale 1ns / 1ps

// tests/test_sequencer.tcl swaps in faulty wrappers of the sequencer here.
// DUT_CORE names the laocalidac_seq instance inside the wrapper.
`ifndef DUT
`define DUT laocalidac_seq
`endif
`ifndef DUT_CORE
`define DUT_CORE dut
`endif

module sequencer_tb;

  localparam int      CELLS      = 33;
  localparam int      SPARE      = 32;
  localparam int      SPLIT_UNIT = 31;
  localparam realtime PERIOD     = 1000;
  localparam realtime HALF       = PERIOD / 2;
  localparam realtime FIRST_EDGE = 2000;
  localparam realtime RELEASE    = 2700;
  localparam realtime READ_DELAY = 825;
  localparam int      GROUPS     = 13;
  localparam int      SYNC_STAGES = 2;

  // A sample must fall at least this long before its cell changes role.
  localparam realtime GUARD = 250;

  // Margin on the model check, in LSB, for rounding in the model and here
  localparam real TOLERANCE_LSB = 0.02;

  typedef enum int {ROLE_DUMP, ROLE_OUT, ROLE_REF, ROLE_SPLIT, ROLE_BAD} role_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b1;
  logic [1:0]  slew = 2'd0;
  logic [7:0]  code = 8'd0;
  logic [32:0] sample, sel_out, sel_ref, sel_split;
  logic [2:0]  bits;
  real         iout_a;

  `DUT dut (
    .clk(clk), .rst_n(rst_n), .en(en), .slew(slew), .code(code),
    .sample(sample), .sel_out(sel_out), .sel_ref(sel_ref),
    .sel_split(sel_split), .bits(bits)
  );

  laocalidac_model model (
    .en(en), .sample(sample), .sel_out(sel_out), .sel_split(sel_split),
    .bits(bits), .iout_a(iout_a)
  );

  // Known model errors
  localparam real VDD_V        = 1.8;
  localparam real LOAD_OHM     = 10.0e3;
  localparam real I_REF_A      = 2.0e-6;
  localparam real COPY_ERROR   = 0.004;
  localparam real READ_V       = 1.2;
  localparam real UNIT_SLOPE   = 0.002;
  localparam real SPLIT_SLOPE  = 0.004;
  localparam real WEIGHT [3]   = '{0.1255, 0.2490, 0.5015};
  localparam real FIRST_ERROR  = -0.003;

  real hold_error [CELLS];
  real droop_per_s [CELLS];

  // Check groups
  string group_name [GROUPS] = '{
    "no unknown output",
    "one role per cell",
    "cell on refline",
    "thermometer and splitter bits",
    "spare stands in",
    "start-up wait",
    "sample only on refline",
    "sample clear of role changes",
    "model current within its INL",
    "shutdown clears every output",
    "clock gated in reset and shutdown",
    "soft start",
    "slewed steps"
  };
  int checks [GROUPS];
  int errors [GROUPS];
  int failures = 0;

  // Clock, edge count and the output code each edge registers
  // The count moves before clk rises, so every response to an edge sees it.
  // The reference follows the sequencer's rules: an edge with rst_n or en
  // low restarts the count, the registers take their first clock at the
  // second edge after that, the output is valid from the edge WAIT_CLOCKS +
  // 33 after it, and a slewed step lands on an edge whose count, less the
  // two synchroniser clocks, is a multiple of 1, 4 or 16.
  int         edge_count = 0;
  int         reset_edge = 0;
  logic [7:0] applied_code = 8'd0;
  logic [7:0] code_at_edge = 8'd0;
  logic [1:0] slew_at_edge = 2'd0;
  bit         valid = 1'b0;
  bit         stepping = 1'b0;
  bit         step_due = 1'b0;
  bit         checking = 1'b0;
  int         wait_clocks;

  function automatic bit on_step(input int edges, input logic [1:0] mode);
    int divider;
    divider = 1 << (2 * (int'(mode) - 1));
    return (edges - SYNC_STAGES) % divider == 0;
  endfunction

  initial begin
    int edges;
    #(FIRST_EDGE);
    forever begin
      edge_count++;
      code_at_edge = code;
      slew_at_edge = slew;
      stepping     = 1'b0;
      step_due     = 1'b0;
      if (!rst_n || !en) begin
        reset_edge   = edge_count;
        applied_code = 8'd0;
        valid        = 1'b0;
      end else begin
        edges = edge_count - reset_edge;
        if (edges >= SYNC_STAGES) begin
          if (slew == 2'd0) begin
            applied_code = code;
          end else if (valid) begin
            stepping = 1'b1;
            step_due = on_step(edges, slew);
            if (step_due && applied_code < code)
              applied_code++;
            else if (step_due && applied_code > code)
              applied_code--;
          end else begin
            applied_code = 8'd0;
          end
        end
        if (edges == wait_clocks + CELLS)
          valid = 1'b1;
      end
      clk = 1'b1;
      #(HALF);
      clk = 1'b0;
      #(HALF);
    end
  end

  // Record a check
  task automatic check(input int group, input bit ok, input string what);
    checks[group]++;
    if (!ok) begin
      errors[group]++;
      failures++;
      if (errors[group] <= 5)
        $display("check failed at %t, %s: %s", $realtime, group_name[group], what);
    end
  endtask

  function automatic real absolute(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Reference decode
  // Phases 0 to 31 calibrate the units in bit-reversed order, phase 32 the spare.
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
    if (edges < wait_clocks)
      return 0;
    return cell_of((edges - wait_clocks) % CELLS);
  endfunction

  function automatic role_t own_role(input int unit, input logic [7:0] value);
    if (unit == SPLIT_UNIT)
      return ROLE_SPLIT;
    return (int'(value[7:3]) > unit) ? ROLE_OUT : ROLE_DUMP;
  endfunction

  function automatic role_t expected_role(input int slot, input int on_ref, input logic [7:0] value);
    if (slot == on_ref)
      return ROLE_REF;
    if (slot == SPARE)
      return own_role(on_ref, value);
    return own_role(slot, value);
  endfunction

  function automatic role_t role_of(input int slot);
    int count;
    count = int'(sel_out[slot]) + int'(sel_ref[slot]) + int'(sel_split[slot]);
    if (count > 1)       return ROLE_BAD;
    if (sel_out[slot])   return ROLE_OUT;
    if (sel_ref[slot])   return ROLE_REF;
    if (sel_split[slot]) return ROLE_SPLIT;
    return ROLE_DUMP;
  endfunction

  // Flip-flops that must hold still in reset and shutdown
  // Only the synchroniser may see the clock there.
  function automatic logic [255:0] flop_state();
    return 256'({`DUT_CORE.waiting, `DUT_CORE.wait_count, `DUT_CORE.phase, `DUT_CORE.valid,
                 `DUT_CORE.slew_count, `DUT_CORE.out_code, `DUT_CORE.sel_out_raw,
                 `DUT_CORE.sel_ref_raw, `DUT_CORE.sel_split_raw, `DUT_CORE.bits_raw,
                 `DUT_CORE.sample_enable, `DUT_CORE.sample_hold});
  endfunction

  function automatic bit all_low();
    return {sample, sel_out, sel_ref, sel_split, bits} == '0;
  endfunction

  // Output code as the outputs show it
  function automatic int shown_code();
    return 8 * $countones(sel_out) + int'(bits);
  endfunction

  // Check roles, bits and sample in the middle of a half period
  logic [255:0] held_state;
  bit           holding = 1'b0;
  int           shown_before = -1;
  int           shown_edge = 0;

  task automatic check_state(input bit high_half);
    int    edges;
    int    on_ref;
    int    shown;
    role_t got;
    bit    ok;
    logic [7:0] value;

    edges  = edge_count - reset_edge;
    on_ref = rst_n ? ref_cell(edges) : 0;
    value  = applied_code;

    check(0, !$isunknown({sample, sel_out, sel_ref, sel_split, bits}),
          $sformatf("outputs %h %h %h %h %b", sample, sel_out, sel_ref, sel_split, bits));

    // Hold every flip-flop in reset and shutdown
    if (!rst_n || !en) begin
      if (!holding)
        held_state = flop_state();
      holding = 1'b1;
      check(10, flop_state() == held_state, $sformatf("flip-flops moved, %h to %h", held_state, flop_state()));
    end else begin
      holding = 1'b0;
    end

    // Release every cell in shutdown
    if (!en) begin
      check(9, all_low() && iout_a == 0.0,
            $sformatf("in shutdown sample %h out %h ref %h split %h bits %b, iout %g A",
                      sample, sel_out, sel_ref, sel_split, bits, iout_a));
      shown_before = -1;
      return;
    end

    // Keep every cell off iout before the valid moment in a slewed mode
    if (slew_at_edge != 2'd0 && edges <= wait_clocks + CELLS)
      check(11, sel_out == '0 && bits == '0 && iout_a == 0.0,
            $sformatf("slew %0d, edge %0d after reset: out %h bits %b, iout %g A",
                      slew_at_edge, edges, sel_out, bits, iout_a));

    // Step one LSB toward code, on the divider's edges only
    if (high_half) begin
      shown = shown_code();
      if (rst_n && stepping && shown_before >= 0 && shown_edge == edge_count - 1) begin
        int toward;
        toward = (code_at_edge > shown_before) ? 1 : (code_at_edge < shown_before) ? -1 : 0;
        check(12, shown - shown_before == (step_due ? toward : 0),
              $sformatf("slew %0d, edge %0d after reset, code %0d: output code %0d to %0d, step %s",
                        slew_at_edge, edges, code_at_edge, shown_before, shown, step_due ? "due" : "not due"));
      end
      shown_before = rst_n ? shown : -1;
      shown_edge   = edge_count;
    end

    ok = 1'b1;
    for (int slot = 0; slot < CELLS; slot++)
      if (role_of(slot) == ROLE_BAD) ok = 1'b0;
    check(1, ok, $sformatf("out %h ref %h split %h", sel_out, sel_ref, sel_split));

    check(2, sel_ref == (CELLS'(1) << on_ref),
          $sformatf("edge %0d after reset expects cell %0d, sel_ref %h", edges, on_ref, sel_ref));

    ok = (bits == value[2:0]);
    for (int unit = 0; unit < SPARE; unit++)
      if (role_of(unit) != expected_role(unit, on_ref, value)) ok = 1'b0;
    check(3, ok, $sformatf("code %0d, cell %0d on refline, out %h split %h bits %b",
                           value, on_ref, sel_out, sel_split, bits));

    got = role_of(SPARE);
    check(4, got == expected_role(SPARE, on_ref, value),
          $sformatf("code %0d, cell %0d on refline, spare %s", value, on_ref, got.name()));

    if (!rst_n || edges < wait_clocks || (edges == wait_clocks && high_half))
      check(5, sample == CELLS'(1), $sformatf("edge %0d after reset, sample %h", edges, sample));
    else if (high_half)
      check(6, sample == (CELLS'(1) << on_ref), $sformatf("edge %0d after reset, sample %h", edges, sample));
    else
      check(6, sample == '0, $sformatf("edge %0d after reset, sample %h in the low half", edges, sample));
  endtask

  // Watch the gated clock
  always @(posedge `DUT_CORE.gated_clk)
    if (checking)
      check(10, rst_n && en && edge_count - reset_edge >= SYNC_STAGES,
            $sformatf("gated clock rose %0d edges after reset, rst_n %b en %b", edge_count - reset_edge, rst_n, en));

  // Release every cell at once when en falls
  always @(negedge en) begin
    #(0.01);
    if (checking)
      check(9, all_low() && iout_a == 0.0,
            $sformatf("10 ps into shutdown sample %h out %h ref %h split %h bits %b, iout %g A",
                      sample, sel_out, sel_ref, sel_split, bits, iout_a));
  end

  // Watch role changes and sample edges on a 1 ns grid
  // The grid sits half a step off the clock edges, so every edge falls
  // between two grid points. S1 may close at the edge that brings its cell
  // onto refline, as in the cell bench, but must open a quarter period or
  // more before the cell leaves. An asynchronous reset or shutdown is
  // exempt. Each fall of sample in operation counts as a calibration.
  logic [32:0] sample_before = '0;
  logic        reset_before = 1'b1;
  int          calibrations [CELLS];
  role_t       role_before [CELLS];
  realtime     last_fall [CELLS];
  bit          wait_armed = 1'b0;
  realtime     first_fall_time;
  realtime     first_leave_time;

  initial begin
    foreach (role_before[slot]) begin
      role_before[slot]  = ROLE_DUMP;
      last_fall[slot]    = -1e9;
      calibrations[slot] = 0;
    end
    #0.5;
    forever begin
      #1;
      for (int slot = 0; slot < CELLS; slot++) begin
        role_t now_role;
        bit    arrives;
        now_role = role_of(slot);
        arrives  = now_role == ROLE_REF && role_before[slot] != ROLE_REF;
        if (checking && rst_n && en && reset_before && now_role != role_before[slot]) begin
          check(7, !sample_before[slot] && (!sample[slot] || arrives),
                $sformatf("cell %0d %s to %s with sample %b to %b", slot,
                          role_before[slot].name(), now_role.name(), sample_before[slot], sample[slot]));
          check(7, $realtime - last_fall[slot] >= GUARD,
                $sformatf("cell %0d changed role %0.1f ns after its sample fell", slot,
                          $realtime - last_fall[slot]));
        end
        if (checking && sample[slot])
          check(6, now_role == ROLE_REF, $sformatf("sample[%0d] high on a cell in role %s", slot, now_role.name()));
        if (sample_before[slot] && !sample[slot])
          last_fall[slot] = $realtime;
        if (!en)
          calibrations[slot] = 0;
        else if (sample_before[slot] && !sample[slot])
          calibrations[slot]++;
        role_before[slot] = now_role;
      end

      // Note when phase 0 ends the start-up wait
      if (wait_armed && rst_n && en) begin
        if (sample_before[0] && !sample[0] && first_fall_time < 0)
          first_fall_time = $realtime;
        if (role_of(0) != ROLE_REF && first_leave_time < 0)
          first_leave_time = $realtime;
      end

      sample_before = sample;
      reset_before  = rst_n && en;
    end
  end

  // Count sample pulses per phase
  // A second rise within one clock period is a glitch that the grid can miss.
  // Cell 0 starts to sample at once when en rises, before any clock edge.
  int last_rise_edge [CELLS];

  for (genvar slot = 0; slot < CELLS; slot++) begin : watch
    always @(posedge sample[slot]) begin
      if (checking && rst_n && en && !(slot == 0 && edge_count == reset_edge)) begin
        check(6, clk === 1'b1 && last_rise_edge[slot] != edge_count,
              $sformatf("sample[%0d] rose again, or with clk low, at edge %0d", slot, edge_count));
        last_rise_edge[slot] = edge_count;
      end
    end

    always @(negedge sample[slot]) begin
      if (checking && rst_n && en)
        check(6, clk === 1'b0, $sformatf("sample[%0d] fell with clk high", slot));
    end
  end

  // Step the sequencer through one clock period with checks in both halves
  // From the valid moment on the model is read as in the sweep, against the
  // current of the output code.
  task automatic step_period(input logic [7:0] next_code);
    logic [7:0] registered;
    int         on_ref;
    bit         read;
    real        expected;
    @(posedge clk);
    registered = applied_code;
    on_ref     = ref_cell(edge_count - reset_edge);
    read       = rst_n && en && edge_count - reset_edge >= wait_clocks + CELLS;
    #(HALF / 2);
    check_state(1'b1);
    @(negedge clk);
    code = next_code;
    #(HALF / 2);
    check_state(1'b0);
    #(READ_DELAY - HALF - HALF / 2);
    if (read) begin
      expected = expected_current(registered, on_ref);
      check(8, absolute(iout_a - expected) <= TOLERANCE_LSB * I_REF_A / 8.0,
            $sformatf("code %0d in phase %0d: model %g A, expected %g A", registered, on_ref, iout_a, expected));
    end
  endtask

  // Hold one code for a number of periods
  task automatic hold_code(input logic [7:0] value, input int periods);
    repeat (periods) step_period(value);
  endtask

  // Pseudo-random codes with a fixed seed
  int unsigned seed = 32'd20261224;

  function automatic logic [7:0] random_code();
    seed = seed * 1103515245 + 12345;
    return 8'(seed >> 16);
  endfunction

  // Measure the start-up wait from the outputs
  // Phase 0 ends the wait. Cell 0's sample falls in its low half, and cell 0
  // leaves refline at the next edge.
  task automatic run_wait(input string label);
    realtime reset_edge_time;
    realtime expected;

    first_fall_time  = -1;
    first_leave_time = -1;
    wait_armed       = 1'b1;
    while (edge_count - reset_edge <= wait_clocks + 1)
      step_period(random_code());
    wait_armed = 1'b0;

    reset_edge_time = FIRST_EDGE + (reset_edge - 1) * PERIOD;
    expected = reset_edge_time + wait_clocks * PERIOD;
    check(5, absolute(first_fall_time - (expected + HALF)) < 1.0,
          $sformatf("%s: sample[0] first fell %0.1f ns after the reset edge, expected %0.1f",
                    label, first_fall_time - reset_edge_time, expected + HALF - reset_edge_time));
    check(5, absolute(first_leave_time - (expected + PERIOD)) < 1.0,
          $sformatf("%s: cell 0 left refline %0.1f ns after the reset edge, expected %0.1f",
                    label, first_leave_time - reset_edge_time, expected + PERIOD - reset_edge_time));
    $display("%s: reset edge at %0.1f us, sample[0] fell at %0.1f us, cell 0 left refline at %0.1f us",
             label, reset_edge_time / 1000.0, first_fall_time / 1000.0, first_leave_time / 1000.0);
  endtask

  // Write the parameter file for the model
  task automatic write_params(input string path);
    int handle;
    handle = $fopen(path, "w");
    if (handle == 0)
      $fatal(1, "cannot write %s", path);
    $fdisplay(handle, "# Known errors for the sequencer bench");
    $fdisplay(handle, "vdd_v %g", VDD_V);
    $fdisplay(handle, "load_ohm %g", LOAD_OHM);
    $fdisplay(handle, "i_ref_a %g", I_REF_A);
    $fdisplay(handle, "copy_error %g", COPY_ERROR);
    $fdisplay(handle, "read_v %g", READ_V);
    $fdisplay(handle, "unit_slope_per_v %g", UNIT_SLOPE);
    $fdisplay(handle, "split_slope_per_v %g", SPLIT_SLOPE);
    $fdisplay(handle, "first_hold_error %g", FIRST_ERROR);
    for (int slot = 0; slot < CELLS; slot++)
      $fdisplay(handle, "hold_error %0d %g", slot, hold_error[slot]);
    for (int slot = 0; slot < CELLS; slot++)
      $fdisplay(handle, "droop_per_s %0d %g", slot, droop_per_s[slot]);
    for (int bit_index = 2; bit_index >= 0; bit_index--)
      $fdisplay(handle, "weight %0d %g", bit_index, WEIGHT[bit_index]);
    $fclose(handle);
  endtask

  // Expected current of one code in one phase
  // A cell was last sampled at the falling edge of its own phase, so at the
  // read it has held for the phases since then, mod 33, plus 0.325 us. Its
  // first calibration after start-up or wake-up has the first-calibration
  // error. The map of phases to cells is its own inverse.
  function automatic real expected_current(input logic [7:0] value, input int on_ref);
    real fixed;
    real split;
    real held;
    real age_s;
    fixed = 0.0;
    split = 0.0;
    for (int slot = 0; slot < CELLS; slot++) begin
      role_t role;
      role = expected_role(slot, on_ref, value);
      if (role != ROLE_OUT && role != ROLE_SPLIT)
        continue;
      if (calibrations[slot] == 0)
        continue;
      age_s = (((cell_of(on_ref) - cell_of(slot) + CELLS) % CELLS) * PERIOD + READ_DELAY - HALF) * 1e-9;
      held  = I_REF_A * (1.0 + COPY_ERROR + (calibrations[slot] == 1 ? FIRST_ERROR : hold_error[slot]))
              * (1.0 - droop_per_s[slot] * age_s);
      if (role == ROLE_OUT)
        fixed += held;
      else
        for (int bit_index = 0; bit_index < 3; bit_index++)
          if (value[bit_index]) split += held * WEIGHT[bit_index];
    end

    // Solve the load in closed form: i = a + b * v and v = vdd - r * i
    begin
      real a, b;
      a = fixed * (1.0 - UNIT_SLOPE * READ_V) + split * (1.0 - SPLIT_SLOPE * READ_V);
      b = fixed * UNIT_SLOPE + split * SPLIT_SLOPE;
      return (a + b * VDD_V) / (1.0 + b * LOAD_OHM);
    end
  endfunction

  // Apply codes after the first full cycle and read the model
  localparam int SWEEP = 612;
  logic [7:0] sweep_code [SWEEP];
  int         sweep_phase [SWEEP];
  real        sweep_current [SWEEP];
  real        sweep_expected [SWEEP];

  task automatic run_model_sweep();
    logic [7:0] registered;
    int         on_ref;
    bit         started;

    foreach (sweep_code[index]) begin
      if (index < 256)
        sweep_code[index] = 8'(index);
      else if (index < 512)
        sweep_code[index] = 8'(511 - index);
      else
        sweep_code[index] = random_code();
    end

    // Start at the edge after the spare's first calibration
    started = 1'b0;
    while (!started) begin
      @(posedge clk);
      #(HALF / 2);
      check_state(1'b1);
      @(negedge clk);
      started = sel_ref[SPARE];
      code = started ? sweep_code[0] : random_code();
      #(HALF / 2);
      check_state(1'b0);
    end

    foreach (sweep_code[index]) begin
      @(posedge clk);
      if (index == 0)
        $display("model sweep from the edge at %0.1f us", $realtime / 1000.0);
      registered = applied_code;
      on_ref     = ref_cell(edge_count - reset_edge);
      #(HALF / 2);
      check_state(1'b1);
      @(negedge clk);
      code = (index + 1 < SWEEP) ? sweep_code[index + 1] : random_code();
      #(HALF / 2);
      check_state(1'b0);
      #(READ_DELAY - HALF - HALF / 2);
      sweep_phase[index]    = on_ref;
      sweep_current[index]  = iout_a;
      sweep_expected[index] = expected_current(registered, on_ref);
      if (registered != sweep_code[index])
        $fatal(1, "sweep lost step at index %0d", index);
    end
  endtask

  // Judge the model's current against the endpoint line
  // The bound is the largest INL that the known errors give over every code
  // read, computed here from the same parameters with the reference decode.
  task automatic judge_model();
    real zero_sum, full_sum, zero_model, full_model;
    real zero_expected, full_expected;
    int  zero_count, full_count;
    real lsb, lsb_expected, inl, inl_expected;
    real bound, worst, worst_match;
    int  worst_index;

    zero_sum = 0; full_sum = 0; zero_count = 0; full_count = 0;
    zero_expected = 0; full_expected = 0;
    foreach (sweep_code[index]) begin
      if (sweep_code[index] == 8'd0) begin
        zero_sum += sweep_current[index];
        zero_expected += sweep_expected[index];
        zero_count++;
      end else if (sweep_code[index] == 8'd255) begin
        full_sum += sweep_current[index];
        full_expected += sweep_expected[index];
        full_count++;
      end
    end
    if (zero_count == 0 || full_count == 0)
      $fatal(1, "the sweep read code 0 %0d times and code 255 %0d times", zero_count, full_count);
    zero_model    = zero_sum / zero_count;
    full_model    = full_sum / full_count;
    zero_expected = zero_expected / zero_count;
    full_expected = full_expected / full_count;
    lsb           = (full_model - zero_model) / 255.0;
    lsb_expected  = (full_expected - zero_expected) / 255.0;

    bound = 0;
    foreach (sweep_code[index]) begin
      inl_expected = (sweep_expected[index] - zero_expected) / lsb_expected - sweep_code[index];
      if (absolute(inl_expected) > bound)
        bound = absolute(inl_expected);
    end
    $display("model: code 0 reads %0.4g A, code 255 %0.6g A, LSB %0.6g A (expected %0.6g A)",
             zero_model, full_model, lsb, lsb_expected);
    $display("model: largest INL that the known errors give, %0.4f LSB, plus %0.2f LSB", bound, TOLERANCE_LSB);

    check(8, absolute(lsb / lsb_expected - 1.0) < 0.01,
          $sformatf("LSB %g A, expected %g A", lsb, lsb_expected));

    worst = 0; worst_match = 0; worst_index = 0;
    foreach (sweep_code[index]) begin
      inl = (sweep_current[index] - zero_model) / lsb - sweep_code[index];
      check(8, absolute(inl) <= bound + TOLERANCE_LSB,
            $sformatf("code %0d in phase %0d: INL %0.4f LSB", sweep_code[index], sweep_phase[index], inl));
      if (absolute(inl) > worst) begin
        worst = absolute(inl);
        worst_index = index;
      end
      if (absolute(sweep_current[index] - sweep_expected[index]) / lsb_expected > worst_match)
        worst_match = absolute(sweep_current[index] - sweep_expected[index]) / lsb_expected;
    end
    $display("model: %0d codes read, largest |INL| %0.4f LSB at code %0d in phase %0d",
             SWEEP, worst, sweep_code[worst_index], sweep_phase[worst_index]);
    $display("model: largest difference from the expected current %0.4f LSB", worst_match);
  endtask

  logic [1:0] mode_sequence [13] = '{2'd1, 2'd2, 2'd1, 2'd3, 2'd1, 2'd0, 2'd2, 2'd3, 2'd2, 2'd0, 2'd3, 2'd0, 2'd1};

  // Start the synchroniser high
  // Every variable starts at 0 in Verilator, so reset_n would have no falling
  // edge at the first reset, and the flip-flops behind it would keep 0 until
  // the gated clock first reaches them. A set synchroniser at time 0 stands
  // in for an arbitrary state at power-up.
  initial begin
    force `DUT_CORE.reset_sync = '1;
    #(1);
    release `DUT_CORE.reset_sync;
  end

  initial begin
    string params;
    $timeformat(-9, 1, " ns", 12);
    wait_clocks = `DUT_CORE.WAIT_CLOCKS;
    $display("start-up wait of the RTL: %0d clocks", wait_clocks);
    if (wait_clocks <= 2)
      $fatal(1, "WAIT_CLOCKS of %0d leaves no wait after the synchroniser", wait_clocks);
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "no +params=FILE for the model's parameters");

    // Set the known errors
    for (int slot = 0; slot < CELLS; slot++) begin
      hold_error[slot]  = 0.002 * real'((slot * 13) % 11 - 5) / 5.0;
      droop_per_s[slot] = 10.0 + 5.0 * (slot % 4);
    end
    write_params(params);
    model.load_params(params);
    foreach (checks[group]) begin
      checks[group] = 0;
      errors[group] = 0;
    end

    // Reset before the first clock edge and release after it
    // Reset is held past the first falling clk edge, which keeps the edge at
    // 2 us as the last one with rst_n low, as in the dac bench.
    #(100);
    rst_n = 1'b0;
    #(10);
    checking = 1'b1;
    #(RELEASE - 110);
    rst_n = 1'b1;
    $display("first reset released at %0.1f us", $realtime / 1000.0);
    run_wait("first reset");

    run_model_sweep();
    judge_model();

    // Reset again in mid-cycle, away from the clock edges
    @(negedge clk);
    #(HALF * 0.37);
    rst_n = 1'b0;
    #(10);
    check(5, sel_ref == CELLS'(1) && sample == CELLS'(1) && sel_out == '0,
          $sformatf("10 ns into reset, sel_ref %h sample %h sel_out %h", sel_ref, sample, sel_out));
    repeat (2) step_period(random_code());
    @(negedge clk);
    #(HALF * 0.41);
    rst_n = 1'b1;
    $display("second reset released at %0.1f us", $realtime / 1000.0);
    run_wait("second reset");
    repeat (2 * CELLS) step_period(random_code());

    // Shut down in the high half while a cell samples, wake up in the low half
    @(posedge clk);
    #(HALF * 0.45);
    en = 1'b0;
    repeat (5) step_period(random_code());
    @(negedge clk);
    #(HALF * 0.41);
    en = 1'b1;
    $display("wake-up at %0.1f us", $realtime / 1000.0);
    run_wait("wake-up");
    repeat (2 * CELLS) step_period(random_code());

    // Shut down in the low half, reset in shutdown, wake up with reset still low
    @(negedge clk);
    #(HALF * 0.3);
    en = 1'b0;
    repeat (2) step_period(random_code());
    rst_n = 1'b0;
    repeat (2) step_period(random_code());
    en = 1'b1;
    repeat (2) step_period(random_code());
    @(posedge clk);
    #(HALF * 0.3);
    rst_n = 1'b1;
    $display("reset after shutdown released at %0.1f us", $realtime / 1000.0);
    run_wait("reset after shutdown");
    repeat (CELLS) step_period(random_code());

    // Run every slewed mode after reset and after wake-up
    for (int mode = 1; mode <= 3; mode++) begin
      int divider;
      divider = 1 << (2 * (mode - 1));

      // Soft start after reset, then ramp up
      @(negedge clk);
      slew = 2'(mode);
      code = 8'd40;
      #(HALF * 0.37);
      rst_n = 1'b0;
      repeat (2) step_period(8'd40);
      @(negedge clk);
      #(HALF * 0.41);
      rst_n = 1'b1;
      run_wait($sformatf("reset at slew %0d", mode));
      while (edge_count - reset_edge <= wait_clocks + CELLS + 12 * divider)
        step_period(8'd40);
      $display("slew %0d: output code %0d at %0.1f us, %0d edges after reset",
               mode, applied_code, $realtime / 1000.0, edge_count - reset_edge);

      // Reverse, then extend mid-ramp
      hold_code(8'd3, 10 * divider);
      hold_code(8'd20, 4 * divider);
      hold_code(8'd30, 12 * divider);

      // Shut down mid-ramp, wake up in the high half with soft start
      hold_code(8'd200, 3 * divider);
      @(posedge clk);
      #(HALF * 0.45);
      en = 1'b0;
      repeat (4) step_period(8'd200);
      @(posedge clk);
      #(HALF * 0.3);
      en = 1'b1;
      run_wait($sformatf("wake-up at slew %0d", mode));
      while (edge_count - reset_edge <= wait_clocks + CELLS + 6 * divider)
        step_period(8'd200);
      $display("slew %0d: output code %0d at %0.1f us after wake-up", mode, applied_code, $realtime / 1000.0);
    end

    // Ramp into both ends of the range
    slew = 2'd1;
    hold_code(8'd255, 260);
    hold_code(8'd0, 260);

    // Change the mode mid-ramp, through every ordered pair of modes
    foreach (mode_sequence[index]) begin
      slew = mode_sequence[index];
      hold_code(random_code(), 40);
    end
    $display("mode changes done at %0.1f us", $realtime / 1000.0);

    foreach (checks[group])
      $display("%s: %s (%0d checks, %0d failed)", (errors[group] == 0 && checks[group] > 0) ? "PASS" : "FAIL",
               group_name[group], checks[group], errors[group]);
    foreach (checks[group])
      if (checks[group] == 0) failures++;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
