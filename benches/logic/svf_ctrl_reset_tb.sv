// Reset test of the tuning controller: every output known in reset and after it.
`timescale 1ns/1ps

module svf_ctrl_reset_tb;

  logic clk = 1'b0, rst_n = 1'bx;
  logic start = 1'bx, tone_ready = 1'bx, cmp_out = 1'bx, tm_en = 1'bx, sclk = 1'bx, sdi = 1'bx;
  logic [4:0] bank, vtap;
  logic [5:0] qcode;
  logic [15:0] qtap;
  logic [1:0] tone;
  logic [3:0] tone_lvl;
  logic att_en, det_en, samp1, samp2, share, cmp_clk, done, oor, busy, sdo;

  always #10 clk = ~clk;

  svf_ctrl dut (
    .clk, .rst_n, .start, .bank, .vtap, .qcode, .qtap, .tone, .tone_ready, .tone_lvl, .att_en,
    .det_en, .samp1, .samp2, .share, .cmp_clk, .cmp_out, .done, .oor, .busy, .tm_en, .sclk,
    .sdi, .sdo
  );

  // OUTPUT CHECK
  // An output counts once, however many checks find it unknown.
  localparam int OUTPUTS = 16;
  logic [OUTPUTS-1:0] unknown = '0;
  string names [OUTPUTS] = '{"bank", "vtap", "qcode", "qtap", "tone", "tone_lvl", "att_en",
                             "det_en", "samp1", "samp2", "share", "cmp_clk", "done", "oor",
                             "busy", "sdo"};
  int checks = 0;

  task automatic check_outputs();
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(bank), $isunknown(vtap), $isunknown(qcode), $isunknown(qtap),
           $isunknown(tone), $isunknown(tone_lvl), $isunknown(att_en), $isunknown(det_en),
           $isunknown(samp1), $isunknown(samp2), $isunknown(share), $isunknown(cmp_clk),
           $isunknown(done), $isunknown(oor), $isunknown(busy), $isunknown(sdo)};
    unknown |= now;
    checks++;
  endtask

  int count;

  initial begin
    // Reset asserted with every other input unknown
    #5 rst_n = 1'b0;
    repeat (4) @(negedge clk) check_outputs();

    // Release with the port inputs at rest; the comparator output, powered down, stays unknown.
    start = 1'b0; tone_ready = 1'b0; tm_en = 1'b0; sclk = 1'b0; sdi = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (40) @(negedge clk) check_outputs();

    // Test mode entered and left with the comparator still unknown
    tm_en = 1'b1;
    repeat (40) @(negedge clk) check_outputs();
    tm_en = 1'b0;
    repeat (10) @(negedge clk) check_outputs();

    count = 0;
    for (int k = 0; k < OUTPUTS; k++)
      if (unknown[OUTPUTS-1-k]) begin
        $display("unknown output: %s", names[k]);
        count++;
      end
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
