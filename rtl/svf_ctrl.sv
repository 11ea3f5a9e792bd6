// Tuning controller of the dansvf filter: magnitude-detection search of bank, vtap and qcode.
`timescale 1ns/1ps

module svf_ctrl #(
  parameter int TONE_SETTLE = 10,        // cycles from a tone change to a sample or compare
  parameter int Q_LOW_SETTLE = 10,       // lower edge window of a Q decision
  parameter int Q_SETTLE = 10,           // its upper edge and centre windows, 3 or more
  parameter int CODE_SETTLE = 8,         // cycles after any bank or vtap change
  parameter int WARMUP = 25,             // cycles from det_en to the first decision
  parameter int HOP_LIMIT = 200,         // cycles a tone request may wait for tone_ready
  parameter logic [5:0] Q_START = 6'd0,  // first Q code, Q 1.7 or less
  parameter int MAX_RESTEPS = 4,         // bank steps one vtap search may take
  // First Q code of tone levels 1 to 15, level 1 in the lowest six bits, 0 for a level not used.
  // Each level is 3 dB lower, so that node A stays near 100 mV at the centre tone along the
  // pad's Q law: level k starts where Q passes 1.7 * 2^((k - 0.5)/2) (qrange, tt, schematic).
  parameter logic [89:0] LEVEL_EDGES = {6'd0, 6'd0, 6'd0, 6'd0, 6'd0, 6'd0,
                                        6'd61, 6'd52, 6'd45, 6'd37, 6'd30, 6'd23, 6'd16, 6'd9, 6'd2}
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

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  wire reset_n = reset_sync[1];

  // COMPARATOR INPUT
  logic [1:0] cmp_sync;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cmp_sync <= 2'b00;
    else          cmp_sync <= {cmp_sync[0], cmp_out};

  // Test mode is not built yet: its inputs are ignored and sdo stays low.
  assign sdo = 1'b0;

  // Q PAD DECODE
  // The pad takes the upper four bits as a one-hot tap of its degeneration strings and the two
  // lower bits as steering (qcode[1:0] directly).
  assign qtap = 16'd1 << qcode[5:2];

  // TONE LEVEL
  always_comb begin
    tone_lvl = 4'd0;
    for (int k = 0; k < 15; k++)
      if (LEVEL_EDGES[6*k +: 6] != 6'd0 && qcode >= LEVEL_EDGES[6*k +: 6]) tone_lvl = 4'(k + 1);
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
  wire [COUNT_BITS-1:0]   settle = dec_is_q ? COUNT_BITS'(Q_LOW_SETTLE) : COUNT_BITS'(TONE_SETTLE);
  wire [COUNT_BITS-1:0]   settle_high = dec_is_q ? COUNT_BITS'(Q_SETTLE) : COUNT_BITS'(TONE_SETTLE);
  logic                   warming;
  logic                   hopping;       // tone requested, tone_ready not seen yet
  logic [COUNT_BITS-1:0]  hop_count;
  logic                   hop_failed;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      dstate <= D_IDLE; dcount <= '0; dec_done <= 1'b0; dec_result <= 1'b0;
      hopping <= 1'b0; hop_count <= '0; hop_failed <= 1'b0;
      tone <= TONE_OFF; att_en <= 1'b0; samp1 <= 1'b0; samp2 <= 1'b0;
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
            dcount <= (codes_moved && CODE_SETTLE > settle) ? COUNT_BITS'(CODE_SETTLE - 1)
                                                            : COUNT_BITS'(settle - 1);
            tone <= TONE_LOW; att_en <= 1'b0; samp1 <= 1'b1; samp2 <= 1'b0; share <= 1'b0;
            hopping <= 1'b1; hop_count <= COUNT_BITS'(HOP_LIMIT - 1);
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
            samp1 <= 1'b0; tone <= TONE_HIGH; dstate <= D_HIGH;
            hopping <= 1'b1; hop_count <= COUNT_BITS'(HOP_LIMIT - 1);
            dcount <= COUNT_BITS'(settle_high - 1);
            samp2 <= dec_is_q;
          end else dcount <= dcount - 1'b1;
        D_HIGH:
          if (dcount == 0) begin
            if (dec_is_q) begin
              samp2 <= 1'b0; share <= 1'b1; tone <= TONE_MID; att_en <= 1'b1;
              hopping <= 1'b1; hop_count <= COUNT_BITS'(HOP_LIMIT - 1);
              dstate <= D_MID; dcount <= COUNT_BITS'(Q_SETTLE - 1);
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
            if (dcount == COUNT_BITS'(Q_SETTLE - 3)) share <= 1'b0;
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
      if (!busy) begin
        hopping <= 1'b0; hop_failed <= 1'b0;
        tone <= TONE_OFF; att_en <= 1'b0; samp1 <= 1'b0; samp2 <= 1'b0;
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
  logic         run_oor;
  logic [5:0]   q_floor;                 // highest Q code found too low
  logic         q_floor_valid;
  logic [5:0]   q_ceiling;               // lowest Q code found high enough

  assign busy = (state != S_IDLE) && (state != S_END);

  // FINE Q BOUNDS AFTER A DECISION
  wire [5:0] fine_floor = dec_result ? q_floor : qcode;
  wire [5:0] fine_ceiling = dec_result ? qcode : q_ceiling;
  assign det_en = busy;
  assign warming = state == S_WARMUP;

  // A decision is requested once and its result taken when dec_done pulses.
  task automatic ask(input logic is_q);
    dec_req <= 1'b1; dec_is_q <= is_q; waiting <= 1'b1;
  endtask

  // A vtap search that runs off one end steps bank once and searches vtap from scratch.
  task automatic step_bank(input logic up);
    if ((up && bank == 5'd31) || (!up && bank == 5'd0) || resteps == 3'(MAX_RESTEPS)) begin
      run_oor <= 1'b1; state <= S_END;
    end else begin
      bank <= up ? bank + 1'b1 : bank - 1'b1; resteps <= resteps + 1'b1; state <= S_VTAP_START;
    end
  endtask

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= S_IDLE; phase <= P_COARSE; bit_index <= 3'd4; resteps <= '0; warm_count <= '0;
      bank <= 5'd0; vtap <= 5'd16; qcode <= Q_START; dec_req <= 1'b0; dec_is_q <= 1'b0;
      waiting <= 1'b0; codes_moved <= 1'b0; track_first <= 1'b0; track_up <= 1'b0;
      done <= 1'b0; run_oor <= 1'b0; q_floor <= '0; q_floor_valid <= 1'b0; q_ceiling <= '0;
    end else begin
      if (dec_req && dstate == D_IDLE) begin
        dec_req <= 1'b0;
        codes_moved <= 1'b0;
      end

      if (dec_done && hop_failed) begin
        run_oor <= 1'b1; state <= S_END; waiting <= 1'b0;
      end else case (state)
        S_IDLE:
          if (start) begin
            state <= S_WARMUP; phase <= P_COARSE; bit_index <= 3'd4; resteps <= '0;
            warm_count <= 10'(WARMUP - 1);
            bank <= 5'd0; vtap <= 5'd16; qcode <= Q_START; done <= 1'b0; run_oor <= 1'b0;
            codes_moved <= 1'b1; q_floor_valid <= 1'b0;
          end

        // DETECTOR WARM-UP
        S_WARMUP:
          if (warm_count == 0) state <= S_BANK_TRY;
          else warm_count <= warm_count - 1'b1;

        // COARSE FREQUENCY, BANK
        S_BANK_TRY: begin
          bank[bit_index] <= 1'b1; codes_moved <= 1'b1;
          ask(1'b0); state <= S_BANK_WAIT;
        end
        S_BANK_WAIT:
          if (dec_done) begin
            waiting <= 1'b0;
            if (!dec_result) begin bank[bit_index] <= 1'b0; codes_moved <= 1'b1; end
            if (bit_index == 0) begin state <= S_VTAP_START; resteps <= '0; end
            else begin bit_index <= bit_index - 1'b1; state <= S_BANK_TRY; end
          end

        // VTAP BINARY SEARCH
        S_VTAP_START: begin
          vtap <= 5'd0; bit_index <= 3'd4; codes_moved <= 1'b1; state <= S_VTAP_TRY;
        end
        S_VTAP_TRY: begin
          vtap[bit_index] <= 1'b1; codes_moved <= 1'b1;
          ask(1'b0); state <= S_VTAP_WAIT;
        end
        S_VTAP_WAIT:
          if (dec_done) begin
            waiting <= 1'b0;
            if (!dec_result) begin vtap[bit_index] <= 1'b0; codes_moved <= 1'b1; end
            if (bit_index == 0) begin
              if (!dec_result && vtap == 5'd1) state <= S_VTAP_EDGE;
              else if (dec_result && vtap == 5'd31) step_bank(1'b1);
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
              if (dec_result && vtap == 5'd31) step_bank(1'b1);
              else if (!dec_result && vtap == 5'd0) step_bank(1'b0);
              else begin
                vtap <= dec_result ? vtap + 1'b1 : vtap - 1'b1; codes_moved <= 1'b1;
              end
            end else begin
              if (track_up) begin vtap <= vtap - 1'b1; codes_moved <= 1'b1; end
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
              q_ceiling <= qcode;
              if (q_floor_valid && qcode - q_floor > 6'd1) begin
                qcode <= q_floor + ((qcode - q_floor) >> 1); phase <= P_FINE_F;
              end else phase <= P_FINAL;
              state <= S_TRACK_START;
            end else if (qcode == 6'd63) begin
              run_oor <= 1'b1; state <= S_END;
            end else begin
              q_floor <= qcode; q_floor_valid <= 1'b1;
              qcode <= (qcode > 6'd55) ? 6'd63 : qcode + 6'd8;
              state <= S_TRACK_START;
            end
          end

        // FINE Q, BINARY BETWEEN THE COARSE BOUNDS
        // f0 is tracked once, at the first fine code, and again at the result.
        S_FINE_Q:
          if (!waiting) ask(1'b1);
          else if (dec_done) begin
            waiting <= 1'b0; q_floor <= fine_floor; q_ceiling <= fine_ceiling;
            if (fine_ceiling - fine_floor > 6'd1) qcode <= fine_floor + ((fine_ceiling - fine_floor) >> 1);
            else begin
              qcode <= fine_ceiling; phase <= P_FINAL; state <= S_TRACK_START;
            end
          end

        // LAST Q CHECK AT THE FINAL CODE AND ONE BELOW
        S_LAST_Q:
          if (!waiting) ask(1'b1);
          else if (dec_done) begin
            waiting <= 1'b0;
            if (!dec_result) begin
              if (qcode == 6'd63) run_oor <= 1'b1;
              else qcode <= qcode + 1'b1;
              state <= S_END;
            end else if (qcode == Q_START) state <= S_END;
            else begin
              qcode <= qcode - 1'b1; state <= S_LAST_BELOW;
            end
          end
        S_LAST_BELOW:
          if (!waiting) ask(1'b1);
          else if (dec_done) begin
            waiting <= 1'b0;
            if (!dec_result) qcode <= qcode + 1'b1;
            state <= S_END;
          end

        S_END: begin
          done <= !run_oor;
          if (start) state <= S_IDLE;
        end
        default: state <= S_IDLE;
      endcase
    end
  end

  assign oor = run_oor && state == S_END;

endmodule
