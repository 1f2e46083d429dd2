# Lofkel resistor monitor, datasheet

## 1 Description

Lofkel is a resistor-monitor hard macro on IHP SG13G2. It converts the
ratio of one of eight on-die resistor cells to an on-macro 20 kohm
reference into an 8-bit code, code = 256 x Rcell/Rref, for the thermal and
process telemetry of a processor. A 10 uA force current flows through the
reference and the selected cell in series, and each resistor is sensed by
its own Kelvin pair, so that no switch resistance and no force current enters
the sensed voltages. A first-order incremental converter of 256 cycles takes
its feedback charge from the sensed reference voltage, so the code is
ratiometric and does not depend on the force current. After 128 cycles the
force current is reversed and the integrator state is negated, which
cancels the offsets referred to the integrator input.

The macro holds five analog blocks (bias generator, force-current source,
Kelvin matrix, switched-capacitor integrator on a Miller OTA, StrongARM
comparator) and a synthesised sequencer on the kit's standard cells. It runs
from one supply of 1.08 to 1.32 V over -40 to 125 C.

## 2 Pins

The pins are listed below. Every digital input is asynchronous to CLK.

| Pin       | Direction | Level          | Function                                                                  |
|-----------|-----------|----------------|---------------------------------------------------------------------------|
| VDD, VSS  | supply    | 1.08 to 1.32 V | one supply for analog and logic                                           |
| VBREF     | input     | 0.200 V, 5 %   | bench reference, gate load only                                           |
| CLK       | input     | 4 MHz          | conversion clock, 45 to 55 % duty cycle, gated off inside while EN is low |
| EN        | input     | CMOS           | high wakes the macro, low powers it down and resets the logic             |
| START     | input     | CMOS           | level request, high for at least 2 CLK periods                            |
| ADDR[2:0] | input     | CMOS           | cell address, stable from START high until VALID rises                    |
| CODE[7:0] | output    | CMOS           | result, held until the next conversion or EN low                          |
| VALID     | output    | CMOS           | high while CODE holds a finished result                                   |

## 3 Operation and timing

EN high starts the bias generator, the force source and the common-mode
dividers. The logic is held in reset until the force source reports current
(RDY, internal), and then counts 8 CLK periods (2 us) of wake time. A
conversion starts once the wake count has ended and START is high. It
latches ADDR, clears VALID at most 3 CLK periods after START rises, and runs
the steps below. One integrator cycle takes two CLK periods.

| Step    | Cycles | Action                                                     |
|---------|--------|------------------------------------------------------------|
| select  | 2      | cell switched in, force chain settles                      |
| reset   | 2      | integration capacitor shorted, then preset by minus half a step |
| forward | 128    | integrate, CA on the cell pair, CB on the Rref pair        |
| reverse | 2      | force current, integrator state and capacitor roles turned round |
| second  | 128    | integrate, decision inverted                               |
| final   | 1      | one more decision on the final state                       |
| done    | 1      | CODE = count, VALID high                                   |

A conversion takes 264 cycles, or 132 us at 4 MHz, from the start. START is
a level request: a START held high is served once, a START during a
conversion is ignored, and a START seen during the wake count is served when
the count ends. EN low at any time aborts a conversion, clears CODE and
VALID, and powers every analog block down. The first START after EN must
stay high until VALID rises.

Within a cycle, phase 1 lasts one CLK period and phase 2 the next. The
integrator's clock generator opens the top plates a few gate delays before
the bottom plates and fires the comparator only after phase 2 has opened,
so that its kickback never reaches the summing node while the sampling
capacitors are on it.

## 4 Electrical characteristics

The table below gives every row of the specification, and the project's
own rows, with the figure of its bench from `signoff run` in the CI run of
commit 4468c49 (`bash .ci/run` on a fresh clone). The source says whether
the figure comes from the transistors with the Kelvin matrix extracted
(extracted), from schematics alone (schematic), from the real-number model
(model), or from the logic. The offset row reads code plus residue of cell
0, 16 + 16 cycles scaled to 256, against 256 Rcell/Rref; the rounding of the
final decision is left out and is part of code_error.

