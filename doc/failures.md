# Lofkel design failures

Each entry is a failure met while the circuit was designed, with its cause and
the fix. Figures name the bench and corner of the run that showed them.

## 1. Bias ready detector oscillated at ss_cold

The start-up kick of the bias block was driven straight by the ready
detector. At ss_cold a half-on kick device stirred the PMOS gate while the
detector settled, and the pair oscillated. The kick is now squared up by two
inverters, and runs of the bias block alone at tt, ss_cold and ff_hot, made
by hand outside CI, settle without oscillation. The wake
bench shows that RDY still rises about 1 ns after EN, before the bias current
has started, because the kick itself pulls the gate that the detector
watches. The logic's wake count of 2 us covers this, and the item is open.

## 2. Leakage of the Kelvin matrix

With 18 um transmission gates on every force and sense line, the leak bench
gave 50 nA at ff_hot against the 20 nA limit. The PMOS drain junctions leak
about 0.6 nA per um2 at 125 C. The low lines (FT, ST, RSB) stay below 0.5 V,
so they now use NMOS switches alone, and the PMOS halves that remain are
smaller. The leak bench gives 18.0 nA at ff_hot.

## 3. Charge injection at the release of the integrator reset

A 2 um reset switch across CI left 29 mV on VINT when it opened, which is a
quarter of a reference step and shifts every conversion. The switch is now
0.5 um by 0.13 um, and the injection is 3.7 mV at tt in a bench of the
integrator alone.

## 4. Comparator kickback on VCM

The StrongARM's input pair shared VCM with the top plates of CA and CB. Its
reset kicked VCM by several millivolts each cycle, and at ss_cold the
integrator output had not settled before the next decision. The comparator
threshold now comes from its own 1 uA divider (VCMC), and VCM only serves the
summing node.

## 5. Conversion runs stopped with a NaN

Whole-converter runs stopped at random PHASE edges with "timestep too small",
after 3 to 120 us, at reltol 1e-3, 3e-4 and 1e-4, with the gear and the
trapezoidal method, with the sparse and the KLU solver, and with the logic
both in d_cosim and as ideal sources. With `set ngdebug` ngspice showed that
the solution turned into NaN. A run with the comparator's inputs or strobe
on ideal sources never stopped, and a small deck of the comparator and one
NOR gate reproduced the stop. In each stopped run the internal node of a
series stack with both devices off (the NOR of the old SR latch, a NOR of
the clock generator, an AOI of the enables) had been kicked 30 to 110 mV
beyond a rail at the edge. Three changes were made. The comparator's SR
latch is now cross-coupled inverters with NMOS set and reset, without a
stack. In the clock generator the input that moves with PHASE sits next to
the output of each stack. The mixed-signal decks give every node a shunt
(ngspice option rshunt). With 1 and 10 Gohm, four 30 us runs at reltol 1e-3,
where most runs had stopped within 10 us, ran through. At reltol 1e-4 the
10 Gohm shunt did not stop the CI runs from ending early, and the 1 Gohm
shunt, which the decks now hold, still let every whole conversion stop
between 14 and 115 us. It is also too strong: the summing node, the plates
on it and the internal nodes of the devices around it each draw 0.34 nA,
and the offset bench read an offset charge of 0.04 to 0.13 step a cycle and
a residual of 1.9 to 2.2 LSB in the 7 of 16 samples that finished, where a
run without the shunt read -0.004 step and 0.11 LSB. At cell 0 that is the
overload of review case C1. The shunt was a failed attempt and went with
the cure of entry 13. The d_cosim
output delay is 10 ns, equal to the longest time step, so that a late answer
of the logic never makes ngspice cut a step back; with 1 ns, runs with trtol
restored to 7 stopped at once.

## 6. Preset erased by the reset

RST and PRESET were high in the same single cycle and change in the middle
of phase 1. The CI reset switch, enabled in phase 1 while RST is high, then
also closed in the first half of the next phase 1 and erased the half-step
preset that phase 2 had just applied. The conversion started from zero, and
a 32 + 32-cycle run read 1.75 LSB high after scaling. The reset step now
takes two cycles, RST in the first and PRESET in the second, and the preset
measures -0.52 step at typical.

