`timescale 1ns / 1ps

// Real-number model of the analog core, driven by the product's own logic.
// Ch keeps the input, with the sample's gain error and offset, as phi2 of P0
// falls, each hold phase puts the held value on the output, and both latches
// decide on it as phi1 falls. Each amplify phase forms the next residue with
// the trim code's cycle and reference gain errors, the gain change with
// amplitude, the stage's offset, the unsettled fraction and noise.
module shortcycle_model (
    input  logic       phi1,
    input  logic       phi2,
    input  logic       rst_n,
    input  real        vin,      // differential input, V
    input  logic [4:0] trim,
    output logic [9:0] dout,
    output logic       drdy
);

  // block parameters (gain errors in %, offsets in V)
  real vref = 0.5;
  real dg_upper[32];
  real dg_lower[32];
  real ref_upper[32];
  real ref_lower[32];
  real gain_amp_100 = 0.0;
  real gain_amp_250 = 0.0;
  real gain_amp_370 = 0.0;
  real settle_fraction = 0.0;
  real threshold_h = 0.125;
  real threshold_l = -0.125;
  real threshold_last = 0.0;
  real noise_sample = 0.0;
  real noise_cycle = 0.0;
  real noise_latch = 0.0;
  int seed = 1;
  real sample_gain = 0.0;
  real sample_offset = 0.0;
  real cycle_offset = 0.0;

  initial
    for (int c = 0; c < 32; c++) begin
      dg_upper[c] = 0.0;
      dg_lower[c] = 0.0;
      ref_upper[c] = 0.0;
      ref_lower[c] = 0.0;
    end

  logic hold, amp, shift_h;
  logic dec_h = 1'b0;
  logic dec_l = 1'b0;
  real held = 0.0;
  real out = 0.0;

  shortcycle_logic logic_core (
      .phi1, .phi2, .rst_n, .dec_h, .dec_l, .hold, .amp, .shift_h, .dout, .drdy
  );

  // $dist_normal returns an integer, so we draw in micro-sigma steps
  function automatic real gauss(input real sigma);
    return sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  function automatic real gain_change(input real amplitude);
    if (amplitude <= 0.10) return gain_amp_100;
    if (amplitude <= 0.25) return gain_amp_100 + (gain_amp_250 - gain_amp_100) * (amplitude - 0.10) / 0.15;
    if (amplitude <= 0.37) return gain_amp_250 + (gain_amp_370 - gain_amp_250) * (amplitude - 0.25) / 0.12;
    return gain_amp_370;
  endfunction

  // hold phase, OTA in reset outside a conversion
  always @(posedge phi1) begin
    dec_h <= 1'b0;
    dec_l <= 1'b0;
    out = hold === 1'b1 ? held : 0.0;
  end

  // latch strobe
  always @(negedge phi1) begin
    dec_h <= out > (shift_h === 1'b0 ? threshold_last : threshold_h) + gauss(noise_latch);
    dec_l <= out > threshold_l + gauss(noise_latch);
  end

  // amplify phase
  // H set with L clear puts the middle level on Cs, as the reference logic does.
  always @(posedge phi2)
    if (amp === 1'b1) begin : amplify
      int d;
      real amplitude, cycle_gain, reference_gain, target;
      if ($isunknown(trim)) $fatal(1, "shortcycle_model: trim is unknown (%b)", trim);
      d = dec_h && dec_l ? 1 : !dec_h && !dec_l ? -1 : 0;
      amplitude = 2.0 * out - d * vref;
      if (amplitude < 0.0) amplitude = -amplitude;
      cycle_gain = 2.0 * (1.0 + (out >= 0.0 ? dg_upper[trim] : dg_lower[trim]) / 100.0)
                   * (1.0 + gain_change(amplitude) / 100.0);
      reference_gain = 1.0 + (d > 0 ? ref_upper[trim] : ref_lower[trim]) / 100.0;
      target = cycle_gain * out - reference_gain * d * vref + cycle_offset;
      out = target + settle_fraction * (out - target) + gauss(noise_cycle);
    end

  // Ch keeps the residue, or tracks the input outside the cycles
  always @(negedge phi2)
    held = amp === 1'b1 ? out : vin * (1.0 + sample_gain / 100.0) + sample_offset + gauss(noise_sample);

  // parameter file
  localparam int SCALARS = 15;
  localparam int NAMES = SCALARS + 4 * 32;

  function automatic string trimmed(input string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
    while (last >= first && (text[last] == " " || text[last] == "\t"
                             || text[last] == "\n" || text[last] == "\r")) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic string parameter_name(input int index);
    string scalars[SCALARS] = '{"vref", "gain_amp_100", "gain_amp_250", "gain_amp_370",
                                "settle_fraction", "threshold_h", "threshold_l", "threshold_last",
                                "noise_sample", "noise_cycle", "noise_latch", "seed",
                                "sample_gain", "sample_offset", "cycle_offset"};
    string tables[4] = '{"dg_upper", "dg_lower", "ref_upper", "ref_lower"};
    if (index < SCALARS) return scalars[index];
    return $sformatf("%s_%0d", tables[(index - SCALARS) / 32], (index - SCALARS) % 32);
  endfunction

  // Lines are `name = value`, with # comments. Every name is required except
  // vref, and an unknown, repeated or unreadable entry stops the run.
  task automatic load_parameters(input string path);
    int file, split, index, line_number, count;
    string line, name, text, rest;
    real value;
    bit seen[NAMES];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "shortcycle_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      split = -1;
      for (int i = 0; i < line.len(); i++) if (line[i] == "#" && split < 0) split = i;
      if (split == 0) line = "";
      else if (split > 0) line = line.substr(0, split - 1);
      line = trimmed(line);
      if (line.len() == 0) continue;

      split = -1;
      for (int i = 0; i < line.len(); i++) if (line[i] == "=" && split < 0) split = i;
      if (split < 1 || split == line.len() - 1)
        $fatal(1, "shortcycle_model: %s line %0d is not `name = value`: %s", path, line_number, line);
      name = trimmed(line.substr(0, split - 1));
      text = trimmed(line.substr(split + 1, line.len() - 1));
      rest = "";
      count = $sscanf(text, "%f%s", value, rest);
      if (count != 1)
        $fatal(1, "shortcycle_model: %s line %0d has no number: %s", path, line_number, line);
      index = -1;
      for (int i = 0; i < NAMES; i++) if (name == parameter_name(i)) index = i;
      if (index < 0) $fatal(1, "shortcycle_model: %s line %0d: unknown name %s", path, line_number, name);
      if (seen[index]) $fatal(1, "shortcycle_model: %s line %0d: %s given twice", path, line_number, name);
      seen[index] = 1'b1;

      case (index)
        0: vref = value;
        1: gain_amp_100 = value;
        2: gain_amp_250 = value;
        3: gain_amp_370 = value;
        4: settle_fraction = value;
        5: threshold_h = value;
        6: threshold_l = value;
        7: threshold_last = value;
        8: noise_sample = value;
        9: noise_cycle = value;
        10: noise_latch = value;
        11: begin
          if (value != $floor(value) || value < -2147483648.0 || value > 2147483647.0)
            $fatal(1, "shortcycle_model: %s line %0d: seed must be an integer", path, line_number);
          seed = int'(value);
        end
        12: sample_gain = value;
        13: sample_offset = value;
        14: cycle_offset = value;
        default:
          case ((index - SCALARS) / 32)
            0: dg_upper[(index - SCALARS) % 32] = value;
            1: dg_lower[(index - SCALARS) % 32] = value;
            2: ref_upper[(index - SCALARS) % 32] = value;
            default: ref_lower[(index - SCALARS) % 32] = value;
          endcase
      endcase
    end
    $fclose(file);

    for (int i = 1; i < NAMES; i++)
      if (!seen[i]) $fatal(1, "shortcycle_model: %s has no %s", path, parameter_name(i));
  endtask

endmodule
