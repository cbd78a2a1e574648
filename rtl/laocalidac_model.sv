// laocalidac real-number model

`timescale 1ns / 1ps

module laocalidac_model (
  input  logic        en,
  input  logic [32:0] sample,
  input  logic [32:0] sel_out,
  input  logic [32:0] sel_split,
  input  logic [2:0]  bits,
  output real         iout_a
);

  localparam int CELLS = 33;
  localparam int SCALARS = 8;
  localparam realtime REFRESH = 10;

  // Parameters from the block runs
  real vdd_v;
  real load_ohm;
  real i_ref_a;
  real copy_error;
  real read_v;
  real unit_slope_per_v;
  real split_slope_per_v;
  real first_hold_error;
  real hold_error [CELLS];
  real droop_per_s [CELLS];
  real weight [3];

  // Held state of each cell
  bit      calibrated [CELLS];
  real     held_a [CELLS];
  realtime held_at [CELLS];
  bit      refresh = 1'b0;

  // Split a line into words, dropping a comment
  function automatic void split_words(input string line, ref string words [$]);
    string word;
    byte   letter;

    words.delete();
    word = "";
    for (int position = 0; position < line.len(); position++) begin
      letter = line.getc(position);
      if (letter == "#")
        break;
      if (letter == " " || letter == "\t" || letter == "\n" || letter == "\r") begin
        if (word.len() > 0)
          words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(letter)};
      end
    end
    if (word.len() > 0)
      words.push_back(word);
  endfunction

  // Check a decimal number
  function automatic bit is_number(input string word);
    bit    digit_seen;
    byte   letter;

    digit_seen = 1'b0;
    for (int position = 0; position < word.len(); position++) begin
      letter = word.getc(position);
      if (letter >= "0" && letter <= "9")
        digit_seen = 1'b1;
      else if (!(letter == "." || letter == "e" || letter == "E" || letter == "+" || letter == "-"))
        return 1'b0;
    end
    return digit_seen;
  endfunction

  // Read the parameter file
  // Every key must appear exactly once, so a file cut short or written for
  // another layout stops the run instead of leaving a parameter at zero.
  task automatic load_params(input string path);
    int    file;
    int    line_number;
    int    index;
    real   value;
    string line;
    string key;
    string words [$];
    bit    scalar_seen [SCALARS];
    bit    hold_seen [CELLS];
    bit    droop_seen [CELLS];
    bit    weight_seen [3];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "laocalidac_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      split_words(line, words);
      if (words.size() == 0)
        continue;
      key = words[0];

      if (key == "hold_error" || key == "droop_per_s" || key == "weight") begin
        if (words.size() != 3 || !is_number(words[1]) || !is_number(words[2]))
          $fatal(1, "laocalidac_model: %s line %0d: expected '%s INDEX VALUE'", path, line_number, key);
        index = words[1].atoi();
        value = words[2].atoreal();
        if (key == "weight") begin
          if (index < 0 || index > 2 || weight_seen[index])
            $fatal(1, "laocalidac_model: %s line %0d: bad or repeated weight %0d", path, line_number, index);
          weight[index] = value;
          weight_seen[index] = 1'b1;
        end else begin
          if (index < 0 || index >= CELLS)
            $fatal(1, "laocalidac_model: %s line %0d: no cell %0d", path, line_number, index);
          if (key == "hold_error") begin
            if (hold_seen[index])
              $fatal(1, "laocalidac_model: %s line %0d: repeated hold_error %0d", path, line_number, index);
            hold_error[index] = value;
            hold_seen[index] = 1'b1;
          end else begin
            if (droop_seen[index])
              $fatal(1, "laocalidac_model: %s line %0d: repeated droop_per_s %0d", path, line_number, index);
            droop_per_s[index] = value;
            droop_seen[index] = 1'b1;
          end
        end
      end else begin
        if (words.size() != 2 || !is_number(words[1]))
          $fatal(1, "laocalidac_model: %s line %0d: expected '%s VALUE'", path, line_number, key);
        value = words[1].atoreal();
        case (key)
          "vdd_v":             begin index = 0; vdd_v = value; end
          "load_ohm":          begin index = 1; load_ohm = value; end
          "i_ref_a":           begin index = 2; i_ref_a = value; end
          "copy_error":        begin index = 3; copy_error = value; end
          "read_v":            begin index = 4; read_v = value; end
          "unit_slope_per_v":  begin index = 5; unit_slope_per_v = value; end
          "split_slope_per_v": begin index = 6; split_slope_per_v = value; end
          "first_hold_error":  begin index = 7; first_hold_error = value; end
          default: $fatal(1, "laocalidac_model: %s line %0d: unknown key %s", path, line_number, key);
        endcase
        if (scalar_seen[index])
          $fatal(1, "laocalidac_model: %s line %0d: repeated %s", path, line_number, key);
        scalar_seen[index] = 1'b1;
      end
    end
    $fclose(file);

    // Require every key
    for (int item = 0; item < SCALARS; item++)
      if (!scalar_seen[item])
        $fatal(1, "laocalidac_model: %s: scalar parameter %0d of %0d missing", path, item, SCALARS);
    for (int n = 0; n < CELLS; n++)
      if (!hold_seen[n] || !droop_seen[n])
        $fatal(1, "laocalidac_model: %s: hold_error or droop_per_s of cell %0d missing", path, n);
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if (!weight_seen[bit_index])
        $fatal(1, "laocalidac_model: %s: weight %0d missing", path, bit_index);
    if (load_ohm <= 0 || i_ref_a <= 0 || vdd_v <= 0)
      $fatal(1, "laocalidac_model: %s: vdd_v, load_ohm and i_ref_a must be positive", path);
  endtask

  // Hold each cell when its sample falls
  // A cell's first calibration after start-up or wake-up begins from an
  // empty hold capacitor, so it takes the first-calibration error instead
  // of the cell's own hold error.
  for (genvar n = 0; n < CELLS; n++) begin : cells
    always @(negedge sample[n]) begin
      if (en) begin
        held_a[n]     = i_ref_a * (1.0 + copy_error + (calibrated[n] ? hold_error[n] : first_hold_error));
        held_at[n]    = $realtime;
        calibrated[n] = 1'b1;
      end
    end
  end

  // Drop every calibration in shutdown
  always @(en)
    if (!en)
      foreach (calibrated[n])
        calibrated[n] = 1'b0;

  // Sum the units and the splitter at the present time
  // Every held current moves with the iout voltage, which falls with the
  // total through the load: I = A (1 + s (vdd - R I - read_v)), solved for I.
  function automatic real output_current();
    real unit_sum;
    real split_sum;
    real split_share;
    real held;
    real age_s;

    if (!en)
      return 0.0;

    unit_sum = 0.0;
    split_sum = 0.0;
    split_share = weight[2] * bits[2] + weight[1] * bits[1] + weight[0] * bits[0];
    for (int n = 0; n < CELLS; n++) begin
      if (!calibrated[n])
        continue;
      age_s = ($realtime - held_at[n]) * 1e-9;
      held = held_a[n] * (1.0 - droop_per_s[n] * age_s);
      if (sel_out[n])
        unit_sum += held;
      if (sel_split[n])
        split_sum += held * split_share;
    end

    return (unit_sum * (1.0 + unit_slope_per_v * (vdd_v - read_v))
            + split_sum * (1.0 + split_slope_per_v * (vdd_v - read_v)))
           / (1.0 + load_ohm * (unit_sum * unit_slope_per_v + split_sum * split_slope_per_v));
  endfunction

  // Refresh the output
  // Droop moves the held currents between input events, so the output is
  // also evaluated on a fixed step.
  initial begin
    iout_a = 0.0;
    forever #(REFRESH) refresh = !refresh;
  end

  always @(en or sample or sel_out or sel_split or bits or refresh)
    iout_a = output_current();

endmodule