## 7. Charge of the CI exchange

The VINT side of the CI exchange used transmission gates. Below 0.53 V their
PMOS is off, so none of the NMOS channel charge was cancelled, and the
negated state came out 0.13 step off. Minimum NMOS switches on both sides
negate the state to within 0.01 step at typical.

## 8. Supply bench with two transients

The supply bench ran a second transient after alterparam and reset. The
co-simulated logic is not restarted by that, and the second result was
wrong. Both supplies now run in one transient, with the supply stepped
between two conversions.

## 9. Start-up figure that could not fail

The first start-up bench measured from a fixed 5 us and clamped at zero.
The force current settles during a 5 us ramp (VDD 0.87 V at tt), so the
figure read 0 at every corner. The ramp end is now read from VDD, and a
drop-out with a 0.5 us re-ramp shows the real delay. Wake and start-up also
require the settled sense voltage within 2 % of VBREF, so that a source stuck
at a wrong current fails.

## 10. Simulation time of a conversion

A full conversion at reltol 1e-4 ran for about an hour on one core. Most
time points fell at the PHASE edges, where ngspice had lowered its
truncation-error tolerance (trtol) to 1 because of the XSPICE bridges. The
decks restore trtol = 7 with `set xtrtol=7`, which cut the time of a 14 us
run at reltol 1e-3 from 114 s to 42 s. They no longer do, because trtol 7
drifts the integrator state (entry 13).

## 11. Clock gate current with EN low

The kit's latch-based clock gate kept its own clock inverters switching while
EN was low, 74 nA at tt on top of about 40 nA of leakage, in a run of the
kit-cell logic alone. A plain AND gate replaced it and draws 0.11 nA with EN
low. A pulse cut short by an EN edge reaches only flip-flops that the reset
holds or clears. The logic leakage of about 40 nA is above the 30 nA that the
plan gave the logic, and the item is open.

## 12. Kit-cell logic in the supply-current bench

The iq bench, with the logic as kit cells, stopped with "timestep too small"
on falling CLK edges at 3.5 to 7.7 us in every run at tt, with node shunts
of 100 Gohm and 1 Tohm, a looser vntol, a 1 mohm supply, a stiff EN and
maximum steps of 1 to 2 ns. The flip-flop cells hold series stacks that the
project cannot restructure. The supply-current rows are open. A run that
stopped at 7.7 us read 81.3 to 81.5 uA in the select, reset, preset and
forward steps, which is not a figure of record.

## 13. Whole runs stopped with a NaN, cured by kit buffers

The 1 Gohm node shunt of entry 5 is gone from every deck, because it drew
about 0.1 of a reference step of charge per cycle out of the summing node.
Every output of the co-simulated logic that reaches an analog block now
passes a kit buffer (sg13g2_buf_1) after its bridge, as it will on the
chip. The decks also put 1 fF from every node to ground (ngspice option
cshunt), a floor of wire load that draws no current, and leave trtol at the
1 that XSPICE sets. With these, every whole conversion run here ended: cell
7 at tt (code 230 against 230.75), cell 0 at tt (25 against 25.39), cell 7
at ff_hot (230 against 230.77). These runs were made by hand with ngspice on
the decks that `signoff sim` writes, five to seven at a time on the 8 cores.

Three looser time-step settings were tried for speed and refused. A charge
tolerance of 1e-13 C (chgtol, default 1e-14) cut the Newton iterations by a
third and ended at tt and ff_hot, but stopped with a NaN at 91.6 us at
ss_cold. With 3e-13 the run stopped at 23.6 us at tt, and with 1e-12 at
3.9 us. trtol 7 drifts the integrator state by 0.026 mV per cycle against a
run at reltol 3e-5, four times the drift of trtol 1 (0.006 mV per cycle),
and trtol 7 with chgtol 1e-13 drifts 0.18 mV per cycle, which is 0.5 LSB
over a conversion. Each drift figure comes from a 25 us window at tt,
compared decision by decision.

## 14. Simulation time of a conversion

