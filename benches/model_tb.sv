// laocalidac model harness

`timescale 1ns / 1ps

module model_tb;

  localparam int CELLS = 33;
  localparam realtime PERIOD = 1000;
  localparam realtime READ_AFTER = 825;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b1;
  logic [1:0]  slew = 2'd0;
  logic [7:0]  code = 8'd0;
  logic [32:0] sample;
  logic [32:0] sel_out;
  logic [32:0] sel_ref;
  logic [32:0] sel_split;
  logic [2:0]  bits;
  real         iout_a;

  laocalidac_seq sequencer (
    .clk(clk), .rst_n(rst_n), .en(en), .slew(slew), .code(code),
    .sample(sample), .sel_out(sel_out), .sel_ref(sel_ref), .sel_split(sel_split), .bits(bits)
  );

  laocalidac_model model (
    .en(en), .sample(sample), .sel_out(sel_out), .sel_split(sel_split), .bits(bits), .iout_a(iout_a)
  );

  // Clock at 1 MHz, first rising edge at 2 us
  initial begin
    #(2 * PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Release reset just after the first rising edge, as in the whole-DAC bench
  initial #(2.2 * PERIOD) rst_n = 1'b1;

  // Find the cell on refline
  function automatic int ref_cell();
    int found;
    found = -1;
    for (int n = 0; n < CELLS; n++)
      if (sel_ref[n]) begin
        if (found >= 0)
          return -1;
        found = n;
      end
    return found;
  endfunction

  // Apply the codes and read each one
  initial begin
    string   params_path;
    string   codes_path;
    string   out_path;
    string   line;
    byte     letter;
    int      words;
    int      digits;
    int      codes [$];
    int      file;
    int      out_file;
    int      value;
    int      line_number;
    int      on_ref;
    realtime phase0;
    realtime first_edge;
    realtime rising;
    int      slew_mode;
    int      sleep_index;
    int      wake_index;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "model_tb: no +params=FILE");
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "model_tb: no +codes=FILE");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "model_tb: no +out=FILE");
    model.load_params(params_path);

    // Take the slew mode and the shutdown, both optional
    // en falls in the high half of the period that registers code SLEEP and
    // rises in the low half before the edge that registers code WAKE.
    if (!$value$plusargs("slew=%d", slew_mode))
      slew_mode = 0;
    if (slew_mode < 0 || slew_mode > 3)
      $fatal(1, "model_tb: slew %0d is not 0 to 3", slew_mode);
    slew = 2'(slew_mode);
    if (!$value$plusargs("sleep=%d", sleep_index))
      sleep_index = -1;
    if (!$value$plusargs("wake=%d", wake_index))
      wake_index = -1;
    if (wake_index >= 0 && wake_index <= sleep_index + 1)
      $fatal(1, "model_tb: wake at code %0d leaves no clock edge in shutdown after code %0d", wake_index, sleep_index);
    if (wake_index >= 0 && sleep_index < 0)
      $fatal(1, "model_tb: +wake without +sleep");

    // Read the code list
    file = $fopen(codes_path, "r");
    if (file == 0)
      $fatal(1, "model_tb: cannot open %s", codes_path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      words = 0;
      digits = 0;
      value = 0;
      for (int position = 0; position < line.len(); position++) begin
        letter = line.getc(position);
        if (letter >= "0" && letter <= "9") begin
          if (digits == 0)
            words++;
          digits++;
          value = value * 10 + (letter - "0");
        end else if (letter == " " || letter == "\t" || letter == "\n" || letter == "\r") begin
          digits = 0;
        end else begin
          $fatal(1, "model_tb: %s line %0d: not a code", codes_path, line_number);
        end
      end
      if (words == 0)
        continue;
      if (words != 1 || value > 255)
        $fatal(1, "model_tb: %s line %0d: not one code from 0 to 255", codes_path, line_number);
      codes.push_back(value);
    end
    $fclose(file);
    if (codes.size() == 0)
      $fatal(1, "model_tb: %s holds no code", codes_path);
    code = 8'(codes[0]);

    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "model_tb: cannot write %s", out_path);

    // Place the first code one full cycle after phase 0
    // Cell 16 first samples at the rising edge that starts phase 1.
    @(posedge sample[16]);
    phase0 = $realtime - PERIOD;
    first_edge = phase0 + CELLS * PERIOD;

    // Drive each code from the falling edge before its rising edge, and read
    // it late in its period, by which time the next code is already waiting.
    // The read evaluates the model at that instant, since iout_a follows
    // droop only on the model's refresh step.
    fork
      foreach (codes[index]) begin
        #(first_edge + index * PERIOD - PERIOD / 2 - $realtime);
        code = 8'(codes[index]);
      end
      if (sleep_index >= 0) begin
        #(first_edge + sleep_index * PERIOD + PERIOD / 4 - $realtime);
        en = 1'b0;
        if (wake_index >= 0) begin
          #(first_edge + wake_index * PERIOD - 0.3 * PERIOD - $realtime);
          en = 1'b1;
        end
      end
      foreach (codes[index]) begin
        rising = first_edge + index * PERIOD;
        #(rising + READ_AFTER - $realtime);
        on_ref = ref_cell();
        if (on_ref < 0 && en)
          $fatal(1, "model_tb: no single cell on refline at %0.1f ns", $realtime);
        $fdisplay(out_file, "point %.9e %0d %0d %.9e", rising * 1e-9, codes[index], on_ref,
                  model.output_current());
      end
    join
    $fclose(out_file);
    $finish;
  end

endmodule
