// ==============================================================================
// tb_model.sv               Self-checking testbench of the logic around the model
// ==============================================================================

`timescale 1ns / 1ps

module tb_model;

  parameter int  HALF = 128;
  parameter real DUTY = 0.5;

  localparam realtime PERIOD = 250.0;
  localparam int      CYCLES = 8 + 2 * HALF;

  // ----------------------------------------------------------------------------
  // Device
  // ----------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       en    = 1'b0;
  logic       start = 1'b0;
  logic [2:0] addr  = 3'd0;
  logic [7:0] code;
  logic       valid;
  logic       rdy;

  lofkel_model #(.HALF(HALF)) dut (.*);

  // CLK high for DUTY of each period
  initial begin
    #(PERIOD / 4);
    forever begin
      clk = 1'b1;
      #(DUTY * PERIOD);
      clk = 1'b0;
      #((1.0 - DUTY) * PERIOD);
    end
  end

  int failures = 0;

  task automatic fail(input string text);
    failures++;
    $display("FAIL %0.1f ns: %s", $realtime, text);
  endtask

  // ----------------------------------------------------------------------------
  // Conversion monitor
  // ----------------------------------------------------------------------------
  // A falling VALID starts a conversion and a rising VALID ends it. The
  // latched cell is read from the select lines inside the model.

  int      started    = 0;
  int      finished   = 0;
  int      last_code  = -1;
  int      last_cell  = -1;
  realtime start_rise = 0;

  function automatic int cell_of(input logic [7:0] onehot);
    for (int i = 0; i < 8; i++)
      if (onehot == 8'(1 << i)) return i;
    return -1;
  endfunction

  always @(posedge start) start_rise = $realtime;

  always @(negedge valid)
    if (en) begin
      started++;
      if ($realtime - start_rise > 3 * PERIOD)
        fail($sformatf("VALID fell %0.1f ns after START", $realtime - start_rise));
    end

  always @(posedge valid) begin
    finished++;
    last_code = code;
    last_cell = cell_of(dut.sel);
  end

  // No unknown output once the model is powered
  always @(code, valid)
    if (en && rdy && ($isunknown(code) || $isunknown(valid)))
      fail("unknown CODE or VALID");

  // ----------------------------------------------------------------------------
  // Stimulus tasks
  // ----------------------------------------------------------------------------

  task automatic wait_periods(input int periods);
    #(periods * PERIOD);
  endtask

  task automatic wait_valid(input string what);
    int finished_before;
    finished_before = finished;
    fork : watch
      begin
        wait (finished != finished_before);
        disable watch;
      end
      begin
        #((2 * CYCLES + 40) * PERIOD);
        fail({what, ": no VALID"});
        disable watch;
      end
    join
  endtask

  task automatic check_code(input int target, input string what);
    int expected;
    expected = dut.expected_code(target);
    $display("%s: cell %0d code %0d, model expects %0d", what, last_cell, last_code, expected);
    if (last_cell != target)
      fail($sformatf("%s: converted cell %0d, expected cell %0d", what, last_cell, target));
    if (last_code != expected)
      fail($sformatf("%s: cell %0d code %0d, model expects %0d", what, target, last_code, expected));
  endtask

  // START high for 4 periods, or until VALID when held
  task automatic convert(input int target, input bit held, input string what);
    addr  = 3'(target);
    start = 1'b1;
    if (!held) begin
      wait_periods(4);
      start = 1'b0;
    end
    wait_valid(what);
    start = 1'b0;
    check_code(target, what);
    wait_periods(3);
  endtask

  // ----------------------------------------------------------------------------
  // Tests
  // ----------------------------------------------------------------------------

  initial begin
    int started_before;
    int finished_before;

    wait_periods(3);

    // START raised together with EN, held until VALID
    addr  = 3'd7;
    start = 1'b1;
    en    = 1'b1;
    wait_valid("START with EN");
    start = 1'b0;
    check_code(7, "START with EN");
    wait_periods(3);

    // Every cell, back to back on different cells
    for (int k = 0; k < 8; k++)
      convert(k, 1'b0, $sformatf("cell %0d", k));

    // ADDR changed after START
    addr  = 3'd3;
    start = 1'b1;
    wait_periods(4);
    start = 1'b0;
    addr  = 3'd6;
    wait_valid("ADDR changed");
    check_code(3, "ADDR changed");
    wait_periods(3);

    // START during a conversion
    started_before = started;
    addr  = 3'd5;
    start = 1'b1;
    wait_periods(4);
    start = 1'b0;
    wait_periods(HALF);
    addr  = 3'd1;
    start = 1'b1;
    wait_periods(4);
    start = 1'b0;
    wait_valid("START during a conversion");
    check_code(5, "START during a conversion");
    wait_periods(2 * CYCLES + 10);
    if (started != started_before + 1)
      fail("a START during a conversion started another one");

    // EN low in the middle of a conversion and high again
    finished_before = finished;
    addr  = 3'd2;
    start = 1'b1;
    wait_periods(4);
    start = 1'b0;
    wait_periods(2 * HALF);
    en = 1'b0;
    wait_periods(1);
    if (valid !== 1'b0 || code !== 8'd0)
      fail("EN low: VALID or CODE not cleared");
    wait_periods(10);
    if (finished != finished_before)
      fail("EN low: the conversion finished");
    en = 1'b1;
    wait_periods(12);
    convert(4, 1'b0, "after EN returned");

    $display("tb_model HALF = %0d, duty = %0.2f, conversions = %0d", HALF, DUTY, finished);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "tb_model failed");
    $finish;
  end

endmodule
