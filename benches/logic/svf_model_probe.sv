// Centre frequency and Q of the real-number model over its codes, for the tester vectors.
`timescale 1ns/1ps

module svf_model_probe;

  localparam int SETTLE_NS = 1;          // after each code change

  logic [4:0] bank = 5'd0, vtap = 5'd16;
  logic [5:0] qcode = 6'd0;
  logic       cmp_out;

  svf_model model (
    .bank, .vtap, .qcode, .tone(2'd0), .tone_lvl(4'd0), .att_en(1'b0), .det_en(1'b0),
    .samp1(1'b0), .samp2(1'b0), .share(1'b0), .cmp_clk(1'b0), .cmp_out
  );

  string tables;
  real   f_target, error, best;
  int    scan_qcode;
  logic [4:0] near_bank, near_vtap;

  initial begin
    if (!$value$plusargs("tables=%s", tables)) $fatal(1, "no +tables");
    if (!$value$plusargs("f=%f", f_target)) $fatal(1, "no +f");
    if (!$value$plusargs("qcode=%d", scan_qcode)) $fatal(1, "no +qcode");
    model.load(tables);

    // EVERY BANK AND TAP
    qcode = 6'(scan_qcode);
    best = 1e9;
    for (int b = 0; b < 32; b++)
      for (int t = 0; t < 32; t++) begin
        bank = 5'(b); vtap = 5'(t);
        #(SETTLE_NS);
        $display("f0 %0d %0d %.6e", b, t, model.f0_hz());
        error = model.f0_hz() / f_target - 1.0;
        if (error < 0) error = -error;
        if (error < best) begin best = error; near_bank = 5'(b); near_vtap = 5'(t); end
      end

    // EVERY Q CODE AT THE CODES NEAREST THE TARGET
    bank = near_bank; vtap = near_vtap;
    for (int c = 0; c < 64; c++) begin
      qcode = 6'(c);
      #(SETTLE_NS);
      $display("q %0d %0d %0d %.6e %.5f", near_bank, near_vtap, c, model.f0_hz(), model.q());
    end
    $display("probe_done");
    $finish;
  end

endmodule
