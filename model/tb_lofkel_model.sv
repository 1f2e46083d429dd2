// ==============================================================================
// tb_lofkel_model.sv        Model conversions of the eight cells
// ==============================================================================

`timescale 1ns / 1ps

module tb_lofkel_model;

  parameter int HALF = 128;

  localparam real PERIOD = 250.0;

  logic       clk   = 1'b0;
  logic       en    = 1'b0;
  logic       start = 1'b0;
  logic [2:0] addr  = 3'd0;
  logic [7:0] code;
  logic       valid;
  logic       rdy;

  lofkel_model #(.HALF(HALF)) model (.*);

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    #1000 en = 1'b1;
    for (int number = 0; number < 8; number++) begin
      addr  = 3'(number);
      start = 1'b1;
      @(negedge valid);
      @(posedge valid);
      start = 1'b0;
      $display("cell %0d code %0d expected %0d value %.6f", number, code, model.expected_code(number),
               model.expected_value(number));
      repeat (4) @(posedge clk);
    end
    $finish;
  end

  // 264 cycles of 500 ns a conversion
  initial begin
    #(8 * 140us);
    $fatal(1, "tb_lofkel_model: no VALID within the time of eight conversions");
  end

endmodule