The whole converter holds about 460 MOS devices, and one Newton iteration
costs about 4 ms, nearly all of it in the device models. A 12 us window at
tt took 293 s on an idle core. Most time points fall in bursts of about 40
within a nanosecond of each gate transition of the integrator's clock
generator and switch drivers. With PHASE held still inside the integrator,
an 8 us window needed 63 % fewer iterations, and with the comparator idle
6 % fewer. The delay stages of the clock generator now delay only their
falling edge, which is the one that sets each non-overlap, so the rising
edge follows its phase in the same burst. That saved 8 % of the iterations.
KLU saved 8 % of the time with the same iterations and was not taken,
because earlier runs with it stopped more often. Device bypass, 4 ns CLK
edges and 0.2 ns bridge edges changed nothing. A whole conversion took
80 CPU minutes with five to seven runs sharing the 8 cores.

## 15. Operating point at ss_cold

After the delay change of entry 14, the operating point of the conversion
deck at ss_cold failed: dynamic gmin stepping, true gmin stepping, source
stepping and the transient operating point all gave up, with NaN at every
node. The same netlist had converged before by gmin stepping alone, so the
solution depended on luck. The supply of every conversion deck now ramps up
from zero in 100 ns, and the operating point is that of a dead circuit,
which converges at once.

## 16. Final decision threshold below VCM

In the tt runs of cell 7 the comparator decided "above" for states down
to about -25 mV from VCM, in both halves, without mismatch. The likely
cause, not yet checked in a run of its own, is the kickback of the
StrongARM when it fires: it moves VINT, held only by the OTA, further than
VCMC with its 0.65 pF. The offset only shifts the state band during the
conversion, and code plus residue is unaffected, but the final decision
rounds at -0.25 of a step, so the code error at cell 7 reads -0.75 LSB
where rounding alone would give +0.25. The limit is 3 LSB, and the
comparator is not changed yet. With the clock generator of entry 17 the
decision band moved (a state of -19.6 mV was read "below"), but the tt run
of cell 7 still read 230 against 230.77: its final state lay 11.6 mV below
VCM and the final decision added nothing.

## 17. CI over its time limit

The CI run of the commit with the drawn matrix did not end within the
two hours that CI allows. The locked rows need ten whole conversions, 16
offset samples and the supply, settling and iq runs, about 1400 CPU minutes
at the run time of entry 14, or three hours on 8 cores.

A 13.5 us window of cell 7 at tt made 704 time points a cycle. About 520 of
them fell within 10 ns after the two PHASE edges, in three bursts an edge,
one for the phase that opens and one for each of the two 3 ns delay stages
after it. The delay stages of the clock generator are now two-inverter
buffers, so that the early and late phases and the other side's start all
fall within one burst. The top plates still open four gate delays before
the bottom plates, and each side starts five gate delays after the other's
bottom plates have opened. The same window then made 26 % fewer time points
and 25 % fewer iterations, and the integrator state at each decision moved
by less than 0.1 mV. The comparator decided "below" at -19.6 mV from VCM,
where the old timing decided "above" (entry 16). KLU is now set in the
converter decks, and took 15 % off the same window with the same
iterations. The offset and supply benches run 16 + 16 cycles in place of
32 + 32, because both figures are input-referred and scaled from code plus
residue.

KLU first stopped one of two offset samples with a NaN at 0.24 us, during
the start-up kick of the bias block, where the run without KLU went on. The
kick's NOR had its slow input (sense) next to the rail and EN next to the
output, the order that left the inner stack node of the integrator's gates
floating (entry 14). With the two PMOS swapped, all 16 mismatch samples of
the offset deck passed the first 1.5 us with KLU.

