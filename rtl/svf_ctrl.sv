// Tuning controller of the dansvf filter: magnitude-detection search of bank, vtap and qcode.
`timescale 1ns/1ps

module svf_ctrl #(
  parameter int TONE_SETTLE = 10,        // cycles from a tone change to a sample or compare
  parameter int Q_LOW_SETTLE = 10,       // lower edge window of a Q decision
  parameter int Q_SETTLE = 10,           // its upper edge and centre windows, 4 or more
  parameter int CODE_SETTLE = 8,         // cycles after any bank or vtap change
  parameter int WARMUP = 25,             // cycles from det_en to the first decision
  parameter int HOP_LIMIT = 200,         // cycles a tone request may wait for tone_ready
  parameter logic [5:0] Q_START = 6'd0,  // first Q code, Q 1.7 or less
  parameter int MAX_RESTEPS = 4,         // bank steps one vtap search may take
  parameter int IDLE_LIMIT = 32,         // cycles without an sclk edge that end a serial frame
  // First Q code of tone levels 1 to 15, level 1 in the lowest six bits, 0 for a level not used.
  // Each level is 3 dB lower, so that node A stays near 100 mV at the centre tone along the
  // pad's Q law: level k starts where Q passes 1.7 * 2^((k - 0.5)/2) (qrange, tt, extracted core).
  parameter logic [89:0] LEVEL_EDGES = {6'd0, 6'd0, 6'd0, 6'd0, 6'd0, 6'd0,
                                        6'd58, 6'd50, 6'd43, 6'd36, 6'd29, 6'd23, 6'd16, 6'd9, 6'd2}
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  output logic [4:0] bank,
  output logic [4:0] vtap,
  output logic [5:0] qcode,
  output logic [15:0] qtap,              // Q pad tap, one-hot at qcode[5:2]
  output logic [1:0] tone,
  input  logic       tone_ready,         // synthesizer: one-cycle pulse once the requested tone is present
  output logic [3:0] tone_lvl,
  output logic       att_en,
  output logic       det_en,
  output logic       samp1,
  output logic       samp2,
  output logic       share,
  output logic       cmp_clk,
  input  logic       cmp_out,
  output logic       done,
  output logic       oor,
  output logic       busy,
  input  logic       tm_en,
  input  logic       sclk,
  input  logic       sdi,
  output logic       sdo
);

  localparam logic [1:0] TONE_OFF = 2'd0, TONE_LOW = 2'd1, TONE_MID = 2'd2, TONE_HIGH = 2'd3;
  localparam int COUNT_BITS = 8;

  // Serial register addresses
  localparam logic [2:0] A_CODES = 3'd0, A_QCODE = 3'd1, A_DETECTOR = 3'd2, A_SETTLE = 3'd3,
                         A_DECIDE = 3'd4, A_RUN_CODES = 3'd5, A_RUN_STATUS = 3'd6;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  wire reset_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  logic [1:0] cmp_sync, tm_sync, sclk_sync, sdi_sync;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cmp_sync <= 2'b00; tm_sync <= 2'b00; sclk_sync <= 2'b00; sdi_sync <= 2'b00;
    end else begin
      cmp_sync <= {cmp_sync[0], cmp_out};
      tm_sync <= {tm_sync[0], tm_en};
      sclk_sync <= {sclk_sync[0], sclk};
      sdi_sync <= {sdi_sync[0], sdi};
    end

  wire  tm_on = tm_sync[1];
  logic tm_was;
  wire  mode_change = tm_on != tm_was;

  // SERIAL PORT
  // Bits are taken at each synchronised rising edge of sclk, and sdo moves on the clock after it,
  // a full sclk period ahead of the tester's next sampling edge. A frame ends when sclk has no
  // edge for IDLE_LIMIT cycles, and only then is a write of exactly 16 bits applied.
  logic                  sclk_last;
  logic [4:0]            bit_count;      // saturates at 31
  logic [5:0]            idle_count;
  logic [15:0]           frame;
  logic [11:0]           read_shift;
  logic                  read_frame;
  logic                  tm_write;
  logic [2:0]            tm_addr;
  logic [11:0]           tm_data;
  logic [11:0]           read_word;

  wire        sclk_rise = tm_on && sclk_sync[1] && !sclk_last;
  wire        sclk_fall = tm_on && !sclk_sync[1] && sclk_last;
  wire [15:0] frame_next = {frame[14:0], sdi_sync[1]};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sclk_last <= 1'b0; bit_count <= '0; idle_count <= '0; frame <= '0; read_shift <= '0;
      read_frame <= 1'b0; tm_write <= 1'b0; tm_addr <= '0; tm_data <= '0; sdo <= 1'b0;
    end else begin
      sclk_last <= sclk_sync[1];
      tm_write <= 1'b0;
      if (!tm_on) begin
        bit_count <= '0; idle_count <= '0; read_frame <= 1'b0; sdo <= 1'b0;
      end else if (sclk_rise) begin
        frame <= frame_next; idle_count <= '0;
        if (bit_count != 5'd31) bit_count <= bit_count + 1'b1;
        if (bit_count == 5'd3) begin
          read_frame <= frame_next[3];
          read_shift <= read_word;
          sdo <= frame_next[3] & read_word[11];
        end else if (bit_count >= 5'd4 && bit_count <= 5'd14) begin
          sdo <= read_frame & read_shift[10];
          read_shift <= read_shift << 1;
        end else sdo <= 1'b0;
      end else if (sclk_fall) idle_count <= '0;
      else if (idle_count != 6'(IDLE_LIMIT)) begin
        idle_count <= idle_count + 1'b1;
        if (idle_count == 6'(IDLE_LIMIT - 1)) begin
          tm_write <= bit_count == 5'd16 && !frame[15];
          tm_addr <= frame[14:12]; tm_data <= frame[11:0];
          bit_count <= '0; read_frame <= 1'b0; sdo <= 1'b0;
        end
      end
    end
  end

  // TEST REGISTERS
  logic [4:0] tm_bank, tm_vtap;
  logic [5:0] tm_qcode;
  logic [3:0] tm_tone_lvl;
  logic [1:0] tm_tone;
  logic       tm_att_en, tm_det_en;
  logic [5:0] tm_tone_settle, tm_code_settle;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tm_bank <= 5'd0; tm_vtap <= 5'd16; tm_qcode <= 6'd0; tm_tone_lvl <= 4'd0; tm_tone <= TONE_OFF;
      tm_att_en <= 1'b0; tm_det_en <= 1'b0;
      tm_tone_settle <= 6'(TONE_SETTLE); tm_code_settle <= 6'(CODE_SETTLE);
    end else if (tm_write)
      case (tm_addr)
        A_CODES:    begin tm_bank <= tm_data[4:0]; tm_vtap <= tm_data[9:5]; end
        A_QCODE:    begin tm_qcode <= tm_data[5:0]; tm_tone_lvl <= tm_data[9:6]; end
        A_DETECTOR: begin tm_tone <= tm_data[1:0]; tm_att_en <= tm_data[2]; tm_det_en <= tm_data[3]; end
        A_SETTLE:   begin tm_tone_settle <= tm_data[5:0]; tm_code_settle <= tm_data[11:6]; end
        default: ;
      endcase

  // The centre window opens share two cycles in, so a test window is never shorter than four.
  wire [COUNT_BITS-1:0] tm_window = (tm_tone_settle < 6'd4) ? COUNT_BITS'(4) : COUNT_BITS'(tm_tone_settle);

  // TEST DECISION
  typedef enum logic [1:0] {T_IDLE, T_WARM, T_DECIDE} tstate_t;
  tstate_t    tm_state;
  logic       tm_kind;                   // 0 frequency, 1 Q
  logic       tm_decision, tm_valid, tm_timeout;
  wire        tm_busy = tm_state != T_IDLE;

  // RUN STATE SEEN BY THE PORT
  logic [4:0] run_bank, run_vtap;
  logic [5:0] run_qcode;
  logic       run_busy, run_oor;

  wire [2:0] read_addr = frame_next[2:0];

  always_comb
    case (read_addr)
      A_CODES:      read_word = {2'b00, tm_vtap, tm_bank};
      A_QCODE:      read_word = {2'b00, tm_tone_lvl, tm_qcode};
      A_DETECTOR:   read_word = {8'd0, tm_det_en, tm_att_en, tm_tone};
      A_SETTLE:     read_word = {tm_code_settle, tm_tone_settle};
      A_DECIDE:     read_word = {7'd0, tm_kind, tm_timeout, tm_busy, tm_valid, tm_decision};
      A_RUN_CODES:  read_word = {2'b00, run_vtap, run_bank};
      A_RUN_STATUS: read_word = {3'd0, run_busy, oor, done, run_qcode};
      default:      read_word = 12'd0;
    endcase

  // OUTPUT SELECTION
  logic [1:0] dec_tone;
  logic       dec_att_en;
  logic [3:0] run_tone_lvl;
  wire        forced = tm_on && !tm_busy;

  assign bank = tm_on ? tm_bank : run_bank;
  assign vtap = tm_on ? tm_vtap : run_vtap;
  assign qcode = tm_on ? tm_qcode : run_qcode;
  assign tone_lvl = tm_on ? tm_tone_lvl : run_tone_lvl;
  assign tone = forced ? tm_tone : dec_tone;
  assign att_en = forced ? tm_att_en : dec_att_en;
  assign det_en = tm_on ? (tm_det_en || tm_busy) : run_busy;
  assign busy = run_busy || tm_busy;

  // Q PAD DECODE
  // The pad takes the upper four bits as a one-hot tap of its degeneration strings and the two
  // lower bits as steering (qcode[1:0] directly).
  assign qtap = 16'd1 << qcode[5:2];

  // TONE LEVEL
  always_comb begin
    run_tone_lvl = 4'd0;
    for (int k = 0; k < 15; k++)
      if (LEVEL_EDGES[6*k +: 6] != 6'd0 && run_qcode >= LEVEL_EDGES[6*k +: 6]) run_tone_lvl = 4'(k + 1);
  end

  // DECISION SEQUENCER
  // A frequency decision stores the lower edge and compares the upper edge, both unattenuated,
  // because far from the target their difference is only a few mV at the fast corner.
  // A Q decision stores both edges unattenuated on the two halves, shares them and compares
  // the attenuated centre with their mean.
  typedef enum logic [2:0] {D_IDLE, D_LOW, D_HIGH, D_MID, D_STROBE, D_READ} dstate_t;
  dstate_t                dstate;
  logic [COUNT_BITS-1:0]  dcount;
  logic                   dec_req, dec_is_q, dec_done, dec_result, codes_moved;
  logic                   warming;
  logic                   hopping;       // tone requested, tone_ready not seen yet
  logic [COUNT_BITS-1:0]  hop_count;
  logic                   hop_failed;

  // Window lengths, from the parameters in a run and from the test registers in test mode
  wire [COUNT_BITS-1:0] settle = tm_on ? tm_window
                                       : dec_is_q ? COUNT_BITS'(Q_LOW_SETTLE) : COUNT_BITS'(TONE_SETTLE);
  wire [COUNT_BITS-1:0] settle_high = tm_on ? tm_window
                                            : dec_is_q ? COUNT_BITS'(Q_SETTLE) : COUNT_BITS'(TONE_SETTLE);
  wire [COUNT_BITS-1:0] settle_mid = tm_on ? tm_window : COUNT_BITS'(Q_SETTLE);
  wire [COUNT_BITS-1:0] code_settle = tm_on ? COUNT_BITS'(tm_code_settle) : COUNT_BITS'(CODE_SETTLE);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      dstate <= D_IDLE; dcount <= '0; dec_done <= 1'b0; dec_result <= 1'b0;
      hopping <= 1'b0; hop_count <= '0; hop_failed <= 1'b0;
      dec_tone <= TONE_OFF; dec_att_en <= 1'b0; samp1 <= 1'b0; samp2 <= 1'b0;
      share <= 1'b0; cmp_clk <= 1'b0;
    end else begin
      dec_done <= 1'b0;
      case (dstate)
        // The lower edge tone starts with a bank or vtap change, so its window also serves as
        // the code settle count and is stretched only when that count is the longer.
        // Both store halves track vdet through the warm-up, so the first samples do not have to
        // charge them up from 0 V through the sampling switches.
        // A Q decision may follow an attenuated centre tone, so vdet must double in its lower edge
        // window.
        // Its later windows start near their final level once f0 is tracked, and any residual
        // of a window that ends in a compare shrinks the difference without changing its sign.
        D_IDLE:
          if (dec_req) begin
            dstate <= D_LOW;
            dcount <= (codes_moved && code_settle > settle) ? code_settle - 1'b1 : settle - 1'b1;
            dec_tone <= TONE_LOW; dec_att_en <= 1'b0; samp1 <= 1'b1; samp2 <= 1'b0; share <= 1'b0;
            hopping <= 1'b1; hop_count <= COUNT_BITS'(HOP_LIMIT);
          end else if (warming) begin
            samp1 <= 1'b1; samp2 <= 1'b1;
          end
        // TONE HOP
        // Each window counts from the synthesizer's tone_ready, not from the request, and a hop
        // longer than HOP_LIMIT abandons the decision, which ends the run out of range.
        D_LOW, D_HIGH, D_MID:
          if (hopping) begin
            if (tone_ready) hopping <= 1'b0;
            else if (hop_count == 0) begin
              hopping <= 1'b0; hop_failed <= 1'b1; dec_done <= 1'b1; dstate <= D_IDLE;
            end else hop_count <= hop_count - 1'b1;
          end else case (dstate)
        D_LOW:
          if (dcount == 0) begin
            samp1 <= 1'b0; dec_tone <= TONE_HIGH; dstate <= D_HIGH;
            hopping <= 1'b1; hop_count <= COUNT_BITS'(HOP_LIMIT);
            dcount <= settle_high - 1'b1;
            samp2 <= dec_is_q;
          end else dcount <= dcount - 1'b1;
        D_HIGH:
          if (dcount == 0) begin
            if (dec_is_q) begin
              samp2 <= 1'b0; share <= 1'b1; dec_tone <= TONE_MID; dec_att_en <= 1'b1;
              hopping <= 1'b1; hop_count <= COUNT_BITS'(HOP_LIMIT);
              dstate <= D_MID; dcount <= settle_mid - 1'b1;
            end else begin
              cmp_clk <= 1'b1; dstate <= D_STROBE;
            end
          end else dcount <= dcount - 1'b1;
        // Share opens again before the compare, so that vstore is one half as in a
        // frequency decision and the comparator's kickback sees the same capacitance.
        D_MID:
          if (dcount == 0) begin
            cmp_clk <= 1'b1; dstate <= D_STROBE;
          end else begin
            if (dcount == settle_mid - COUNT_BITS'(3)) share <= 1'b0;
            dcount <= dcount - 1'b1;
          end
        default: ;
        endcase
        D_STROBE: begin
          cmp_clk <= 1'b0; dstate <= D_READ; dcount <= COUNT_BITS'(1);
        end
        // The SR latch holds the decision while the StrongARM resets; the two-flop
        // synchroniser passes it on two cycles after the strobe falls.
        D_READ:
          if (dcount == 0) begin
            dec_result <= cmp_sync[1]; dec_done <= 1'b1; share <= 1'b0; dstate <= D_IDLE;
          end else dcount <= dcount - 1'b1;
        default: dstate <= D_IDLE;
      endcase

      // A change of mode abandons a decision in flight.
      if (mode_change || (!run_busy && !tm_busy)) begin
        dstate <= D_IDLE; dec_done <= 1'b0; hopping <= 1'b0; hop_failed <= 1'b0;
        dec_tone <= TONE_OFF; dec_att_en <= 1'b0; samp1 <= 1'b0; samp2 <= 1'b0;
        share <= 1'b0; cmp_clk <= 1'b0;
      end
    end
  end

  // RUN SEQUENCER
  typedef enum logic [3:0] {
    S_IDLE, S_WARMUP, S_BANK_TRY, S_BANK_WAIT, S_VTAP_START, S_VTAP_TRY, S_VTAP_WAIT,
    S_VTAP_EDGE, S_TRACK_START, S_TRACK, S_AFTER_VTAP, S_COARSE_Q, S_FINE_Q, S_LAST_Q,
    S_LAST_BELOW, S_END
  } state_t;
  typedef enum logic [1:0] {P_COARSE, P_FINE_F, P_FINE_Q, P_FINAL} phase_t;

  state_t       state;
  phase_t       phase;
  logic [2:0]   bit_index;
  logic [2:0]   resteps;
  logic [9:0]   warm_count;
  logic         waiting;
  logic         track_first;             // next tracking decision is the one at the present code
  logic         track_up;                // tracking moves vtap up (f0 high)
  logic [5:0]   q_floor;                 // highest Q code found too low
  logic         q_floor_valid;
  logic [5:0]   q_ceiling;               // lowest Q code found high enough

  assign run_busy = (state != S_IDLE) && (state != S_END);

  // FINE Q BOUNDS AFTER A DECISION
  wire [5:0] fine_floor = dec_result ? q_floor : run_qcode;
  wire [5:0] fine_ceiling = dec_result ? run_qcode : q_ceiling;
  assign warming = state == S_WARMUP || tm_state == T_WARM;

  // A decision is requested once and its result taken when dec_done pulses.
  task automatic ask(input logic is_q);
    dec_req <= 1'b1; dec_is_q <= is_q; waiting <= 1'b1;
  endtask

  // A vtap search that runs off one end steps bank once and searches vtap from scratch.
  task automatic step_bank(input logic up);
    if ((up && run_bank == 5'd31) || (!up && run_bank == 5'd0) || resteps == 3'(MAX_RESTEPS)) begin
      run_oor <= 1'b1; state <= S_END;
    end else begin
      run_bank <= up ? run_bank + 1'b1 : run_bank - 1'b1; resteps <= resteps + 1'b1;
      state <= S_VTAP_START;
    end
  endtask

  task automatic begin_run();
    state <= S_WARMUP; phase <= P_COARSE; bit_index <= 3'd4; resteps <= '0;
    warm_count <= 10'(WARMUP - 1);
    run_bank <= 5'd0; run_vtap <= 5'd16; run_qcode <= Q_START; run_oor <= 1'b0;
    codes_moved <= 1'b1; q_floor_valid <= 1'b0;
  endtask

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= S_IDLE; phase <= P_COARSE; bit_index <= 3'd4; resteps <= '0; warm_count <= '0;
      run_bank <= 5'd0; run_vtap <= 5'd16; run_qcode <= Q_START; dec_req <= 1'b0; dec_is_q <= 1'b0;
      waiting <= 1'b0; codes_moved <= 1'b0; track_first <= 1'b0; track_up <= 1'b0;
      run_oor <= 1'b0; q_floor <= '0; q_floor_valid <= 1'b0; q_ceiling <= '0;
      tm_was <= 1'b0; tm_state <= T_IDLE; tm_kind <= 1'b0; tm_decision <= 1'b0; tm_valid <= 1'b0;
      tm_timeout <= 1'b0;
    end else begin
      tm_was <= tm_on;
      if (dec_req && dstate == D_IDLE) begin
        dec_req <= 1'b0;
        codes_moved <= 1'b0;
      end

      // MODE CHANGE
      // Test mode stops a run in progress and keeps the result of a finished one for read-back.
      if (mode_change) begin
        if (run_busy) begin
          state <= S_IDLE; run_oor <= 1'b0;
        end
        dec_req <= 1'b0; waiting <= 1'b0; tm_state <= T_IDLE;

      // TEST DECISION
      // A request waits the warm-up with both halves tracking, then runs one whole decision at
      // the forced codes.
      end else if (tm_on) begin
        case (tm_state)
          T_IDLE:
            if (tm_write && tm_addr == A_DECIDE) begin
              tm_state <= T_WARM; tm_kind <= tm_data[0]; tm_valid <= 1'b0; tm_timeout <= 1'b0;
              warm_count <= 10'(WARMUP - 1);
            end
          T_WARM:
            if (warm_count == 0) begin
              dec_req <= 1'b1; dec_is_q <= tm_kind; codes_moved <= 1'b1; tm_state <= T_DECIDE;
            end else warm_count <= warm_count - 1'b1;
          T_DECIDE:
            if (dec_done) begin
              tm_decision <= dec_result && !hop_failed; tm_timeout <= hop_failed; tm_valid <= 1'b1;
              tm_state <= T_IDLE;
            end
          default: tm_state <= T_IDLE;
        endcase

      end else if (dec_done && hop_failed) begin
        run_oor <= 1'b1; state <= S_END; waiting <= 1'b0;
      end else case (state)
        S_IDLE:
          if (start) begin_run();

        // DETECTOR WARM-UP
        S_WARMUP:
          if (warm_count == 0) state <= S_BANK_TRY;
          else warm_count <= warm_count - 1'b1;

        // COARSE FREQUENCY, BANK
        S_BANK_TRY: begin
          run_bank[bit_index] <= 1'b1; codes_moved <= 1'b1;
          ask(1'b0); state <= S_BANK_WAIT;
        end
        S_BANK_WAIT:
          if (dec_done) begin
            waiting <= 1'b0;
            if (!dec_result) begin run_bank[bit_index] <= 1'b0; codes_moved <= 1'b1; end
            if (bit_index == 0) begin state <= S_VTAP_START; resteps <= '0; end
            else begin bit_index <= bit_index - 1'b1; state <= S_BANK_TRY; end
          end

        // VTAP BINARY SEARCH
        S_VTAP_START: begin
          run_vtap <= 5'd0; bit_index <= 3'd4; codes_moved <= 1'b1; state <= S_VTAP_TRY;
        end
        S_VTAP_TRY: begin
          run_vtap[bit_index] <= 1'b1; codes_moved <= 1'b1;
          ask(1'b0); state <= S_VTAP_WAIT;
        end
        S_VTAP_WAIT:
          if (dec_done) begin
            waiting <= 1'b0;
            if (!dec_result) begin run_vtap[bit_index] <= 1'b0; codes_moved <= 1'b1; end
            if (bit_index == 0) begin
              if (!dec_result && run_vtap == 5'd1) state <= S_VTAP_EDGE;
              else if (dec_result && run_vtap == 5'd31) step_bank(1'b1);
              else state <= S_AFTER_VTAP;
            end else begin
              bit_index <= bit_index - 1'b1; state <= S_VTAP_TRY;
            end
          end
        // At the bottom tap the last trial was tap 1, so tap 0 itself is decided here.
        S_VTAP_EDGE:
          if (!waiting) ask(1'b0);
          else if (dec_done) begin
            waiting <= 1'b0;
            if (!dec_result) step_bank(1'b0);
            else state <= S_AFTER_VTAP;
          end

        // VTAP TRACKING
        // Later searches start at the present tap and move one tap a decision while f0 stays
        // on the same side. The result is the highest tap at which f0 is still high, as in
        // the binary search.
        S_TRACK_START: begin
          track_first <= 1'b1; state <= S_TRACK;
        end
        S_TRACK:
          if (!waiting) ask(1'b0);
          else if (dec_done) begin
            waiting <= 1'b0; track_first <= 1'b0; track_up <= dec_result;
            if (track_first || dec_result == track_up) begin
              if (dec_result && run_vtap == 5'd31) step_bank(1'b1);
              else if (!dec_result && run_vtap == 5'd0) step_bank(1'b0);
              else begin
                run_vtap <= dec_result ? run_vtap + 1'b1 : run_vtap - 1'b1; codes_moved <= 1'b1;
              end
            end else begin
              if (track_up) begin run_vtap <= run_vtap - 1'b1; codes_moved <= 1'b1; end
              state <= S_AFTER_VTAP;
            end
          end

        S_AFTER_VTAP: begin
          resteps <= '0;
          case (phase)
            P_COARSE: state <= S_COARSE_Q;
            P_FINE_F: state <= S_FINE_Q;
            P_FINE_Q: state <= S_FINE_Q;
            P_FINAL:  state <= S_LAST_Q;
          endcase
        end

        // COARSE Q, STEPS OF 8
        // A first code already high enough needs no fine search.
        S_COARSE_Q:
          if (!waiting) ask(1'b1);
          else if (dec_done) begin
            waiting <= 1'b0;
            if (dec_result) begin
              q_ceiling <= run_qcode;
              if (q_floor_valid && run_qcode - q_floor > 6'd1) begin
                run_qcode <= q_floor + ((run_qcode - q_floor) >> 1); phase <= P_FINE_F;
              end else phase <= P_FINAL;
              state <= S_TRACK_START;
            end else if (run_qcode == 6'd63) begin
              run_oor <= 1'b1; state <= S_END;
            end else begin
              q_floor <= run_qcode; q_floor_valid <= 1'b1;
              run_qcode <= (run_qcode > 6'd55) ? 6'd63 : run_qcode + 6'd8;
              state <= S_TRACK_START;
            end
          end

        // FINE Q, BINARY BETWEEN THE COARSE BOUNDS
        // f0 is tracked once, at the first fine code, and again at the result.
        S_FINE_Q:
          if (!waiting) ask(1'b1);
          else if (dec_done) begin
            waiting <= 1'b0; q_floor <= fine_floor; q_ceiling <= fine_ceiling;
            if (fine_ceiling - fine_floor > 6'd1) run_qcode <= fine_floor + ((fine_ceiling - fine_floor) >> 1);
            else begin
              run_qcode <= fine_ceiling; phase <= P_FINAL; state <= S_TRACK_START;
            end
          end

        // LAST Q CHECK AT THE FINAL CODE AND ONE BELOW
        S_LAST_Q:
          if (!waiting) ask(1'b1);
          else if (dec_done) begin
            waiting <= 1'b0;
            if (!dec_result) begin
              if (run_qcode == 6'd63) run_oor <= 1'b1;
              else run_qcode <= run_qcode + 1'b1;
              state <= S_END;
            end else if (run_qcode == Q_START) state <= S_END;
            else begin
              run_qcode <= run_qcode - 1'b1; state <= S_LAST_BELOW;
            end
          end
        S_LAST_BELOW:
          if (!waiting) ask(1'b1);
          else if (dec_done) begin
            waiting <= 1'b0;
            if (!dec_result) run_qcode <= run_qcode + 1'b1;
            state <= S_END;
          end

        // A start after a finished run begins the next one at once, so a one-cycle pulse is enough.
        S_END:
          if (start) begin_run();
        default: state <= S_IDLE;
      endcase
    end
  end

  assign done = !run_oor && state == S_END;
  assign oor = run_oor && state == S_END;

endmodule
