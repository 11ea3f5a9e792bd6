// Tuning loop of svf_ctrl on the analog model, or the model's centre at fixed codes.
`timescale 1ns/1ps

module svf_tune_tb;

  localparam int RUN_LIMIT_CYCLES = 50000;  // 1 ms at 50 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] ctrl_bank, ctrl_vtap, bank, vtap;
  logic [5:0] ctrl_qcode, qcode;
  logic [15:0] qtap;
  logic [1:0] tone;
  logic [3:0] tone_lvl;
  logic       att_en, det_en, samp1, samp2, share, cmp_clk, cmp_out;
  logic       tone_ready, done, oor, busy;
  logic       fixed_codes = 1'b0;
  logic [4:0] fixed_bank = '0, fixed_vtap = '0;
  logic [5:0] fixed_qcode = '0;

  always #10 clk = ~clk;

  svf_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .start(start), .bank(ctrl_bank), .vtap(ctrl_vtap), .qcode(ctrl_qcode),
    .qtap(qtap), .tone(tone), .tone_ready(tone_ready), .tone_lvl(tone_lvl), .att_en(att_en),
    .det_en(det_en), .samp1(samp1), .samp2(samp2), .share(share), .cmp_clk(cmp_clk),
    .cmp_out(cmp_out), .done(done), .oor(oor), .busy(busy), .tm_en(1'b0), .sclk(1'b0), .sdi(1'b0),
    .sdo()
  );

  assign bank = fixed_codes ? fixed_bank : ctrl_bank;
  assign vtap = fixed_codes ? fixed_vtap : ctrl_vtap;
  assign qcode = fixed_codes ? fixed_qcode : ctrl_qcode;

  svf_model analog (
    .bank(bank), .vtap(vtap), .qcode(qcode), .tone(tone), .tone_lvl(tone_lvl), .att_en(att_en),
    .det_en(det_en), .samp1(samp1), .samp2(samp2), .share(share), .cmp_clk(cmp_clk), .cmp_out(cmp_out)
  );

  svf_synth synth (.clk(clk), .tone(tone), .tone_ready(tone_ready));

  // RUN
  // +table=FILE and either +f=HZ +q=Q (with +hop=CYCLES and the model's knobs as +NAME=VALUE) for a
  // tuning run, or
  // +codes=FILE with lines 'bank vtap qcode' for the model's centre and Q at each.
  string table_path, codes_path, line;
  real   f_target, q_target, knob, f_error, q_error;
  int    hop, cycles, fd, set_index, code_bank, code_vtap, code_qcode;

  initial begin
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table");
    analog.load(table_path);
    if ($value$plusargs("cmp_offset_mv=%f", knob)) analog.set_knob("cmp_offset_mv", knob);
    if ($value$plusargs("cmp_stuck=%f", knob)) analog.set_knob("cmp_stuck", knob);
    if ($value$plusargs("f0_scale=%f", knob)) analog.set_knob("f0_scale", knob);
    if ($value$plusargs("dac_tau_scale=%f", knob)) analog.set_knob("dac_tau_scale", knob);

    if ($value$plusargs("codes=%s", codes_path)) begin
      fixed_codes = 1'b1;
      fd = $fopen(codes_path, "r");
      if (fd == 0) $fatal(1, "cannot open %s", codes_path);
      set_index = 0;
      while ($fgets(line, fd) != 0) begin
        if ($sscanf(line, "%d %d %d", code_bank, code_vtap, code_qcode) != 3) $fatal(1, "garbled code set: %s", line);
        fixed_bank = 5'(code_bank);
        fixed_vtap = 5'(code_vtap);
        fixed_qcode = 6'(code_qcode);
        #1;
        $display("model_f0_hz_%0d = %.6e", set_index, analog.f0_hz());
        $display("model_q_%0d = %.6f", set_index, analog.q());
        $display("model_peak_hz_%0d = %.6e", set_index, analog.peak_hz());
        set_index++;
      end
      $fclose(fd);
      $finish;
    end

    if (!$value$plusargs("f=%f", f_target) || !$value$plusargs("q=%f", q_target)) $fatal(1, "no +f or +q");
    if (!$value$plusargs("hop=%d", hop)) hop = 1;
    analog.set_target(f_target, q_target);
    synth.set_hop(hop);

    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (3) @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    cycles = 0;
    while (!done && !oor && cycles < RUN_LIMIT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end

    $display("final_bank = %0d", bank);
    $display("final_vtap = %0d", vtap);
    $display("final_qcode = %0d", qcode);
    $display("tuning_time_us = %.3f", cycles*0.02);
    if (!done && !oor) begin
      $display("Error: the loop ended neither done nor out of range after %0d cycles", cycles);
      $finish;
    end
    // A loop that ends out of range leaves the filter at the codes where it stopped, and the
    // figures are read there as after any other loop.
    $display("out_of_range = %0d", oor);
    f_error = 100.0*(analog.f0_hz() - f_target)/f_target;
    q_error = 100.0*(analog.q() - q_target)/q_target;
    $display("model_f0_hz = %.6e", analog.f0_hz());
    $display("model_q = %.6f", analog.q());
    $display("f_err_pct = %.4f", f_error);
    $display("q_err_pct = %.4f", q_error);
    $finish;
  end

endmodule