Whole conversions of cell 7 with the new clock generator and KLU then took
57 to 62 CPU minutes each with six to ten runs sharing the 8 cores, which
still put CI at about 110 minutes. Three more measures were tried in the
same window and gave no gain: a 20 ns maximum step with the logic
answering 20 ns after CLK (the same iterations), the kit buffers on SEL
left out (the same iterations), and a CLK from a smooth source without
breakpoints (1 % more iterations). trtol 7 was tried once more, with the
kit buffers of entry 13 in place, and with the sparse solver it stopped
with "timestep too small" at 13.37 us, so it stays refused. trtol 2
(`set xtrtol=2`) took 15 % off the iterations, and trtol 3 took 22 %.
Against trtol 1 they drift the integrator state by 0.022 and 0.038 mV per
cycle, with the same decisions in every cycle of the window. With trtol 2
the conversion of cell 7 at ff_hot ended (-0.78 LSB), but the one at tt
stopped with a NaN at 119.4 us, and so did the second mismatch sample of
the offset deck at 6.86 us, where trtol 1 had carried both to their end.
trtol 2 is refused as well, and every converter deck keeps trtol 1. The iq
bench runs with a 10 ns maximum step in place of 2 ns, which took 11 % off
its first 6 us, because the bias kick that needed the short step is
mended (above). The CI run of commit 0337aab took 110 minutes, with signoff
running ten simulations at a time: the ten conversions filled every slot,
the short runs queued behind them, and the iq run ran alone for its last
20 minutes. CI now runs sixteen at a time, which a model of the queue with
the measured run times puts at 100 to 105 minutes. That is still over
the 100 minutes that CI may take, and that run has not been made.

## 18. Final decision read from DOUT

The supply bench read 8.1 LSB of shift after the change to 16 + 16 cycles.
Both conversions ended with code 29, 14 + 14 ones of B and the state about
30 mV below VCM, but DOUT 20 ns before VALID read low at 1.08 V and high
at 1.32 V, so code plus residue took one more reference step at 1.32 V.
The final decision is now taken as the code less the ones of B in both
halves, which is what the logic counted, and a difference other than 0 or
1 fails the measurement.

## 19. Sampled Kelvin voltages at ss_cold

The settling bench sets the voltage that each capacitor takes from its bus
against the voltage of its resistor, in both halves at ss_cold. Read at the
fall of the late phase (VDD/2) it gave +0.57 LSB forward and +0.11 LSB in
reverse. With the new clock generator the top plates open only a few gate
delays earlier, and the charge that the opening top-plate switch injects
moves the floating plate and the bus within that interval, so the bench now
reads the bus as the early phase starts to fall (95 % of VDD), before the
switch has opened. That gives +1.05 LSB forward and -0.87 LSB in reverse in
CI (+0.97 and -0.90 with trtol 2 in a hand run),
against a limit of 0.2 LSB in each half. The two halves err with opposite
signs, which the reversal cancels, and code_error at ss_cold is +0.2 LSB.
Read at the early phase's VDD/2 crossing, after the injection, the bench
gave -8.2 and +7.8 LSB. The bus voltage is not a clean measure of the
sampled charge in this interval, and the bench needs to read the charge on
CA at the opening. The circuit is not changed yet, and kelvin_settling is
pending.

## 20. Whole runs stopped in CI

In the CI run of commit 0337aab three of the ten whole conversions stopped
with "timestep too small": cell 4 at tt at 8.86 us, cell 0 at 74.6 us and
cell 5 at 116.4 us. Each stop fell within a nanosecond of a PHASE edge, as
the bridges of the logic begin their ramps after a step of about 2 ns, the
place of the stops that entry 13 describes. In the run of cell 4 the kit's
resistor model warned that units of the VCM divider saw more than their
rated voltage in the failing step, so a Newton iterate had thrown VCM far
off. The other seven conversions, the 16 offset samples and the supply,
settling and iq runs ended, and they repeat to the last printed digit from
run to run, so the same three runs stop in every run of this commit. The
all_cells row stays pending with a reason that starts with 'tool:',
because the kit's MOS model has no voltage limiting and the installed
ngspice restarts every retry of the step from the NaN iterate. No stand-in
check runs in CI yet. A conversion of cell 4 at tt on an earlier circuit
(before the ready flag, VRET and clock-generator changes, on the schematic
matrix) ended at +0.19 LSB, and cell 0 at -0.39 LSB.

## 21. Sparse solver in place of KLU

