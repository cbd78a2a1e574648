// laocalidac calibration sequencer

`timescale 1ns / 1ps

module laocalidac_seq #(
  // Clocks from reset release to phase 0, synchroniser included. The
  // reference mirror needs 16.4 us from the start of the supply ramp at
  // slow with a 2 pF source and 23.1 us with 10 pF, and 24 clocks after a
  // release at 2.2 us end cell 0's calibration at 26.5 us.
  parameter int WAIT_CLOCKS = 24
) (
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

  localparam int CELLS       = 33;
  localparam int SPARE       = 32;
  localparam int SPLIT_UNIT  = 31;
  localparam int SYNC_STAGES = 2;
  localparam int WAIT_LAST   = WAIT_CLOCKS - SYNC_STAGES - 1;
  localparam int WAIT_BITS   = (WAIT_LAST > 0) ? $clog2(WAIT_LAST + 1) : 1;

  logic                   run_n;
  logic [SYNC_STAGES-1:0] reset_sync;
  logic                   reset_n;
  logic                   sync_first;
  logic                   clock_open;
  logic                   gated_clk;
  logic                   valid;
  logic                   next_valid;
  logic [3:0]             slew_count;
  logic                   step;
  logic [7:0]             out_code;
  logic [7:0]             next_code;
  logic [CELLS-1:0]       sample_raw;
  logic [CELLS-1:0]       sel_out_raw;
  logic [CELLS-1:0]       sel_ref_raw;
  logic [CELLS-1:0]       sel_split_raw;
  logic [2:0]             bits_raw;
  logic                   waiting;
  logic [WAIT_BITS-1:0]   wait_count;
  logic [5:0]             phase;
  logic                   next_waiting;
  logic [5:0]             next_phase;
  logic [4:0]             coarse;
  logic [5:0]             next_ref_cell;
  logic [CELLS-1:0]       next_out;
  logic [CELLS-1:0]       next_ref;
  logic [CELLS-1:0]       next_split;
  logic [CELLS-1:0]       sample_enable;
  logic                   sample_hold;

  // Synchronise reset release
  // rst_n and en have no timing relation to clk, so a release of either
  // reaches the counters and sample enables through two flip-flops. Those two
  // clocks count towards the start-up wait, so wake-up runs exactly the
  // start-up path.
  assign run_n = rst_n & en;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[SYNC_STAGES-2:0], 1'b1};
  end

  assign reset_n = reset_sync[SYNC_STAGES-1];

  // Gate the clock in reset and shutdown
  // The latch is open while clk is low, so gated_clk never carries a short
  // pulse. Only the synchroniser sees clk while the logic is held.
  assign sync_first = reset_sync[0];

  always_latch begin
    if (!clk)
      clock_open = sync_first;
  end

  assign gated_clk = clk & clock_open;

  // Advance start-up wait and phase
  always_comb begin
    next_waiting = waiting;
    next_phase   = phase;
    if (waiting) begin
      if (wait_count == WAIT_BITS'(WAIT_LAST)) begin
        next_waiting = 1'b0;
        next_phase   = '0;
      end
    end else if (phase == 6'(SPARE)) begin
      next_phase = '0;
    end else begin
      next_phase = phase + 6'd1;
    end
  end

  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      waiting    <= 1'b1;
      wait_count <= '0;
      phase      <= '0;
    end else begin
      waiting <= next_waiting;
      phase   <= next_phase;
      if (waiting)
        wait_count <= wait_count + 1'b1;
    end
  end

  // Map each phase to its cell
  // Phases 0 to 31 take the units in bit-reversed order (0, 16, 8, 24, 4 ...)
  // and phase 32 the spare. Calibrating in turn would refresh the on-units
  // one after another at middle codes and leave their summed droop swinging
  // once a cycle, a 30.3 kHz line on the output.
  function automatic logic [5:0] cell_of(input logic [5:0] number);
    cell_of = (number == 6'(SPARE)) ? number : {1'b0, number[0], number[1], number[2], number[3], number[4]};
  endfunction

  // Decode roles for the coming phase
  // Cell 0 calibrates during the wait. The spare takes the role of the cell
  // on refline, and every unit keeps its own role in the spare's phase.
  assign next_ref_cell = next_waiting ? '0 : cell_of(next_phase);

  // Step the output code
  // With slew at 0 the code takes effect at the next edge. Otherwise the
  // output code is held at 0 until the output is valid, then moves one LSB
  // toward code every 1, 4 or 16 clocks, so a new code mid-ramp turns or
  // extends the ramp without skipping a step.
  assign next_valid = valid | (!waiting && phase == 6'(SPARE));

  always_comb begin
    case (slew)
      2'd1:    step = 1'b1;
      2'd2:    step = (slew_count & 4'd3) == 4'd3;
      2'd3:    step = slew_count == 4'd15;
      default: step = 1'b0;
    endcase
  end

  always_comb begin
    if (slew == 2'd0)
      next_code = code;
    else if (!valid)
      next_code = '0;
    else if (step && out_code < code)
      next_code = out_code + 8'd1;
    else if (step && out_code > code)
      next_code = out_code - 8'd1;
    else
      next_code = out_code;
  end

  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      valid      <= 1'b0;
      slew_count <= '0;
    end else begin
      valid      <= next_valid;
      slew_count <= slew_count + 4'd1;
    end
  end

  assign coarse = next_code[7:3];

  always_comb begin
    next_out   = '0;
    next_ref   = '0;
    next_split = '0;

    for (int unit = 0; unit < SPLIT_UNIT; unit++)
      next_out[unit] = coarse > 5'(unit);
    next_split[SPLIT_UNIT] = 1'b1;

    if (next_ref_cell != 6'(SPARE)) begin
      next_out[SPARE]           = next_out[next_ref_cell];
      next_split[SPARE]         = next_split[next_ref_cell];
      next_out[next_ref_cell]   = 1'b0;
      next_split[next_ref_cell] = 1'b0;
    end
    next_ref[next_ref_cell] = 1'b1;
  end

  // Register roles and splitter bits
  // These registers take run_n directly, so the code is followed from the
  // first clock that passes the gate. A release too close to that clock
  // leaves each bit at its reset value or its new value, and every mix of
  // the two is still one role per cell.
  always_ff @(posedge gated_clk or negedge run_n) begin
    if (!run_n) begin
      sel_out_raw   <= '0;
      sel_ref_raw   <= CELLS'(1);
      sel_split_raw <= CELLS'(1) << SPLIT_UNIT;
      bits_raw      <= '0;
      out_code      <= '0;
    end else begin
      sel_out_raw   <= next_out;
      sel_ref_raw   <= next_ref;
      sel_split_raw <= next_split;
      bits_raw      <= next_code[2:0];
      out_code      <= next_code;
    end
  end

  // Prepare sample enables on the falling edge
  // The enables copy the coming ref cell while clk is low, so none of them
  // moves while clk is high and the AND below cannot pulse when the phase
  // counter advances at the rising edge.
  always_ff @(negedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      sample_enable <= CELLS'(1);
      sample_hold   <= 1'b1;
    end else begin
      sample_enable <= next_ref;
      sample_hold   <= waiting;
    end
  end

  // Gate sample with the clock
  // Cell 0 holds refline continuously during reset and the wait.
  assign sample_raw = (sample_enable & {CELLS{clk}}) | CELLS'(sample_hold);

  // Release every cell in shutdown
  // en acts at once on the outputs, so every cell goes to dump and stops
  // sampling without waiting for a clock.
  assign sample    = sample_raw & {CELLS{en}};
  assign sel_out   = sel_out_raw & {CELLS{en}};
  assign sel_ref   = sel_ref_raw & {CELLS{en}};
  assign sel_split = sel_split_raw & {CELLS{en}};
  assign bits      = bits_raw & {3{en}};

endmodule

// ngspice co-simulation top
// The Icarus bridge of d_cosim handles ports of at most 32 bits, so the
// 33-bit outputs are split into the spare and the 32 units. The bridge
// takes every vector MSB first, which keeps cell 32 ahead of cell 31.
module laocalidac_seq_cosim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [1:0]  slew,
  input  logic [7:0]  code,
  output logic        sample_spare,
  output logic [31:0] sample_unit,
  output logic        sel_out_spare,
  output logic [31:0] sel_out_unit,
  output logic        sel_ref_spare,
  output logic [31:0] sel_ref_unit,
  output logic        sel_split_spare,
  output logic [31:0] sel_split_unit,
  output logic [2:0]  bits
);

  laocalidac_seq sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .slew(slew),
    .code(code),
    .sample({sample_spare, sample_unit}),
    .sel_out({sel_out_spare, sel_out_unit}),
    .sel_ref({sel_ref_spare, sel_ref_unit}),
    .sel_split({sel_split_spare, sel_split_unit}),
    .bits(bits)
  );

endmodule
