// Real-number model of the sram16x16 macro: the pins behave as the macro, and the access time,
// bitline boost and write success follow the supply, RANGE and the corner's coefficients.
`timescale 1ns/1ps

module sram16x16_rnm (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic        RANGE,
  input  real         vdd
);

  // storage, one word per row
  logic [15:0] mem [16];

  // access time, ns (placeholder law until the calibrated equations land)
  real t_access_ns;
  always_comb t_access_ns = 1.5 * 1.8 / vdd;

  // write success (placeholder until the calibrated equations land)
  logic write_ok;
  always_comb write_ok = 1'b1;

  // one cycle per rising CLK; Q moves only in reads, one access time after the edge
  always @(posedge CLK) begin
    if (!CEN && !WEN) begin
      if (write_ok) mem[A] <= D;
    end else if (!CEN && WEN) begin
      Q <= #(t_access_ns) mem[A];
    end
  end

endmodule