The three stops of entry 20 all came at the first time step after the logic
had moved PHASE, and KLU in ngspice refactors each matrix on the pivot order
of its first factorisation without a check of the size of the pivots, which
the sparse solver makes. The convert deck was therefore run without KLU on
cells 0, 4 and 5 at tt and cell 7 at ss_cold and ff_hot (signoff sim, one
run each). Cell 4 then passed its old stop at 8.86 us, but stopped at
88.86 us, cell 0 stopped at 102.86 us, and cell 7 at ss_cold, which had
ended with KLU, stopped at 124.86 us. Cell 5 ended (131 against 130.84, +0.16
LSB), and cell 7 at ff_hot ended with the same code as with KLU (230,
-0.784 LSB). The solver is not the cause, so the
converter decks keep KLU.

Each of the six stops seen so far, with either solver, starts from the time
point at which the bridge of PHASE begins its falling ramp, 10.6 to 10.8 ns
after a rising CLK edge, at the end of phase 2 with the comparator in reset.
With `set ngdebug`, ngspice named only the first node of its list
(xcore.xbias.enb) as NaN after the failed iteration, which places nothing.
Nothing in the circuit moves in that step, and the same edge passes about
260 times in every conversion,
so no node of the design could be named as the cause, and every change to
the circuit or the options so far moved the stop rather than removing it
(entries 13, 17 and this one). The whole conversions of cells 0, 4 and 5 at
tt therefore stay as listed failures (all_cells, a 'tool:' row in
signoff/pending), and a short conversion of each of these cells stands in
for them: 16 + 16 cycles, whose code plus residue at 256 cycles is set
against the true ratio of the same run (the project row all_cells_short,
through the offset deck without mismatch). The short runs use the sparse
solver, because with KLU the first 8.86 us of cell 4 are those of its whole
conversion, and it stopped at the same point. With the sparse solver the
three cells read +0.19, +0.19 and -0.12 LSB (signoff sim residue at tt).

## 22. Settling bench read the top-plate edge

The settling bench read the buses as the early phase passed 95 % of VDD.
A hand run of the bench at ss_cold that saved the buses, the Kelvin taps and
the capacitor plates showed that up to 0.2 ns before that crossing each bus
follows its tap within a few microvolts (1 uV on the input and reference
buses in phase 1, 7 uV on the input bus in phase 2), and that in the last
0.2 ns the falling gate of the top-plate switch couples about -0.3 mV into
the bus through the capacitor. That is charge injection, the same in both
halves, and the offset rows hold it. The bench now reads the buses 1 ns
before the crossing. The chain itself is not fully settled at the sampling
instants: against the averages over each half, the sampled ratio errs by
+0.97 LSB forward and -1.08 LSB in reverse at ss_cold (signoff sim settling,
ss_cold). The two halves err with opposite signs, as an offset that moves
with the force direction would, so the code, formed over both halves of
128 cycles, errs by their mean, -0.05 LSB. kelvin_settling is a code error,
so the bench now gives that mean as its figure and prints both halves
beside it.

## 23. rhigh cells above their nominal values

The kit's R(T) sweep of the cells at typical (scripts/fit_rt.py sweep)
gave 5116, 7075, 10200 and 13128 ohm for cells 3 to 6, 8.8, 4.0, 2.0 and
1.0 % above the nominal values of the cell table. The kit's rhigh has an
effective width of the drawn width less 0.04 um, and
scripts/gen_kelvin_matrix.py sizes the units by the drawn width. Every code
row is set against the true ratio of its own run, so no row moves, and
cell 6 (168.5 in the model at tt) at the largest rhigh factor of the plan
(1.34) would read about 226, still
below cell 7. The unit lengths are not changed yet.

## 24. Comparator block run at -40 C

The model bench finds the comparator offset from a staircase on the
comparator alone. At -40 C that run stopped with "timestep too small" until
its PHASE input was driven through a kit buffer (sg13g2_buf_1), as on the
chip and as in the converter decks. It has been run at tt and at the eight
temperatures of the model's record, at typical process, and not at ss_cold
or ff_hot.

## 25. CI time with the model bench