| Row                | Limit            | Figure                                  | Corner                | Source    | Run |
|--------------------|------------------|-----------------------------------------|-----------------------|-----------|-----|
| code_error, cell 7 | at most 3 LSB    | -0.77 / +0.20 / -0.78 LSB               | tt / ss_cold / ff_hot | extracted | CI  |
| all_cells          | at most 3 LSB    | -0.77 to +0.30 LSB, cells 0 to 7        | tt                    | extracted | CI  |
| supply_shift       | at most 1 LSB    | 0.12 LSB                                | tt                    | extracted | CI  |
| offset, 3 sigma    | within 0.5 LSB   | -0.07 to +0.46 LSB, 16 samples          | tt                    | extracted | CI  |
| offset_charge      | within 0.1 step  | -0.082 to +0.055 step, 16 samples       | tt                    | extracted | CI  |
| leakage            | at most 20 nA    | 17.05 nA                                | ff_hot                | extracted | CI  |
| wake_up            | at most 2 us     | 0.43 / 0.50 / 0.45 us                   | tt / ss_cold / ff_hot | extracted | CI  |
| startup            | at most 2 us     | 0.41 / 0.70 / 0.12 us                   | tt / ss_cold / ff_hot | extracted | CI  |
| active_current     | at most 180 uA   | 83.4 uA                                 | tt                    | extracted | CI  |
| off_current        | at most 100 nA   | 60.4 nA                                 | tt                    | extracted | CI  |
| ota_phase_margin   | at least 55 deg  | 79.4 / 75.8 / 75.2 deg                  | tt / ss_cold / ff_hot | schematic | CI  |
| isrc_phase_margin  | at least 55 deg  | 75.4 / 74.9 / 76.6 deg                  | tt / ss_cold / ff_hot | schematic | CI  |
| kelvin_settling    | within 0.2 LSB   | -0.05 LSB (halves +0.97, -1.08)         | ss_cold               | extracted | CI  |
| mirror_headroom    | at least 0.3 V   | 0.366 V                                 | ss_cold               | extracted | CI  |
| model_agreement    | at most 2 LSB    | +0.27 LSB (model 230.72, transistors 230.45) | tt                    | model, extracted | CI  |
| model_code_error   | within 3 LSB     | -0.54 LSB (cell 6)                      | tt                    | model     | CI  |
| logic_bench        | 0 failures       | 0                                       |                       | logic     | CI  |
| logic_reset        | 0 unknown bits   | 0                                       |                       | logic     | CI  |
| flow_setup_slack   | at least 0 ns    | 9.40 ns                                 | slow                  | routed    | CI  |
| flow_hold_slack    | at least 0 ns    | 0.18 ns                                 | fast                  | routed    | CI  |
| flow_violations    | 0                | 0                                       |                       | routed    | CI  |

All eight whole conversions at typical ran to their end (-0.40, -0.46,
+0.24, -0.63, +0.30, +0.16, -0.56 and -0.77 LSB for cells 0 to 7).
model_agreement sets the code plus residue of a 16 + 16 cycle conversion of
cell 7 on transistors against the model's own at the same length.

## 5 Temperature coefficients

The temperature coefficients of the cells below are fitted to
R(T) = R0 (1 + TC1 dT + TC2 dT^2), dT = T - 27 C, from the model's code plus
residue at eight temperatures from -40 to 125 C, with Rref(T) from the kit's
model in the same sweep (`make rt-fit`, scripts/fit_rt.py). The model's
parameters come from block runs at typical process and 1.2 V at each
temperature (`make model-sweep`, doc/model_codes_temp.txt). The last two
columns set the fit against the kit's own resistor models, swept in ngspice
over the same temperatures. doc/cells_rt.png shows the fitted curves.

