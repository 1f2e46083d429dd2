// ==============================================================================
// lofkel_model.sv           Real-number model of the converter
// ==============================================================================

`timescale 1ns / 1ps

module lofkel_model #(
  parameter int  HALF         = 128,
  parameter real I_FWD        = 10.0e-6,
  parameter real I_REV        = 10.0e-6,
  parameter real I_LEAK       = 0.0,
  parameter real R_REF        = 20.0e3,
  parameter real R_CELL0      = 2.0e3,
  parameter real R_CELL1      = 5.6e3,
  parameter real R_CELL2      = 11.0e3,
  parameter real R_CELL3      = 4.7e3,
  parameter real R_CELL4      = 6.8e3,
  parameter real R_CELL5      = 10.0e3,
  parameter real R_CELL6      = 13.0e3,
  parameter real R_CELL7      = 18.0e3,
  parameter real PRESET_SHARE = 0.5,
  parameter real C_A          = 50.0e-15,
  parameter real C_B          = 50.0e-15,
  parameter real C_I          = 100.0e-15,
  parameter real A0           = 1.0e12,
  parameter real V_OTA_OFFSET = 0.0,
  parameter real V_CMP_OFFSET = 0.0,
  parameter real T_READY      = 400.0
) (
  input  logic       clk,
  input  logic       en,
  input  logic       start,
  input  logic [2:0] addr,
  output logic [7:0] code,
  output logic       valid,
  output logic       rdy
);

  // ----------------------------------------------------------------------------
  // Parameters in force
  // ----------------------------------------------------------------------------
  // The module parameters are the defaults. load_params, or +params=FILE at
  // time zero, replaces them from lines of "name value", and such a file must
  // name every parameter once.

  localparam int PARAM_COUNT = 19;

  real i_fwd;
  real i_rev;
  real i_leak;
  real r_ref;
  real r_cell [0:7];
  real preset_share;
  real c_a;
  real c_b;
  real c_i;
  real a0;
  real v_ota_offset;
  real v_cmp_offset;

  initial begin
    string path;

    i_fwd        = I_FWD;
    i_rev        = I_REV;
    i_leak       = I_LEAK;
    r_ref        = R_REF;
    r_cell[0]    = R_CELL0;
    r_cell[1]    = R_CELL1;
    r_cell[2]    = R_CELL2;
    r_cell[3]    = R_CELL3;
    r_cell[4]    = R_CELL4;
    r_cell[5]    = R_CELL5;
    r_cell[6]    = R_CELL6;
    r_cell[7]    = R_CELL7;
    preset_share = PRESET_SHARE;
    c_a          = C_A;
    c_b          = C_B;
    c_i          = C_I;
    a0           = A0;
    v_ota_offset = V_OTA_OFFSET;
    v_cmp_offset = V_CMP_OFFSET;

    if ($value$plusargs("params=%s", path))
      load_params(path);
  end

  // Icarus compares strings in a case statement wrongly, so an if chain
  function automatic int set_param(input string name, input real value);
    set_param = 1;
    if      (name == "i_fwd")        i_fwd        = value;
    else if (name == "i_rev")        i_rev        = value;
    else if (name == "i_leak")       i_leak       = value;
    else if (name == "r_ref")        r_ref        = value;
    else if (name == "r_cell0")      r_cell[0]    = value;
    else if (name == "r_cell1")      r_cell[1]    = value;
    else if (name == "r_cell2")      r_cell[2]    = value;
    else if (name == "r_cell3")      r_cell[3]    = value;
    else if (name == "r_cell4")      r_cell[4]    = value;
    else if (name == "r_cell5")      r_cell[5]    = value;
    else if (name == "r_cell6")      r_cell[6]    = value;
    else if (name == "r_cell7")      r_cell[7]    = value;
    else if (name == "preset_share") preset_share = value;
    else if (name == "c_a")          c_a          = value;
    else if (name == "c_b")          c_b          = value;
    else if (name == "c_i")          c_i          = value;
    else if (name == "a0")           a0           = value;
    else if (name == "v_ota_offset") v_ota_offset = value;
    else if (name == "v_cmp_offset") v_cmp_offset = value;
    else                             set_param    = 0;
  endfunction

  task automatic load_params(input string path);
    int    file;
    int    items;
    int    line;
    int    loaded;
    string name;
    string names;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "lofkel_model: cannot open parameter file %s", path);
    line   = 0;
    loaded = 0;
    names  = " ";
    while (!$feof(file)) begin
      items = $fscanf(file, "%s %f\n", name, value);
      line  = line + 1;
      if (items == -1)
        break;
      if (items != 2)
        $fatal(1, "lofkel_model: %s line %0d is not 'name value'", path, line);
      if (set_param(name, value) == 0)
        $fatal(1, "lofkel_model: %s line %0d names no parameter (%s)", path, line, name);
      loaded = loaded + 1;
    end
    $fclose(file);
    if (loaded != PARAM_COUNT)
      $fatal(1, "lofkel_model: %s sets %0d values, not the %0d parameters", path, loaded, PARAM_COUNT);
    if (r_ref <= 0.0 || c_i <= 0.0 || a0 <= 0.0)
      $fatal(1, "lofkel_model: %s gives r_ref, c_i or a0 at or below zero", path);
  endtask

  // ----------------------------------------------------------------------------
  // Kelvin voltages
  // ----------------------------------------------------------------------------
  // Node levels on the five sense lines, taken against the return end of the
  // chain. Forward, the force current enters FA and the leakage joins it at
  // FT, so the cell carries both. In reverse the current enters FB and Rref
  // carries both.

  localparam int RSA = 0;
  localparam int RSB = 1;
  localparam int RSM = 2;
  localparam int ST  = 3;
  localparam int SB  = 4;

  function automatic real sense_level(input int node, input int number, input logic reversed);
    real v_ft;
    real v_ref;
    real v_cell;
    real v_rsa;
    real v_sb;

    if (!reversed) begin
      v_cell = r_cell[number] * (i_fwd + i_leak);
      v_ref  = r_ref * i_fwd;
      v_sb   = 0.0;
      v_ft   = v_cell;
      v_rsa  = v_ft + v_ref;
    end else begin
      v_ref  = r_ref * (i_rev + i_leak);
      v_cell = r_cell[number] * i_rev;
      v_rsa  = 0.0;
      v_ft   = v_ref;
      v_sb   = v_ft + v_cell;
    end

    case (node)
      RSA:     sense_level = v_rsa;
      RSB:     sense_level = v_ft;
      RSM:     sense_level = v_rsa + preset_share * (v_ft - v_rsa);
      ST:      sense_level = v_ft;
      default: sense_level = v_sb;
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // Integrator
  // ----------------------------------------------------------------------------
  // The state is the voltage across CI, VINT less VX as CI is turned. The OTA
  // holds VX at VCM + Vos - (VINT - VCM)/A0. Charge at the summing node is
  // kept from the end of phase 1, top plates on VCM, to the end of phase 2,
  // top plates on VX:
  //
  //   CI*(s2 - s1) = CA*dVa + CB*dVb + (CA + CB)*(VX2 - VCM)
  //
  // with dVa and dVb the fall of each bottom plate from phase 1 to phase 2.

  function automatic real output_level(input real state);
    output_level = (v_ota_offset + state) / (1.0 + 1.0 / a0);
  endfunction

  function automatic real transfer(input real state, input real fall_a, input real fall_b);
    transfer = (c_i * state + c_a * fall_a + c_b * fall_b + (c_a + c_b) * v_ota_offset * a0 / (a0 + 1.0))
             / (c_i + (c_a + c_b) / (a0 + 1.0));
  endfunction

  // Comparator, INP on VINT and INN on VCMC; the offset is the VINT level
  // above VCM at which it trips
  function automatic logic compare(input real state);
    compare = output_level(state) > v_cmp_offset;
  endfunction

  // ----------------------------------------------------------------------------
  // Buses
  // ----------------------------------------------------------------------------
  // As the switch enables of the integrator: the input bus on ST in phase 1
  // of an integrating cycle and on SB otherwise, the reference bus on RSM in
  // phase 1 of the preset, on RSB in other phase 1, and on RSA in phase 2
  // for B or the preset. SWAP puts CA on the reference bus and CB on the
  // input bus.

  function automatic real input_bus(input int phase_number, input logic integrating, input int number,
                                    input logic reversed);
    input_bus = sense_level((phase_number == 1 && integrating) ? ST : SB, number, reversed);
  endfunction

  function automatic real reference_bus(input int phase_number, input logic presetting, input logic feedback,
                                        input int number, input logic reversed);
    if (phase_number == 1)
      reference_bus = sense_level(presetting ? RSM : RSB, number, reversed);
    else
      reference_bus = sense_level((feedback || presetting) ? RSA : RSB, number, reversed);
  endfunction

  // One cycle of phase 1 and phase 2, for the expected code
  function automatic real cycle(input real state, input logic integrating, input logic presetting,
                                input logic feedback, input logic swapped, input int number, input logic reversed);
    real fall_in;
    real fall_ref;

    fall_in  = input_bus(1, integrating, number, reversed) - input_bus(2, integrating, number, reversed);
    fall_ref = reference_bus(1, presetting, feedback, number, reversed)
             - reference_bus(2, presetting, feedback, number, reversed);
    if (!(integrating || presetting))
      cycle = state;
    else if (!swapped)
      cycle = transfer(state, fall_in, fall_ref);
    else
      cycle = transfer(state, fall_ref, fall_in);
  endfunction

  // ----------------------------------------------------------------------------
  // Expected code
  // ----------------------------------------------------------------------------
  // The sequence of the architecture, run on the same equations with no
  // clock: reset, preset, HALF cycles forward, CI turned round, HALF cycles
  // reversed with the decision inverted, one final decision.

  // The steps that the whole sequence applies, with its final state left in
  // end_state for the final decision or the residue
  real end_state;

  function automatic int steps_applied(input int number);
    real  state;
    int   count;
    logic feedback;

    state = 0.0;
    state = cycle(state, 1'b0, 1'b1, 1'b0, 1'b0, number, 1'b0);
    count = 0;

    for (int turn = 0; turn < HALF; turn++) begin
      feedback = compare(state);
      state    = cycle(state, 1'b1, 1'b0, feedback, 1'b0, number, 1'b0);
      count    = count + feedback;
    end

    state = -state;
    for (int turn = 0; turn < HALF; turn++) begin
      feedback = !compare(state);
      state    = cycle(state, 1'b1, 1'b0, feedback, 1'b1, number, 1'b1);
      count    = count + feedback;
    end

    end_state     = state;
    steps_applied = count;
  endfunction

  function automatic int expected_code(input int number);
    int count;

    count         = steps_applied(number);
    count         = count + !compare(end_state);
    expected_code = (count > 255) ? 255 : count;
  endfunction

  // Code plus residue at 256 cycles: the steps applied, half a step for the
  // preset, and the final state in steps of CA times the reference voltage
  function automatic real expected_value(input int number);
    int  count;
    real step;

    count          = steps_applied(number);
    step           = c_a * r_ref * i_rev / c_i;
    expected_value = 128.0 / HALF * (count + 0.5 - output_level(end_state) / step);
  endfunction

  // The ideal code, 256 times the ratio of the cell to Rref
  function automatic real ideal_code(input int number);
    ideal_code = 256.0 * r_cell[number] / r_ref;
  endfunction

  // ----------------------------------------------------------------------------
  // Force source ready
  // ----------------------------------------------------------------------------

  initial rdy = 1'b0;

  always @(en)
    if (!en)
      rdy <= 1'b0;
    else
      rdy <= #(T_READY) 1'b1;

  // ----------------------------------------------------------------------------
  // Conversion logic
  // ----------------------------------------------------------------------------

  logic       dout;
  logic       phase;
  logic       rst;
  logic       preset;
  logic       integ;
  logic       swap;
  logic       rev;
  logic       b;
  logic [7:0] sel;

  lofkel_ctrl #(.HALF(HALF)) ctrl (
    .clk    (clk),
    .en     (en),
    .start  (start),
    .addr   (addr),
    .rdy    (rdy),
    .dout   (dout),
    .phase  (phase),
    .rst    (rst),
    .preset (preset),
    .integ  (integ),
    .swap   (swap),
    .rev    (rev),
    .b      (b),
    .sel    (sel),
    .code   (code),
    .valid  (valid)
  );

  // ----------------------------------------------------------------------------
  // Phases
  // ----------------------------------------------------------------------------
  // PHASE low is phase 1 and high is phase 2. The control lines move in the
  // middle of phase 1, so their levels at its end hold for the whole cycle.
  // The comparator fires as phase 1 opens and DOUT is read half a CLK period
  // later.

  real  state;
  real  vint;
  real  sample_a;
  real  sample_b;
  int   selected;
  logic one_hot;

  initial begin
    state = 0.0;
    dout  = 1'b0;
  end

  always_comb begin
    selected = 0;
    one_hot  = 1'b0;
    for (int k = 0; k < 8; k++)
      if (sel == 8'(1 << k)) begin
        selected = k;
        one_hot  = 1'b1;
      end
  end

  always @(posedge phase) begin
    if (!one_hot)
      $fatal(1, "lofkel_model: SEL %b selects no single cell", sel);
    if (rst)
      state = 0.0;
    sample_a = swap ? reference_bus(1, preset, b, selected, rev) : input_bus(1, integ, selected, rev);
    sample_b = swap ? input_bus(1, integ, selected, rev) : reference_bus(1, preset, b, selected, rev);
  end

  always @(negedge phase) begin
    if (integ || preset) begin
      if (!swap)
        state = transfer(state, sample_a - input_bus(2, integ, selected, rev),
                         sample_b - reference_bus(2, preset, b, selected, rev));
      else
        state = transfer(state, sample_a - reference_bus(2, preset, b, selected, rev),
                         sample_b - input_bus(2, integ, selected, rev));
    end
    dout <= compare(state);
  end

  // CI exchange
  always @(swap)
    if (en)
      state = -state;

  always @(negedge en) begin
    state = 0.0;
    dout  = 1'b0;
  end

  always @(state) vint = output_level(state);

endmodule