The CI run of commit fbcdbe3 added the model bench, with a whole conversion
of cell 7 on transistors, the three short stand-in conversions, the model's
own row and the flow. The model bench's conversion could start only once
the rows ahead of it had been dispatched, about 50 minutes into the run, and
with every core shared it had used 11 CPU minutes after 25 minutes, so it
would have ended last, near two hours into the run. The model bench now
converts cell 7 for 16 + 16 cycles, as the offset bench does, and sets the
code plus residue of that conversion, at 256 cycles, against the model's own
code plus residue at the same 16 + 16 cycles. That compares the two on a
figure finer than the integer code, and costs a sixth of the time.

## 26. CI time: every run started at once

The CI run of commit 783eafa, after the model bench's conversion was
shortened (entry 25), took 6158 s (103 minutes) on the landing's machine,
still over the 100 minutes that CI may take. signoff hands the runs of the
converter's configuration to as many threads as -j gives, in the order of
the rows, and the iq run, whose row follows the sixteen offset samples,
starts late. It takes about 40 CPU minutes alone (12,300 time points at
0.2 s each with the logic as kit cells; a hand run of its deck at tt on an
idle core). A model of the queue with the run times measured here
(16 + 16 cycles of cell 0: 684 CPU s, 22,600 time points at 38 ms each)
put the sixteen-slot run about 15 % over the time in which the 8 cores
would finish the same work with every run started at once.

