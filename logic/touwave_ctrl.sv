// Mode sequencer of the Touwave LNA. Two asynchronous requests from the
// receiver pass through two-flop synchronisers, and the registered outputs
// drive the core's enable, low_gain and fast_settle pins. A wake-up holds
// fast_settle for FAST cycles and raises ready WAIT cycles later, a gain change
// clears ready for SETTLE cycles, and enable stays low for at least OFF cycles
// after it falls or after reset, so the core is always fully reset before it
// wakes again.
//
// The parameters are cycles of the 62.4 MHz clock (16.03 ns), set from the
// wake-up and gain-switching records of the extracted core:
// FAST   19: 304.5 ns, the first whole cycle past the 300 ns of fast_settle
//            that every wake-up run holds.
// WAIT   27: ready 46 cycles (737.2 ns) after enable rises, 32 % past the
//            slowest wake-up of both modes from a full and a one-clock off
//            at every corner (0.5572 us, ss_hot, high gain, full off) and
//            26 % past the slowest of 30 mismatch samples there (0.5841 us).
// SETTLE  1: ready low for 16.03 ns after low_gain changes, 5.9 times the
//            slowest gain switching (2.72 ns, ss_cold).
// OFF     1: 16.03 ns, twice the least enable-low time after which no swept
//            off wakes slower than the slowest full off (8 ns at ss_hot).
module touwave_ctrl #(
  parameter int FAST   = 19,
  parameter int WAIT   = 27,
  parameter int SETTLE = 1,
  parameter int OFF    = 1
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable_request,
  input  logic low_gain_request,
  output logic enable,
  output logic low_gain,
  output logic fast_settle,
  output logic ready
);
  localparam int WAKE = FAST + WAIT;
  localparam int WAKE_BITS = $clog2(WAKE + 1);
  localparam int SETTLE_BITS = $clog2(SETTLE + 1);
  localparam int OFF_BITS = $clog2(OFF + 1);

  // reset: asserted at once, released on a clock edge
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // request synchronisers
  logic [1:0] enable_sync, low_gain_sync;
  logic       enable_requested, low_gain_requested;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable_sync   <= '0;
      low_gain_sync <= '0;
    end else begin
      enable_sync   <= {enable_sync[0], enable_request};
      low_gain_sync <= {low_gain_sync[0], low_gain_request};
    end

  assign enable_requested   = enable_sync[1];
  assign low_gain_requested = low_gain_sync[1];

  // sequencing
  logic [WAKE_BITS-1:0]   wake_count;
  logic [SETTLE_BITS-1:0] settle_count;
  logic [OFF_BITS-1:0]    off_count;
  logic                   off_done, waking, settling, gain_change;

  // enable has been low for OFF cycles by the edge that raises it again
  assign off_done = off_count == OFF_BITS'(OFF - 1);
  assign waking   = wake_count != WAKE_BITS'(WAKE);
  assign settling = settle_count != '0;
  assign gain_change = enable && low_gain_requested != low_gain;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable       <= 1'b0;
      low_gain     <= 1'b0;
      fast_settle  <= 1'b0;
      ready        <= 1'b0;
      wake_count   <= '0;
      settle_count <= '0;
      off_count    <= '0;
    end else if (!enable_requested) begin
      enable      <= 1'b0;
      low_gain    <= 1'b0;
      fast_settle <= 1'b0;
      ready       <= 1'b0;
      wake_count  <= '0;
      settle_count <= '0;
      if (enable) off_count <= '0;
      else if (!off_done) off_count <= off_count + 1'b1;
    end else if (!enable) begin
      // the minimum off time, then wake-up with the requested gain
      if (off_done) begin
        enable      <= 1'b1;
        fast_settle <= 1'b1;
        low_gain    <= low_gain_requested;
      end else begin
        off_count <= off_count + 1'b1;
      end
    end else begin
      if (waking) wake_count <= wake_count + 1'b1;
      if (wake_count == WAKE_BITS'(FAST - 1)) fast_settle <= 1'b0;

      // Ready falls on the edge that switches the gain, so it never stands
      // for the old mode once the new request is taken.
      low_gain <= low_gain_requested;
      if (gain_change) settle_count <= SETTLE_BITS'(SETTLE - 1);
      else if (settling) settle_count <= settle_count - 1'b1;

      ready <= !gain_change && !settling && wake_count >= WAKE_BITS'(WAKE - 1);
    end
endmodule
