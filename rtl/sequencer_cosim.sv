`timescale 1ns / 1ps

// The 10 MHz clock runs here, inside the digital domain, so that only the
// enables' few edges reach the analog solver.
module sequencer_cosim #(
  parameter int PHASE_CYCLES = 200,
  parameter int GAP_CYCLES   = 50
) (
  input  logic [1:0] control,
  output logic [6:0] enables
);

  logic clk = 1'b0;

  always #50 clk = ~clk;

  sequencer #(
    .PHASE_CYCLES(PHASE_CYCLES),
    .GAP_CYCLES  (GAP_CYCLES)
  ) sequencer (
    .clk      (clk),
    .rst_n    (control[0]),
    .start    (control[1]),
    .busy     (enables[6]),
    .pump_en  (enables[5]),
    .sink_en  (enables[4]),
    .source_en(enables[3]),
    .ce_high  (enables[2]),
    .ce_low   (enables[1]),
    .we_low   (enables[0])
  );

endmodule