Commit 8912245 therefore started every run at once (-j 64) and raised the
time-outs of the benches. Its CI run (`bash .ci/run` on a fresh clone,
8 cores, this machine) ended with exit 0 in 7821 s (130 minutes): 7516 s
for the spec rows, 251 s for the planted faults, which signoff runs only
after them, and the rest for the build and tests. The load stayed at or
above 8 until about 110 minutes into the run. Sampled every 30 s from 49
minutes into the run, when the runs that ended early (cell 4, the short
benches, the model's block runs and the flow) had gone, the runs still
going used about 54,600 CPU s: 35,200 for nine whole conversions (3,770
to 4,420 CPU s each for those that ended), 10,550 for the sixteen offset
samples (660 CPU s each, no more than on an idle core), 2,600 for the
three stand-in conversions, 2,400 for iq, 1,400 for supply, 1,260 for
settling and 660 for the model bench's conversion. So starting every run
at once did not shorten CI here: the time is the simulation work of the
locked rows, of which the whole conversions take two thirds and the two
that stop late (cells 0 and 5) a tenth. The whole conversions took more
CPU each than the 57 to 62 CPU minutes (3,420 to 3,720 s) of entry 17,
with sixteen at a time, so -j 16 is back, and the time-outs are as before.
That is the setting of the landing's run of 783eafa; a CI run of this
commit has not been made here. CI stays over its 100 minutes (ci_time in
signoff/pending): the run time is the circuit's (entries 14, 17 and 27),
and what would shorten it is fewer time points or fewer devices a
conversion, which this commit does not change.

## 27. What the NaN stops start from

To see which devices leave the rails in the step where a run stops, the
kit's PSP103 Verilog-A source was compiled with OpenVAF into a copy that
prints any instance whose gate, drain or bulk voltage exceeds 3 V in an
evaluation, and the convert deck of cell 4 at tt was run with it by hand
(outside the project; the copy is not the kit's model and its figures
count for nothing). That copy rounds differently, and the run stopped at
3.61 us in place of 8.86 us. In every run made with it, excursions beyond
3 V came at every PHASE edge (all 48 edges from 3.1 to 15 us with 0.1 ns
bridge edges, 8 to 360 device evaluations an edge, up to 108 V), and at
the SEL edges. Each starts in the first evaluation of the step
after the bridge edge: the kit buffer on PHASE (sg13g2_buf_1) has its
internal node at 4.4 V or at -2.9 V, and the integrator's input inverter
and clock generator follow, then the comparator. This has the pattern of Newton's first
update across a fast CMOS edge, which the kit's MOS model does not limit.
Nearly every time the next iterations bring the nodes back. In the run that
stopped, the excursions at the edge of 3.61 us grew to 1e7 V, and the
model returned NaN. Bridge edges of 0.1 and 0.2 ns in place of 1 ns gave
the same excursions at the same edges, and both runs were stopped by hand
at about 15 us with no NaN. So the bridge edges were not changed. The
excursions begin in a kit cell, and nothing in the circuit is near those
voltages. A whole conversion passes about 530 such edges, and a few of
them do not recover. The all_cells row therefore stays a 'tool:' row.

## 28. CI time: fewer gates in turn at each PHASE edge

The CI run of commit f8ab765 did not end within the 7200 s that the
landing gives CI. To see where a conversion spends its time points, the
convert deck of cell 7 at tt, as signoff built it in the CI run of 8912245,
was run by hand to 9 us with every node saved from 6.5 us (one thread).
From 7 to 9 us it took 2173 time points, 543 a cycle. Each PHASE edge took
about 180 of them within 2 ns, at steps of 5 to 10 ps: the bridge ramp and
the kit buffer on PHASE, then some 16 gates of the integrator's clock
generator and switch enables that switch one after another, each taking
about eight steps, and the comparator. Each CLK edge took about 11 and the
quiet stretches about 50 a cycle. ngspice takes steps of a few ps across
each gate edge whatever the gate's delay, so the number of gates that
switch in turn, not their speed, sets the time points.

The clock generator therefore lost every gate that no interval needs: the
second input inverter (PHASE drives the NOR of phase 1 directly), the
buffer pair on each early phase (the NOR's output drives the top plates)
and the inverter pair that delayed each late phase once more before the
other side's NOR. The intervals that remain are in cells/integrator.sp;
the closest is one NOR delay between the summing-node switches of phase 2
opening and the VCM switches of phase 1 closing, two switches that join a
top plate to nodes within millivolts of each other, and the bottom plates
of the two sides stay three gates apart. In the same 9 us window this took
the Newton iterations from 35,360 to 30,069, 15 % fewer; the CPU time of
an iteration did not change (5.7 ms in runs made side by side with the
cores full).

The bridges of the logic's outputs (cells/ctrl_cosim.sp) were also given
0.2 ns edges in place of 1 ns, which took the same window to 29,005
iterations. The CI run of that commit (c96b078, `bash .ci/run` on a fresh
clone, this machine) was stopped by hand after 47 minutes: by then ngspice
had stopped with a NaN at a PHASE edge in five runs, the whole conversion
of cell 2 at 27.1 us, the offset samples 5, 12 and 14 at 3.86, 14.11 and
12.61 us, and the stand-in of cell 0 at 4.11 us, in about 900 us simulated
in all.
The CI run of 8912245 had three stops in about 1,900 us, all of them whole
conversions of all_cells. Which of the two changes raised the rate
was not found; the bridges are back at 1 ns edges, which the NaN stops of
entries 13 and 27 were met with, and the clock generator stays.

Three more measures were tried in the same window and left out. SEL0 to
SEL7 driven by their bridges without the eight kit buffers gave the same
iterations and 6 % less CPU, but the architecture has every output of the
logic reach its analog block through a kit buffer, as on the chip. A 20 ns
maximum step saved 1 % of the iterations, as in entry 17. FIRE taken from
the late phase 2, so that the comparator fires two gates sooner, gave
28,986 iterations against 29,005.

The CI run of commit 4468c49 (the clock generator above, bridges at 1 ns,
twenty runs at a time; `bash .ci/run` on a fresh clone, 8 cores, this
machine) ended with exit 0 in 7278 s: SIGNOFF PASS for both configurations,
7009 s for the spec rows and 225 s for the planted faults. No run stopped
with a NaN, and all eight whole conversions at typical ran to their end
(-0.63 to +0.30 LSB), so all_cells is met and its 'tool:' row is gone,
with the stand-in conversions of cells 0, 4 and 5 in the commit after.
Because those three conversions now run the whole 135 us, the run did
about as much simulation work as that of 8912245, and CI stays over its
100 minutes (ci_time in signoff/pending). Which runs stop is a property of
each netlist's Newton path (entries 21 and 27), so any later change to the
converter's circuit or decks may bring stops back.