| Cell | Type  | R0 (ohm) | TC1 (ppm/K) | TC2 (ppm/K2) | TC1 less kit (ppm/K) | TC2 less kit (ppm/K2) |
|------|-------|----------|-------------|--------------|----------------------|-----------------------|
| 0    | rppd  |     1979 |        89.9 |        0.290 |                -0.80 |                -0.081 |
| 1    | rppd  |     5568 |       125.8 |        0.308 |                -1.93 |                -0.077 |
| 2    | rppd  |    10966 |       149.9 |        0.318 |                -2.20 |                -0.076 |
| 3    | rhigh |     5113 |     -2300.7 |        2.040 |                -0.65 |                -0.060 |
| 4    | rhigh |     7066 |     -2301.1 |        2.042 |                -1.05 |                -0.058 |
| 5    | rhigh |    10193 |     -2301.3 |        2.042 |                -1.31 |                -0.058 |
| 6    | rhigh |    13131 |     -2301.5 |        2.042 |                -1.49 |                -0.058 |
| 7    | rppd  |    17975 |       157.8 |        0.321 |                -2.34 |                -0.075 |

The rppd cells differ in TC1 because the kit's model gives the contacts a
temperature coefficient of their own, and their share of the resistance
differs from cell to cell. The fit uses the model, which
holds no charge injection and no settling, and the kit's typical models
only.

## 6 Area

The Kelvin matrix is drawn and measures 440.21 x 55.45 um (24,410 um2). The
other blocks are not drawn yet. Their area is estimated below from the
capacitor, resistor and transistor areas of their netlists, with twice that
area for wiring and spacing.

| Block               | Area (um2)    | Basis                                   |
|---------------------|---------------|-----------------------------------------|
| kelvin_matrix       | 24,410        | drawn                                   |
| isrc                | 5,400         | estimate, 1,720 um2 of MIM (Cret, FA)   |
| integrator          | 4,200         | estimate, 1,816 um2 of MIM              |
| bias, ota, comparator | 1,500       | estimate                                |
| sequencer           | 6,410         | standard cells after the OpenROAD flow  |

The flow places the sequencer's 6,410 um2 of cells on a die of 159.6 x
159.6 um (25,464 um2) at 30 % utilisation. The macro as a whole is estimated
at about 40,000 um2 until the other blocks are drawn.

## 7 Supply current and energy

The macro draws 83.4 uA from 1.2 V during a conversion and 60.4 nA powered
down, with CLK running, at typical and 27 C. A conversion of 132 us then
takes 13.2 nJ, and with the 2 us wake time 13.4 nJ per code.

## 8 Plots

The plots below are small PNG files in doc/.

| Plot                  | Content                                                                  | Run |
|-----------------------|--------------------------------------------------------------------------|-----|
| conversion.png        | integrator state, force reversal and decisions of cell 7 at typical      | hand run of the convert deck, before the clock generator of doc/failures.md, entry 28 |
| kickback.png          | summing node and VINT at the comparator edge, cell 4 at typical          | hand run of the convert deck, before the clock generator of entry 28 |
| model_sweep.png       | model code error against Rcell/Rref, 3277 ratios from 0.1 to 0.9          | make model-sweep |
| cells_rt.png          | R(T)/R(27 C) of the cells, fitted curves and the model's points          | make rt-fit |
| kelvin_matrix_layout.png | the drawn Kelvin matrix                                               | make layout |
| ctrl_layout.png       | the routed sequencer                                                     | make flow |

The model's records (model_sweep.png, cells_rt.png and their text files)
were made before the clock generator of entry 28 and not made again; the
model takes its comparator offset from a block run that is fired by the
integrator's clock generator.

Over the ratio sweep the model's code errs by -0.59 to +0.40 LSB against
256 Rcell/Rref, and no code between 26 and 230 is missing
(doc/model_sweep.txt).
