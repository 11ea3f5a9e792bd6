// Self-checking testbench of the tuning controller on the real-number model, one case a run.
`timescale 1ns/1ps

module svf_ctrl_tb;

  localparam int HALF_FAST_NS = 80;      // sclk at clk/8
  localparam int HALF_SLOW_NS = 500;     // sclk at its lowest rate, 1 MHz
  localparam int GAP_NS = 1000;          // idle gap between frames
  localparam int RUN_LIMIT = 20000;      // cycles a tuning run may take in a passing case
  localparam int OOR_LIMIT = 5000;       // cycles within which a hopeless run must end out of range

  localparam logic [2:0] A_CODES = 3'd0, A_QCODE = 3'd1, A_DETECTOR = 3'd2, A_SETTLE = 3'd3,
                         A_DECIDE = 3'd4, A_RUN_CODES = 3'd5, A_RUN_STATUS = 3'd6;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, tm_en = 1'b0, sclk = 1'b0, sdi = 1'b0;
  logic [4:0] bank, vtap;
  logic [5:0] qcode;
  logic [15:0] qtap;
  logic [1:0] tone;
  logic [3:0] tone_lvl;
  logic tone_ready, att_en, det_en, samp1, samp2, share, cmp_clk, cmp_out, done, oor, busy, sdo;

  always #10 clk = ~clk;

  svf_ctrl dut (
    .clk, .rst_n, .start, .bank, .vtap, .qcode, .qtap, .tone, .tone_ready, .tone_lvl, .att_en,
    .det_en, .samp1, .samp2, .share, .cmp_clk, .cmp_out, .done, .oor, .busy, .tm_en, .sclk,
    .sdi, .sdo
  );

  svf_model model (
    .bank, .vtap, .qcode, .tone, .tone_lvl, .att_en, .det_en, .samp1, .samp2, .share, .cmp_clk,
    .cmp_out
  );

  svf_synth synth (.clk, .tone, .tone_ready);

  // A second model at codes of the bench's choosing, to look up f0 and Q
  logic [4:0] probe_bank = 5'd0, probe_vtap = 5'd16;
  logic [5:0] probe_qcode = 6'd0;
  logic       probe_out;
  svf_model probe (
    .bank(probe_bank), .vtap(probe_vtap), .qcode(probe_qcode), .tone(2'd0), .tone_lvl(4'd0),
    .att_en(1'b0), .det_en(1'b0), .samp1(1'b0), .samp2(1'b0), .share(1'b0), .cmp_clk(1'b0),
    .cmp_out(probe_out)
  );

  string case_name, tables;
  real   f_target, q_target;
  int    half_ns = HALF_FAST_NS;
  int    phase_ns;                       // sclk edges this long after a rising edge of clk
  int    problems;
  string notes;

  // REPORTING
  task automatic note(input string text);
    if (notes.len() == 0) notes = text;
    else notes = {notes, "; ", text};
  endtask

  task automatic expect_true(input bit ok, input string text);
    if (!ok) begin
      problems++;
      note(text);
    end
  endtask

  task automatic finish_case();
    $display("case %s %s %s", case_name, problems == 0 ? "pass" : "MISS", notes);
    $finish;
  endtask

  // TUNING RUN
  // Pulses start and waits for done or oor. cycles is -1 when the run did not end in time.
  task automatic tune(input int limit, output int cycles);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = -1;
    for (int n = 1; n <= limit; n++) begin
      @(negedge clk);
      if (done || oor) begin
        cycles = n;
        break;
      end
    end
  endtask

  function automatic real f_err_pct();
    return 100.0 * (model.f0_hz() / f_target - 1.0);
  endfunction

  function automatic real q_err_pct();
    return 100.0 * (model.q() / q_target - 1.0);
  endfunction

  // Checks a finished run against the loop's limits, at the codes it left
  task automatic check_tuned(input int cycles);
    real f_err, q_err;
    expect_true(cycles > 0, $sformatf("no done or oor in %0d cycles", RUN_LIMIT));
    if (cycles > 0) begin
      f_err = f_err_pct();
      q_err = q_err_pct();
      note($sformatf("done %0b oor %0b bank %0d vtap %0d qcode %0d f0 %.2f MHz (%+.2f%%) Q %.2f (%+.1f%%) %0d cycles",
                     done, oor, bank, vtap, qcode, model.f0_hz() / 1e6, f_err, model.q(), q_err, cycles));
      expect_true(done && !oor, "run ended out of range");
      expect_true(f_err <= 1.5 && f_err >= -1.5, "f0 error over 1.5%");
      expect_true(q_err <= 10.0 && q_err >= -10.0, "Q error over 10%");
    end
  endtask

  task automatic check_oor(input int cycles);
    @(negedge clk);
    note($sformatf("done %0b oor %0b bank %0d vtap %0d qcode %0d after %0d cycles",
                   done, oor, bank, vtap, qcode, cycles));
    expect_true(cycles > 0, $sformatf("no done or oor in %0d cycles", OOR_LIMIT));
    expect_true(oor && !done, "did not end out of range");
    expect_true(!busy && tone == 2'd0 && !det_en, "detector or tones left on");
  endtask

  // SERIAL FRAMES
  // sdi moves after each falling edge and sdo is read at each rising edge, as in SPI mode 0.
  task automatic frame(input int bits, input logic [31:0] word, output logic [31:0] seen);
    seen = '0;
    @(posedge clk) #(phase_ns);
    for (int k = bits - 1; k >= 0; k--) begin
      sdi = word[k];
      #(half_ns) sclk = 1'b1;
      seen = {seen[30:0], sdo};
      #(half_ns) sclk = 1'b0;
    end
    sdi = 1'b0;
    #(GAP_NS);
  endtask

  task automatic write_reg(input logic [2:0] addr, input logic [11:0] data);
    logic [31:0] seen;
    frame(16, {16'd0, 1'b0, addr, data}, seen);
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [11:0] data);
    logic [31:0] seen;
    frame(16, {16'd0, 1'b1, addr, 12'd0}, seen);
    data = seen[11:0];
  endtask

  task automatic check_reg(input logic [2:0] addr, input logic [11:0] expected, input string what);
    logic [11:0] data;
    read_reg(addr, data);
    note($sformatf("%s %03h", what, data));
    expect_true(data === expected, $sformatf("%s expected %03h", what, expected));
  endtask

  task automatic enter_test_mode();
    tm_en = 1'b1;
    #(GAP_NS);
  endtask

  // Tone level of a Q code, as the run sets it
  function automatic logic [3:0] level_of(input logic [5:0] code);
    logic [5:0] edges [9] = '{6'd2, 6'd9, 6'd16, 6'd23, 6'd29, 6'd36, 6'd43, 6'd50, 6'd58};
    level_of = 4'd0;
    foreach (edges[k]) if (code >= edges[k]) level_of = 4'(k + 1);
  endfunction

  // One decision in test mode at the forced codes; returns the status word
  task automatic test_decision(input logic kind, input logic [4:0] b, input logic [4:0] t,
                               input logic [5:0] c, output logic [11:0] status);
    write_reg(A_CODES, {2'b00, t, b});
    write_reg(A_QCODE, {2'b00, level_of(c), c});
    write_reg(A_DECIDE, {11'd0, kind});
    #(20 * 400);
    read_reg(A_DECIDE, status);
  endtask

  // Codes nearest the target on the probe
  task automatic nearest_codes(output logic [4:0] best_bank, output logic [4:0] best_vtap);
    real best, error;
    best = 1e9;
    for (int b = 0; b < 32; b++)
      for (int t = 0; t < 32; t++) begin
        probe_bank = 5'(b); probe_vtap = 5'(t); #0;
        error = probe.f0_hz() / f_target - 1.0;
        if (error < 0) error = -error;
        if (error < best) begin best = error; best_bank = 5'(b); best_vtap = 5'(t); end
      end
  endtask

  task automatic nearest_qcode(output logic [5:0] best_qcode);
    real best, error;
    best = 1e9;
    for (int c = 0; c < 64; c++) begin
      probe_qcode = 6'(c); #0;
      error = probe.q() / q_target - 1.0;
      if (error < 0) error = -error;
      if (error < best) begin best = error; best_qcode = 6'(c); end
    end
  endtask

  // CASES
  int cycles;
  logic [11:0] data, status;
  logic [4:0] near_bank, near_vtap;
  real scale;
  int hop;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case");
    if (!$value$plusargs("tables=%s", tables)) $fatal(1, "no +tables");
    if (!$value$plusargs("f=%f", f_target)) f_target = 300e6;
    if (!$value$plusargs("q=%f", q_target)) q_target = 10.0;
    if (!$value$plusargs("phase=%d", phase_ns)) phase_ns = 3;
    problems = 0;
    notes = "";

    model.load(tables);
    probe.load(tables);
    model.set_target(f_target, q_target);
    synth.set_hop(1);

    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);

    begin

      // Loop at one corner's tables
      if (case_name == "tune") begin
        tune(RUN_LIMIT, cycles);
        check_tuned(cycles);
      end

      // f0 moves 3% once the coarse frequency search is over, as a low-Q search can leave it
      else if (case_name == "f0_offset") begin
        fork
          begin
            wait (dut.dec_req && dut.dec_is_q);
            model.set_knob("f0_scale", 1.03);
          end
          tune(RUN_LIMIT, cycles);
        join
        check_tuned(cycles);
      end

      // DAC settling stretched to the plan's limit
      else if (case_name == "slow_dac") begin
        if (!$value$plusargs("dac_scale=%f", scale)) $fatal(1, "no +dac_scale");
        model.set_knob("dac_tau_scale", scale);
        note($sformatf("DAC time constant x%.2f", scale));
        tune(RUN_LIMIT, cycles);
        check_tuned(cycles);
      end

      // Synthesizer hops of the given length
      else if (case_name == "hop") begin
        if (!$value$plusargs("hop=%d", hop)) $fatal(1, "no +hop");
        synth.set_hop(hop);
        tune(RUN_LIMIT, cycles);
        if (hop > dut.HOP_LIMIT) check_oor(cycles);
        else check_tuned(cycles);
      end

      else if (case_name == "cmp_stuck_0" || case_name == "cmp_stuck_1") begin
        model.set_knob("cmp_stuck", case_name == "cmp_stuck_1" ? 1.0 : 0.0);
        tune(OOR_LIMIT, cycles);
        check_oor(cycles);
      end

      else if (case_name == "unreachable") begin
        tune(OOR_LIMIT, cycles);
        check_oor(cycles);
      end

      // A second start while busy is ignored and the run goes on
      else if (case_name == "start_mid_run") begin
        fork
          tune(RUN_LIMIT, cycles);
          begin
            repeat (600) @(negedge clk);
            expect_true(busy, "run over before the second start");
            start = 1'b1;
            @(negedge clk) start = 1'b0;
            while (!done && !oor) begin
              @(negedge clk);
              if (!busy && !done && !oor) begin
                expect_true(1'b0, "busy fell before the run ended");
                break;
              end
            end
          end
        join
        check_tuned(cycles);
      end

      // Test mode stops the run and forces its registers, a later start tunes again, and its
      // result is read back at clk/8
      else if (case_name == "tm_mid_run") begin
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (600) @(negedge clk);
        expect_true(busy, "run over before test mode");
        tm_en = 1'b1;
        repeat (4) @(negedge clk);
        expect_true(!busy && !done && !oor, "run not stopped");
        expect_true(bank == 5'd0 && vtap == 5'd16 && qcode == 6'd0 && tone == 2'd0 && !det_en
                    && !samp1 && !samp2 && !share && !cmp_clk,
                    "outputs not at the reset values of the test registers");
        #(GAP_NS);
        check_reg(A_RUN_STATUS, {3'd0, 1'b0, 1'b0, 1'b0, 6'd0} | 12'(dut.run_qcode), "stopped run status");
        tm_en = 1'b0;
        repeat (4) @(negedge clk);
        tune(RUN_LIMIT, cycles);
        check_tuned(cycles);
        data = {2'b00, vtap, bank};
        status = {3'd0, 1'b0, oor, done, qcode};
        enter_test_mode();
        check_reg(A_RUN_CODES, data, "run codes");
        check_reg(A_RUN_STATUS, status, "run status");
        tm_en = 1'b0;
        repeat (4) @(negedge clk);
        expect_true({2'b00, vtap, bank} == data && qcode == status[5:0],
                    "tuned codes not restored after test mode");
      end

      // Registers written and read back at clk/8
      else if (case_name == "readback_clk8") begin
        enter_test_mode();
        write_reg(A_CODES, 12'h2b5);
        write_reg(A_QCODE, 12'h1ea);
        write_reg(A_DETECTOR, 12'h00e);
        write_reg(A_SETTLE, 12'h5c7);
        check_reg(A_CODES, 12'h2b5, "codes");
        check_reg(A_QCODE, 12'h1ea, "qcode");
        check_reg(A_DETECTOR, 12'h00e, "detector");
        check_reg(A_SETTLE, 12'h5c7, "settle");
        expect_true(bank == 5'h15 && vtap == 5'h15 && qcode == 6'h2a && tone_lvl == 4'h7
                    && tone == 2'd2 && att_en && det_en, "outputs do not follow the registers");
        check_reg(A_RUN_CODES, 12'h200, "run codes after reset");
        check_reg(A_RUN_STATUS, 12'h000, "run status after reset");
      end

      // A 17-bit write changes nothing and the next frame is read correctly
      else if (case_name == "frame_17") begin
        enter_test_mode();
        write_reg(A_CODES, 12'h0a3);
        frame(17, {15'd0, 1'b0, A_CODES, 12'h3c5, 1'b1}, data);
        check_reg(A_CODES, 12'h0a3, "after a 17-bit frame");
        write_reg(A_CODES, 12'h15c);
        check_reg(A_CODES, 12'h15c, "next good frame");
      end

      // tm_en falls half way through a write, which is dropped
      else if (case_name == "tm_drop") begin
        enter_test_mode();
        write_reg(A_CODES, 12'h0a3);
        @(posedge clk) #(phase_ns);
        for (int k = 15; k >= 8; k--) begin
          sdi = k == 15 ? 1'b0 : (k == 14 || k == 13 || k == 12) ? 1'b0 : 1'b1;
          #(half_ns) sclk = 1'b1;
          #(half_ns) sclk = 1'b0;
        end
        tm_en = 1'b0;
        #(200);
        tm_en = 1'b1;
        for (int k = 7; k >= 0; k--) begin
          sdi = 1'b1;
          #(half_ns) sclk = 1'b1;
          #(half_ns) sclk = 1'b0;
        end
        #(GAP_NS);
        check_reg(A_CODES, 12'h0a3, "after a dropped frame");
        write_reg(A_CODES, 12'h2f1);
        check_reg(A_CODES, 12'h2f1, "next good frame");
      end

      // Frames at the lowest sclk rate
      else if (case_name == "min_rate") begin
        half_ns = HALF_SLOW_NS;
        enter_test_mode();
        write_reg(A_CODES, 12'h3a5);
        write_reg(A_SETTLE, 12'h28c);
        check_reg(A_CODES, 12'h3a5, "codes");
        check_reg(A_SETTLE, 12'h28c, "settle");
        expect_true(bank == 5'h05 && vtap == 5'h1d, "outputs do not follow the registers");
      end

      // Frequency decisions in test mode at codes 1 to 6% either side of the target
      else if (case_name == "tm_freq_decision") begin
        logic [5:0] q_near;
        real error;
        nearest_qcode(q_near);
        probe_qcode = q_near;
        enter_test_mode();
        write_reg(A_DETECTOR, 12'h000);
        for (int side = 0; side < 2; side++) begin
          logic found;
          found = 1'b0;
          for (int b = 0; b < 32 && !found; b++)
            for (int t = 0; t < 32 && !found; t++) begin
              probe_bank = 5'(b); probe_vtap = 5'(t); #0;
              error = probe.f0_hz() / f_target - 1.0;
              if (side == 0 ? (error > 0.01 && error < 0.06) : (error < -0.01 && error > -0.06)) found = 1'b1;
            end
          expect_true(found, "no codes 1 to 6% from the target");
          if (found) begin
            test_decision(1'b0, probe_bank, probe_vtap, q_near, status);
            note($sformatf("bank %0d vtap %0d qcode %0d f0 %.2f MHz: status %03h",
                           probe_bank, probe_vtap, q_near, model.f0_hz() / 1e6, status));
            expect_true(status[4:0] == {1'b0, 1'b0, 1'b0, 1'b1, side == 0 ? 1'b1 : 1'b0},
                        "decision differs from the model's f0");
          end
        end
      end

      // Q decisions in test mode at the codes nearest the target, Q 15% either side
      else if (case_name == "tm_q_decision") begin
        logic [5:0] q_low, q_high, q_near;

        // The pad loads node A, so the nearest codes are found at a Q code near the target.
        nearest_codes(near_bank, near_vtap);
        probe_bank = near_bank; probe_vtap = near_vtap;
        nearest_qcode(q_near);
        probe_qcode = q_near;
        nearest_codes(near_bank, near_vtap);
        probe_bank = near_bank; probe_vtap = near_vtap;
        q_low = 6'd0; q_high = 6'd63;
        for (int c = 0; c < 64; c++) begin
          probe_qcode = 6'(c); #0;
          if (probe.q() <= 0.85 * q_target) q_low = 6'(c);
        end
        for (int c = 63; c >= 0; c--) begin
          probe_qcode = 6'(c); #0;
          if (probe.q() >= 1.15 * q_target) q_high = 6'(c);
        end
        enter_test_mode();
        write_reg(A_DETECTOR, 12'h000);
        test_decision(1'b1, near_bank, near_vtap, q_low, status);
        note($sformatf("bank %0d vtap %0d f0 %.2f MHz qcode %0d Q %.2f: status %03h",
                       near_bank, near_vtap, model.f0_hz() / 1e6, q_low, model.q(), status));
        expect_true(status[4:0] == 5'b10010, "decision at the low code differs from the model's Q");
        test_decision(1'b1, near_bank, near_vtap, q_high, status);
        note($sformatf("qcode %0d Q %.2f: status %03h", q_high, model.q(), status));
        expect_true(status[4:0] == 5'b10011, "decision at the high code differs from the model's Q");
      end

      else $fatal(1, "unknown case %s", case_name);
    end
    finish_case();
  end

endmodule
