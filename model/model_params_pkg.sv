// lysramp model parameter file

`timescale 1ns / 1fs

package model_params_pkg;

  import lysramp_model_pkg::*;

  // Check a decimal number such as -1.5e-3
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  // Check an unsigned decimal integer
  function automatic bit is_count(string text);
    if (text.len() == 0 || text.len() > 18) return 0;
    for (int position = 0; position < text.len(); position++)
      if (text[position] < "0" || text[position] > "9") return 0;
    return 1;
  endfunction

  // Convert an unsigned decimal integer of up to 18 digits
  function automatic longint unsigned to_count(string text);
    longint unsigned value = 0;
    for (int position = 0; position < text.len(); position++) value = value * 10 + longint'(text[position]) - 48;
    return value;
  endfunction

  // Test for a space, tab, line feed or carriage return
  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // Count the whitespace-separated words of a line
  function automatic int word_count(string line);
    int count = 0;
    bit in_word = 1'b0;
    for (int position = 0; position < line.len(); position++) begin
      if (is_space(line[position])) in_word = 1'b0;
      else if (!in_word) begin
        in_word = 1'b1;
        count++;
      end
    end
    return count;
  endfunction

  // Pick one word of a line, counting from 0
  function automatic string word(string line, int index);
    int count = -1;
    int first = 0;
    bit in_word = 1'b0;
    for (int position = 0; position <= line.len(); position++) begin
      if (position == line.len() || is_space(line[position])) begin
        if (in_word && count == index) return line.substr(first, position - 1);
        in_word = 1'b0;
      end else if (!in_word) begin
        in_word = 1'b1;
        count++;
        first = position;
      end
    end
    return "";
  endfunction

  // Convert a parameter file's number
  function automatic real to_number(string text, string file_name, int line_number);
    if (!is_number(text)) $fatal(1, "model: %s line %0d: '%s' is not a number", file_name, line_number, text);
    return text.atoreal();
  endfunction

  localparam int SCALARS = 6;

  function automatic string scalar_name(int key);
    case (key)
      0: return "temp_c";
      1: return "sample_cap_pf";
      2: return "start_v";
      3: return "vertex_v";
      4: return "comparator_offset_mv";
      default: return "comparator_noise_mv";
    endcase
  endfunction

  // Values after the level on a table row, or 0 for a key that is no table
  function automatic int table_values(string key_name);
    case (key_name)
      "ramp", "delay", "sampler": return 2;
      "ramp_noise": return 3;
      default: return 0;
    endcase
  endfunction

  function automatic string table_fields(string key_name);
    case (key_name)
      "ramp", "delay": return "LEVEL_V FALL_NS RISE_NS";
      "sampler": return "LEVEL_V PEDESTAL_MV PLATE_GAIN";
      default: return "LEVEL_V FALL_MV REST_MV CORRELATION";
    endcase
  endfunction

  // Check that a table's levels ascend
  function automatic void check_ascending(real levels[$], real level, string key_name, string file_name,
                                          int line_number);
    if (levels.size() > 0 && level <= levels[levels.size() - 1])
      $fatal(1, "model: %s line %0d: %s levels must ascend", file_name, line_number, key_name);
  endfunction

  // Read the parameter file
  function automatic void read_params(string file_name);
    int    fd;
    int    line_number = 0;
    int    words;
    int    key;
    string line;
    string key_name;
    real   values[4];
    bit    seen[SCALARS];
    bit    seen_path = 1'b0;

    ramp_level.delete();
    ramp_fall_ns.delete();
    ramp_rise_ns.delete();
    delay_level.delete();
    delay_fall_ns.delete();
    delay_rise_ns.delete();
    sampler_level.delete();
    sampler_pedestal_mv.delete();
    sampler_plate_gain.delete();
    ramp_noise_level.delete();
    ramp_noise_fall_mv.delete();
    ramp_noise_rest_mv.delete();
    ramp_noise_correlation.delete();
    for (int index = 0; index < SCALARS; index++) seen[index] = 1'b0;

    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", file_name);

    while ($fgets(line, fd) > 0) begin
      line_number++;
      words = word_count(line);
      key_name = word(line, 0);
      if (words == 0 || key_name.substr(0, 0) == "#") continue;

      // Check the key, the field count and the numbers
      key = -1;
      for (int index = 0; index < SCALARS; index++) if (key_name == scalar_name(index)) key = index;
      if (key_name == "sampler_path") begin
        if (words != 3)
          $fatal(1, "model: %s line %0d: sampler_path needs VIN1_MV VCAL_MV", file_name, line_number);
        if (seen_path) $fatal(1, "model: %s line %0d: sampler_path is given twice", file_name, line_number);
        seen_path = 1'b1;
        path_vin1_mv = to_number(word(line, 1), file_name, line_number);
        path_vcal_mv = to_number(word(line, 2), file_name, line_number);
        continue;
      end
      if (key < 0 && table_values(key_name) == 0)
        $fatal(1, "model: %s line %0d: unknown key '%s'", file_name, line_number, key_name);
      if (key < 0 && words != table_values(key_name) + 2)
        $fatal(1, "model: %s line %0d: %s needs %s", file_name, line_number, key_name, table_fields(key_name));
      if (key >= 0 && words != 2)
        $fatal(1, "model: %s line %0d: %s needs one value", file_name, line_number, key_name);
      for (int index = 1; index < words; index++)
        values[index - 1] = to_number(word(line, index), file_name, line_number);

      // Store a table row
      case (key_name)
        "ramp": begin
          check_ascending(ramp_level, values[0], key_name, file_name, line_number);
          ramp_level.push_back(values[0]);
          ramp_fall_ns.push_back(values[1]);
          ramp_rise_ns.push_back(values[2]);
        end
        "delay": begin
          check_ascending(delay_level, values[0], key_name, file_name, line_number);
          delay_level.push_back(values[0]);
          delay_fall_ns.push_back(values[1]);
          delay_rise_ns.push_back(values[2]);
        end
        "sampler": begin
          check_ascending(sampler_level, values[0], key_name, file_name, line_number);
          if (values[2] <= 0.0) $fatal(1, "model: %s line %0d: the plate gain must be positive", file_name, line_number);
          sampler_level.push_back(values[0]);
          sampler_pedestal_mv.push_back(values[1]);
          sampler_plate_gain.push_back(values[2]);
        end
        "ramp_noise": begin
          check_ascending(ramp_noise_level, values[0], key_name, file_name, line_number);
          if (values[1] < 0.0 || values[2] < 0.0)
            $fatal(1, "model: %s line %0d: the ramp noise is negative", file_name, line_number);
          if (values[3] < -1.0 || values[3] > 1.0)
            $fatal(1, "model: %s line %0d: the ramp noise correlation lies outside -1 to 1", file_name, line_number);
          ramp_noise_level.push_back(values[0]);
          ramp_noise_fall_mv.push_back(values[1]);
          ramp_noise_rest_mv.push_back(values[2]);
          ramp_noise_correlation.push_back(values[3]);
        end
        default: begin

          // Store a scalar
          if (seen[key]) $fatal(1, "model: %s line %0d: %s is given twice", file_name, line_number, key_name);
          seen[key] = 1'b1;
          case (key)
            0: temp_c = values[0];
            1: sample_cap_pf = values[0];
            2: start_v = values[0];
            3: vertex_v = values[0];
            4: comparator_offset_mv = values[0];
            default: comparator_noise_mv = values[0];
          endcase
        end
      endcase
    end
    $fclose(fd);

    // Check for missing and impossible values
    for (int index = 0; index < SCALARS; index++)
      if (!seen[index]) $fatal(1, "model: %s: %s is missing", file_name, scalar_name(index));
    if (!seen_path) $fatal(1, "model: %s: sampler_path is missing", file_name);
    if (ramp_level.size() < 2) $fatal(1, "model: %s: the ramp table needs at least 2 lines", file_name);
    if (delay_level.size() < 1) $fatal(1, "model: %s: the delay table needs at least 1 line", file_name);
    if (sampler_level.size() < 1) $fatal(1, "model: %s: the sampler table needs at least 1 line", file_name);
    if (ramp_noise_level.size() < 1) $fatal(1, "model: %s: the ramp_noise table needs at least 1 line", file_name);
    if (sample_cap_pf <= 0.0) $fatal(1, "model: %s: sample_cap_pf must be positive", file_name);
    if (temp_c <= -ZERO_CELSIUS) $fatal(1, "model: %s: temp_c is below absolute zero", file_name);
    if (comparator_noise_mv < 0.0) $fatal(1, "model: %s: comparator_noise_mv is negative", file_name);
    if (start_v <= vertex_v) $fatal(1, "model: %s: start_v must lie above vertex_v", file_name);
  endfunction

  // Load the parameters and seed the noise
  function automatic void load(string file_name, longint unsigned seed, bit noise);
    read_params(file_name);
    seed_noise(seed, noise);
  endfunction

endpackage
