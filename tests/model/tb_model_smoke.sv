// ==============================================================================
// tb_model_smoke.sv         Icarus smoke test of the converter model
// ==============================================================================

`timescale 1ns / 1ps

module tb_model_smoke;

  // Ideal parameters: cell 5 is 10 kohm against 20 kohm, so the ratio is
  // 0.5 and the code 128, and cell 7 at 18.01 kohm gives 230.528 and 231.
  localparam real PERIOD = 250.0;

  logic       clk   = 1'b0;
  logic       en    = 1'b0;
  logic       start = 1'b0;
  logic [2:0] addr  = 3'd0;
  logic [7:0] code;
  logic       valid;
  logic       rdy;

  int failures = 0;

  lofkel_model #(
    .R_CELL5 (10.0e3),
    .R_CELL7 (18.01e3)
  ) model (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic convert(input int number, input int want);
    addr  = 3'(number);
    start = 1'b1;
    @(negedge valid);
    @(posedge valid);
    start = 1'b0;
    if (code !== 8'(want) || model.expected_code(number) != want) begin
      $display("cell %0d: code %0d, expected_code %0d, want %0d", number, code, model.expected_code(number), want);
      failures++;
    end
    repeat (4) @(posedge clk);
  endtask

  initial begin
    #1000 en = 1'b1;
    convert(5, 128);
    convert(7, 231);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #400us;
    $display("failures = timeout");
    $finish;
  end

endmodule
