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
own rows, with the figure of its bench. The source says whether the figure
comes from the transistors with the Kelvin matrix extracted (extracted), from
schematics alone (schematic), or from the real-number model (model).

| Row                | Limit            | Figure                        | Corner        | Source    | Run     |
|--------------------|------------------|-------------------------------|---------------|-----------|---------|
| code_error, cell 7 | at most 3 LSB    | -0.77 / +0.20 / -0.78 LSB     | tt / ss_cold / ff_hot | extracted | CI      |
| all_cells          | at most 3 LSB    | -0.77 to +0.24 LSB, cells 1, 2, 3, 6, 7 | tt  | extracted | CI      |
| all_cells_short    | within 3 LSB     | +0.19, +0.19, -0.12 LSB, cells 0, 4, 5 | tt   | extracted | CI      |
| supply_shift       | at most 1 LSB    | 0.12 LSB                      | tt            | extracted | CI      |
| offset, 3 sigma    | within 0.5 LSB   | 0.09 to 0.38 LSB, 16 samples  | tt            | extracted | CI      |
| offset_charge      | within 0.1 step  | -0.072 to +0.057 step         | tt            | extracted | CI      |
| leakage            | at most 20 nA    | 17.05 nA                      | ff_hot        | extracted | CI      |
| wake_up            | at most 2 us     | 0.43 / 0.50 / 0.45 us         | tt / ss_cold / ff_hot | extracted | CI |
| startup            | at most 2 us     | 0.41 / 0.70 / 0.12 us         | tt / ss_cold / ff_hot | extracted | CI |
| active_current     | at most 180 uA   | 83.4 uA                       | tt            | extracted | CI      |
| off_current        | at most 100 nA   | 60.7 nA                       | tt            | extracted | CI      |
| ota_phase_margin   | at least 55 deg  | 79.4 / 75.8 / 75.2 deg        | tt / ss_cold / ff_hot | schematic | CI |
| isrc_phase_margin  | at least 55 deg  | 75.4 / 74.9 / 76.6 deg        | tt / ss_cold / ff_hot | schematic | CI |
| kelvin_settling    | within 0.2 LSB   | -0.05 LSB (halves +0.97, -1.08) | ss_cold     | extracted | CI      |
| mirror_headroom    | at least 0.3 V   | 0.366 V                       | ss_cold       | extracted | CI      |
| model_agreement    | at most 2 LSB    | pending                       | tt            | model     | CI      |
| logic_bench        | 0 failures       | 0                             |               | model     | CI      |
| logic_reset        | 0 unknown bits   | 0                             |               | RTL       | CI      |

The whole conversions of cells 0, 4 and 5 at typical stop in ngspice before
their end, at the first time step after a PHASE edge, so their all_cells
figures are missing, and a conversion of 16 + 16 cycles of each, read as code
plus residue, stands in for them.

## 5 Temperature coefficients

The fitted temperature coefficients of the cells are given in section 5.1
once the model's codes over temperature are fitted.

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
| sequencer           | pending       | OpenROAD flow                           |

## 7 Supply current and energy

The macro draws 83.4 uA from 1.2 V during a conversion and 60.7 nA powered
down, with CLK running, at typical and 27 C. A conversion of 132 us then
takes 13.2 nJ, and with the 2 us wake time 13.4 nJ per code.

## 8 Plots

doc/conversion.png shows the integrator state, the force reversal and the
decisions of one conversion of cell 7 at typical. doc/kelvin_matrix_layout.png
shows the drawn Kelvin matrix.
