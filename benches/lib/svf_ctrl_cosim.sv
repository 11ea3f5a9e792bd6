// Controller with its clock, reset and start made here, for ngspice's d_cosim.
`timescale 1ns/1ps

module svf_ctrl_cosim #(
  parameter int TONE_SETTLE = 10,
  parameter int Q_LOW_SETTLE = 10,
  parameter int Q_SETTLE = 10,
  parameter int CODE_SETTLE = 8,
  parameter int WARMUP = 25
) (
  input  logic [0:0]  din,   // cmp_out
  output logic [30:0] dout,  // {busy, oor, done, cmp_clk, share, samp2, samp1, det_en, att_en,
                             //  tone_lvl, tone, qcode, vtap, bank}
  output logic [15:0] dtap   // qtap
);

  // The Icarus shim passes only the first 32 bits of a port and loops forever on a change
  // above them, so no output port may be wider than 32 bits.

  // CLOCK, RESET AND START
  // The clock is made inside the co-simulation because ngspice cannot take back an event
  // that it has passed to Icarus: an analog clock sampled by an adc_bridge lost edges
  // whenever the transient rejected a step.
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  always #10 clk = ~clk;
  // The supply ramps up in the first 200 ns (benches/system.py).
  initial begin
    #300 rst_n = 1'b1;
    #100 start = 1'b1;
    #60 start = 1'b0;
  end

  // SYNTHESIZER HANDSHAKE
  // The bench's tone source follows the tone bits at once, so tone_ready answers one clock after
  // each request.
  logic [1:0] tone_seen = 2'd0;
  logic       tone_ready = 1'b0;
  always @(posedge clk) begin
    tone_seen <= dout[17:16];
    tone_ready <= dout[17:16] != tone_seen && dout[17:16] != 2'd0;
  end

  svf_ctrl #(.TONE_SETTLE(TONE_SETTLE), .Q_LOW_SETTLE(Q_LOW_SETTLE), .Q_SETTLE(Q_SETTLE), .CODE_SETTLE(CODE_SETTLE),
             .WARMUP(WARMUP)) ctrl (
    .clk(clk), .rst_n(rst_n), .start(start), .cmp_out(din[0]), .tone_ready(tone_ready),
    .bank(dout[4:0]), .vtap(dout[9:5]), .qcode(dout[15:10]), .tone(dout[17:16]),
    .tone_lvl(dout[21:18]), .att_en(dout[22]), .det_en(dout[23]), .samp1(dout[24]),
    .samp2(dout[25]), .share(dout[26]), .cmp_clk(dout[27]), .done(dout[28]), .oor(dout[29]),
    .busy(dout[30]), .qtap(dtap), .tm_en(1'b0), .sclk(1'b0), .sdi(1'b0), .sdo()
  );

endmodule
