// The two clocks of the control block's testbenches, in fs: the 62.4 MHz
// control clock and the model's 64 GS/s sample clock.
`timescale 1fs / 1fs

package tb_clocks_pkg;
  localparam longint CLOCK_PERIOD = 64'd16025641;   // 62.4 MHz
  localparam longint SAMPLE_PERIOD = 64'd15625;     // the model's 64 GS/s
endpackage

module tb_clocks (
  output logic clk = 0,
  output logic sample_clk = 0
);
  import tb_clocks_pkg::*;

  always begin
    #(CLOCK_PERIOD / 2) clk = 1;
    #(CLOCK_PERIOD - CLOCK_PERIOD / 2) clk = 0;
  end
  always begin
    #(SAMPLE_PERIOD / 2) sample_clk = 1;
    #(SAMPLE_PERIOD - SAMPLE_PERIOD / 2) sample_clk = 0;
  end
endmodule
