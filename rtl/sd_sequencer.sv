// ------------------------------------------------------------------------------
// sd_sequencer.sv   auto-zero window sequencer
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sd_sequencer #(
  parameter int R  = 3,   // hold reset
  parameter int C1 = 6,   // coarse, positive orientation
  parameter int F  = 5,   // fine, each orientation
  parameter int C2 = 4,   // coarse, negative orientation
  parameter int V  = 3,   // average onto the spare pair, three clocks for the charge sharing to finish
  parameter int L  = 2    // release with SD blanked
) (
  input  logic clk,
  input  logic por,
  input  logic cal,
  output logic run,
  output logic blank,
  output logic bias_pos,
  output logic bias_neg,
  output logic hcal,
  output logic sel_d,
  output logic reset,
  output logic coarse,
  output logic fine,
  output logic spare
);

  // ----------------------------------------------------------------------------
  // phase boundaries in clocks
  // ----------------------------------------------------------------------------
  localparam int END_RESET   = R;
  localparam int END_COARSE1 = END_RESET + C1;
  localparam int END_FINE1   = END_COARSE1 + F;
  localparam int END_COARSE2 = END_FINE1 + C2;
  localparam int END_FINE2   = END_COARSE2 + F;
  localparam int HALF        = END_FINE2 + V;
  localparam int LAST        = 2 * HALF + L - 1;
  localparam int WIDTH       = $clog2(LAST + 1);

  typedef struct packed {
    logic bias_pos;
    logic bias_neg;
    logic hcal;
    logic sel_d;
    logic reset;
    logic coarse;
    logic fine;
    logic spare;
  } phase_t;

  localparam phase_t IDLE = '0;

  logic             pending;
  logic             requested;
  logic             busy;
  logic             hold;
  logic [WIDTH-1:0] step;
  phase_t           phase;

  // ----------------------------------------------------------------------------
  // phase of each step
  // ----------------------------------------------------------------------------
  function automatic phase_t decode(input logic [WIDTH-1:0] at);
    phase_t result;
    int     offset;

    result = IDLE;
    if (at >= 2 * HALF)
      return result;

    offset = (at >= HALF) ? at - HALF : at;
    result.sel_d = (at >= HALF);
    result.hcal  = (at >= HALF);

    if (offset < END_RESET) begin
      result.bias_pos = 1'b1;
      result.spare    = 1'b1;
      result.reset    = 1'b1;
    end else if (offset < END_COARSE1) begin
      result.bias_pos = 1'b1;
      result.spare    = 1'b1;
      result.coarse   = 1'b1;
    end else if (offset < END_FINE1) begin
      result.bias_pos = 1'b1;
      result.spare    = 1'b1;
      result.fine     = 1'b1;
    end else if (offset < END_COARSE2) begin
      result.bias_neg = 1'b1;
      result.coarse   = 1'b1;
    end else if (offset < END_FINE2) begin
      result.bias_neg = 1'b1;
      result.fine     = 1'b1;
    end else begin
      result.spare    = 1'b1;
    end
    return result;
  endfunction

  // ----------------------------------------------------------------------------
  // CAL request
  // ----------------------------------------------------------------------------

  // Held clear through POR and the window, so a CAL edge inside a window is
  // dropped. It falls only after busy has risen, so run does not dip.
  assign hold = por | busy;

  always_ff @(posedge cal or posedge hold)
    if (hold)
      requested <= 1'b0;
    else
      requested <= 1'b1;

  // ----------------------------------------------------------------------------
  // phase counter
  // ----------------------------------------------------------------------------

  // POR leaves a window pending, which is cleared one clock after the window
  // has started, again so that run does not dip.
  always_ff @(posedge clk or posedge por)
    if (por) begin
      pending <= 1'b1;
      busy    <= 1'b0;
      step    <= '0;
      phase   <= IDLE;
    end else if (!busy) begin
      if (pending || requested) begin
        busy  <= 1'b1;
        step  <= '0;
        phase <= decode('0);
      end
    end else begin
      pending <= 1'b0;
      if (step == WIDTH'(LAST)) begin
        busy  <= 1'b0;
        step  <= '0;
        phase <= IDLE;
      end else begin
        step  <= step + 1'b1;
        phase <= decode(step + 1'b1);
      end
    end

  // ----------------------------------------------------------------------------
  // outputs
  // ----------------------------------------------------------------------------

  // The oscillator stays stopped through POR and starts as it falls.
  assign run   = (pending & ~por) | requested | busy;
  assign blank = por | pending | requested | busy;

  assign bias_pos = phase.bias_pos;
  assign bias_neg = phase.bias_neg;
  assign hcal     = phase.hcal;
  assign sel_d    = phase.sel_d;
  assign reset    = phase.reset;
  assign coarse   = phase.coarse;
  assign fine     = phase.fine;
  assign spare    = phase.spare;

endmodule
