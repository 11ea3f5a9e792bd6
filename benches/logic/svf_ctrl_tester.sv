// Tester vectors applied to the controller on the real-number model through the serial port.
`timescale 1ns/1ps

module svf_ctrl_tester;

  logic clk = 1'b0, rst_n = 1'b0, tm_en = 1'b0, sclk = 1'b0, sdi = 1'b0;
  logic [4:0] bank, vtap;
  logic [5:0] qcode;
  logic [15:0] qtap;
  logic [1:0] tone;
  logic [3:0] tone_lvl;
  logic tone_ready, att_en, det_en, samp1, samp2, share, cmp_clk, cmp_out, done, oor, busy, sdo;

  always #10 clk = ~clk;

  svf_ctrl dut (
    .clk, .rst_n, .start(1'b0), .bank, .vtap, .qcode, .qtap, .tone, .tone_ready, .tone_lvl,
    .att_en, .det_en, .samp1, .samp2, .share, .cmp_clk, .cmp_out, .done, .oor, .busy, .tm_en,
    .sclk, .sdi, .sdo
  );

  svf_model model (
    .bank, .vtap, .qcode, .tone, .tone_lvl, .att_en, .det_en, .samp1, .samp2, .share, .cmp_clk,
    .cmp_out
  );

  svf_synth synth (.clk, .tone, .tone_ready);

  int half_ns = 80;
  int gap_ns = 1000;

  // One 16-bit frame, SPI mode 0, sdo read at each rising edge
  task automatic frame(input logic [15:0] word, output logic [15:0] seen);
    seen = '0;
    #3;
    for (int k = 15; k >= 0; k--) begin
      sdi = word[k];
      #(half_ns) sclk = 1'b1;
      seen = {seen[14:0], sdo};
      #(half_ns) sclk = 1'b0;
    end
    sdi = 1'b0;
    #(gap_ns);
  endtask

  // VECTOR FILE
  // Each line is a keyword with its values; '#' starts a comment. Any line that does not parse
  // counts as a mismatch, so a damaged file cannot pass.
  string vectors, tables, line, keyword;
  int file, line_number, mismatches, frames, fields, value;
  int addr, data, expected, mask;
  real f_hz, q;
  logic [15:0] seen;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors)) $fatal(1, "no +vectors");
    if (!$value$plusargs("tables=%s", tables)) $fatal(1, "no +tables");
    model.load(tables);
    synth.set_hop(1);
    file = $fopen(vectors, "r");
    if (file == 0) $fatal(1, "cannot open %s", vectors);

    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);

    mismatches = 0;
    frames = 0;
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      keyword = "";
      fields = $sscanf(line, "%s", keyword);
      if (fields <= 0 || keyword == "") continue;

      if (keyword == "sclk_half_ns" && $sscanf(line, "%s %d", keyword, value) == 2) half_ns = value;
      else if (keyword == "gap_ns" && $sscanf(line, "%s %d", keyword, value) == 2) gap_ns = value;
      else if (keyword == "target" && $sscanf(line, "%s %f %f", keyword, f_hz, q) == 3)
        model.set_target(f_hz, q);
      else if (keyword == "tm_en" && $sscanf(line, "%s %d", keyword, value) == 2) begin
        tm_en = value != 0;
        #(gap_ns);
      end else if (keyword == "wait_ns" && $sscanf(line, "%s %d", keyword, value) == 2) #(value);
      else if (keyword == "write" && $sscanf(line, "%s %h %h", keyword, addr, data) == 3) begin
        frame({1'b0, 3'(addr), 12'(data)}, seen);
        frames++;
      end else if (keyword == "read" && $sscanf(line, "%s %h %h %h", keyword, addr, expected, mask) == 4) begin
        frame({1'b1, 3'(addr), 12'd0}, seen);
        frames++;
        if ((seen[11:0] & 12'(mask)) !== (12'(expected) & 12'(mask))) begin
          mismatches++;
          $display("mismatch at line %0d: read %0h gave %03h, expected %03h under mask %03h",
                   line_number, addr, seen[11:0], 12'(expected), 12'(mask));
        end
      end else begin
        mismatches++;
        $display("mismatch at line %0d: cannot read %s", line_number, keyword);
      end
    end
    $fclose(file);
    if (frames == 0) begin
      mismatches++;
      $display("mismatch: no frames in %s", vectors);
    end
    $display("tester_frames = %0d", frames);
    $display("tester_mismatches = %0d", mismatches);
    $finish;
  end

endmodule
