Design review
=============

The architecture plan of the front end was reviewed against the specification for ordinary operation, for limits and mode changes, and for budgets. Each finding below gives the failing case, its severity, the change made to the plan, and the test or run that covers it. A run that does not exist yet is named with the part that will build it, and that part is open in the pending list of the sign-off configuration. R1 to R19 come from the reviews of the plan, R20 to R25 from the measurements of the first control cell, and R26 to R32 from the review of the changes made for R20 to R25 (the plan's design review, sections of the same names).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both comparator inputs at vload = 0.7 V with a PMOS diode load leave the n-type pair 49 to 90 mV short of saturation at tt, fs and ss_cold, against 4 UT needed.
     - high
     - NMOS source followers shift both inputs down and the pair runs in weak inversion. A narrow follower (0.6/10 um) with a wide, short load (10/1 um) gives 146 mV or more at every corner.
     - Headroom check of the comparator sizer at every corner, with a case just past 4 UT (tool tests), and the offset, delay and gating rows at fs and ss_cold on the schematic. The delay and gating rows are unmet there and listed in the pending list.
   * - R2
     - With a reference on rhigh the bias currents rise 1.82 times at ff_hot, which puts control power at 256 nW before leakage.
     - high
     - One current allocation of 162 nA at tt, the resistor chosen for the smallest spread, and a tool power sum over every branch and leakage that fails above 225 nW.
     - quiescent_power row at ff_hot on the schematic and a tool test with one corner just past 225 nW. The reference is on rppd, whose current spread over the corners (1.70) is the smallest of the five rppd and rhigh mixes.
   * - R3
     - The rising-edge leg placed by the paper's device name gives ordinary hysteresis in this inversion chain, and its ratio taken from the mirror's gm/ID gives about 127 mV instead of 51 mV, so the gating loop oscillates.
     - high
     - Legs named early-on and early-off and placed from the chain of inversions, k from the pair's large-signal current ratio, each offset capped at 60 mV with 3 sigma, RC time constant at least 1.5 times the early-on offset over 0.6 mV/ns.
     - Tool test of the leg side for both polarities, the legs bench (static trip of each leg, 40 samples at every corner, rows early_on_trip and early_off_trip), the compensated-delay rows and the early_on_reversed fault. The gating row is met at tt, ss_cold and ff_hot with 40 samples on the schematic.
   * - R4
     - At ss_cold no second-stage PMOS width meets both delay rows: the rising edge needs 4.2 um or more, the falling edge allows 2 um at most.
     - high
     - The level shift of R1 lowers the first stage's low level, the tool computes both bounds at ss_cold and fs and fails when they do not overlap, and a class AB sink is the alternative.
     - Tool test with bounds that do not overlap, and the delay rows at ss_cold and fs, unmet on the schematic and listed. The control reference page records the analysis and the attempts.
   * - R5
     - Current per width varies up to 2.2 times between 0.3 and 4 um fingers, and the pair's source sits at 0.42 to 0.57 V, outside a VSB grid that ends at 0.4 V.
     - medium
     - Finger width, VDS and VSB up to 0.6 V are table axes, the finger count is carried to netlist and layout, and a lookup outside the grid is refused.
     - tests/test_gmid.py: lookup against a direct operating point, scaling by finger count, one narrow and one wide finger, refused lookups outside the grid.
   * - R6
     - N = 80 from a 0.3 um finger leaves C_OM / N at 5.6 fF against 16 to 38 fF of comparator input on vrep, so the replica MIM comes out negative.
     - medium
     - N is an output bounded by C_OM over the largest vrep load plus wiring plus the smallest MIM, with a floor of 8, and the main rectifier is an array of replica units.
     - Tool test just past the N floor and the extracted vrep capacitance against C_OM / N (replica sizer, not built yet).
   * - R7
     - A pair device of one 0.3 um finger has no legal half width, so the half-width fault crashes the build instead of failing the offset row.
     - medium
     - Every pair device has at least two fingers, and the fault halves the finger count of one device.
     - input_pair_half_width fault entry on the schematic offset item.
   * - R8
     - Linear interpolation of the 64-point IFFT turns the all-ones burst into a triangle with a PAPR of 19.81 dB instead of 18.06 dB.
     - medium
     - Zero-padded IFFT for the fine grid, and the PWL written from it.
     - Test holding the PWL's PAPR within 0.05 dB of 10 log10(64) (burst waveform, not built yet).
   * - R9
     - 320 Monte Carlo runs, a 24 us gating stimulus at 1 ns steps, a serial burst record and five full fault builds exceed 60 minutes on 2 cores.
     - medium
     - Shorter stimuli with a maximum step for each segment, fault builds that regenerate only the patched cell, no Monte Carlo or RF transient in the default build, and the 2-core time measured with taskset.
     - CI time table of the README, renewed when a bench or fault is added. The switch fault rebuilds the switch alone (make switch).
   * - R10
     - A behavioural model of harvester has no vrep or gate port, so the gating and delay benches cannot run on it.
     - medium
     - The behavioural model is of control (vrep vload vss prot_en gate) and runs with the switch's transistor netlist.
     - Trip, gating and delay runs of the model within 20 % of the transistor level (Verilog-A view, not built yet).
   * - R11
     - At ss_cold with vload starting from 0 V the pair's tail current vanishes below about 0.6 V, the buffer opens the switch and vload charges only through the body diode.
     - high
     - A supply-good detector holds the switch closed until the comparator can decide and releases it with hysteresis below 0.6 V.
     - Coldstart bench at every corner, project rows coldstart_vload and coldstart_toggles. The bench runs, and the detector is not built, so the case stays open (control reference page, Supply-good detector and cold start).
   * - R12
     - With vrep resting between the two trip points, each decision moves the trip point past vrep and the loop toggles without end.
     - high
     - The legs are armed so that the loop settles in the band, by slope-sensed arming or a band detector chosen on the hold bench.
     - Hold bench at every corner, project rows hold_below_toggles and hold_in_band_toggles. The bench runs and shows 10 to 33 crossings per rest on the committed cell (signoff sim, 2026-12-23), so the case stays open until the arming is built (control reference page, Rests in the band).
   * - R13
     - A burst at -15 dBm average peaks near +3 dBm, and nothing limits vrec, vrep or vload.
     - high
     - An active shunt clamp on vrec and a 1/N copy on vrep hold 1.32 V.
     - Stress bench at tt and ss_cold, a project row (clamp and top level, not built yet). A steady +3 dBm tone on the schematic rectifier settles vrec at 1.091 V at ss_cold and lower elsewhere, listed in the rectifier reference page.
   * - R14
     - A 20 nA follower sink slews the pair's gate at 0.4 mV/ns at ss_cold, slower than vrep falls, and the switch opens about 430 ns late.
     - high
     - The follower sink is at least 1.5 times 0.6 mV/ns times the pair's gate capacitance at ss_cold, and the delay bench ramps down from the clamp level.
     - The follower sink rule of the comparator sizer, read at the steered operating point at ss_cold, and the delay_fall row at ss_cold, unmet on the schematic and listed.
   * - R15
     - Cutting the gaps of the symbol misstates the burst efficiency up to 8 times.
     - medium
     - The full symbol is scaled to -15 dBm and then cut, and the efficiency subtracts the gap losses of the removed time.
     - Test of the efficiency formula on a stand-in record and the burst row (waveform and burst bench, not built yet).
   * - R16
     - A passive diode stack carries at most about 8 times more current at 1.32 V at ss_cold than at 0.7 V at ff_hot, far below the burst current.
     - high
     - An active shunt clamp whose sense stack sets the threshold and whose wide shunt carries the current, at most 20 nA from vrec at 0.7 V at ff_hot.
     - Clamp bench at every corner, the stress row and the sensitivity row with the clamp in the rectifier cell (clamp, not built yet).
   * - R17
     - Slope-armed legs are never armed by any bench, so a reversed early-off leg passes every row.
     - high
     - The trip bench runs at the specified slopes with prot_en high and reports the switching errors and compensated delays with their signs.
     - The trip bench runs in sign-off with the legs off and then on, and the project rows compensated_rise and compensated_fall hold each compensated delay to its prediction at every corner. The fault early_on_reversed must fail compensated_rise. A scratch build with the early-off leg reversed read fall errors of +82 to +114 ns against the 60 ns bound (control reference page, Proteresis).
   * - R18
     - The replica's 4.9 GHz ripple on vrep has slopes over 2000 times the arming threshold, so a slope detector stays armed at rest.
     - high
     - The slope sense path is filtered well below 4.9 GHz and its delay counts in the arming time.
     - Hold bench with the replica's ripple added to vrep (proteretic legs, not built yet).
   * - R19
     - rppd gives 0.77 times the tt bias at ss_cold, so a 40 nA follower sink falls under the 36 nA that R14 needs, and a slow band detector acts after the hold bench counts toggles.
     - medium
     - Every bias current is sized at ss_cold and paid for at ff_hot, and each arming option is costed before the choice.
     - quiescent_power row at ff_hot, delay_fall row at ss_cold and the tool's power sum, which scales every branch by the reference spread at each corner. The arming options are not costed yet.
   * - R20
     - At ss_cold the first-stage output rests at vload with the switch open and must fall about 0.4 V to the second-stage trip, which took 108 of the 143 ns rising delay.
     - high
     - A clamp PMOS from the first-stage output to the tail, its gate set by a replica of the second-stage trip, and a closed-state clamp below the trip.
     - delay_rise and delay_fall at every corner on the schematic, the levels bench in the tool's table (trip level within 15 mV of its prediction) and a tool test of the clamp levels against the netlist at ss_cold. The crossing of mos_ss with res and cap bcs at -20 C was run once as a scratch run (control reference page), and the crossings study is open in the pending list.
   * - R21
     - 93 mV of 4.9 GHz ripple on vrep raises the vrep follower's output by 3.2 mV.
     - low
     - None in the circuit; the 3 mV counts in the offset budget.
     - Hold bench with the replica's ripple added (93 mV peak to peak at 4.9 GHz), built. The case's own figure is not separated from the oscillation of R12 yet.
   * - R22
     - With vrep resting at the trip point the second-stage output sits mid-rail and the buffer draws up to 858 nW at ff_hot.
     - high
     - A small positive hysteresis at rest, so the output stays at a rail, and the hold bench's power figure.
     - Hold bench power at every corner, project rows hold_below_power, hold_in_band_power and hold_found_power, which read up to 613.9 nW at ff_hot on the committed cell (signoff sim, 2026-12-23). Listed in the pending list as project:review:midrail_crowbar.
   * - R23
     - A leg of 1/1 um fingers enabled near the trip dumps its gate charge on the diode node and re-closes the switch at ff_hot with vrep 70 mV below vload.
     - medium
     - Legs of 0.5/0.5 um fingers, a quarter of the gate area for the same W/L, and as few fingers as the offset cap allows.
     - gating_yield at tt, ss_cold and ff_hot with 40 samples, and the trip bench's single switching on each ramp at every corner. The gating bench with its last hold moved to vload - 70 mV decided correctly at all five corners without mismatch (control reference page, Proteresis). Hold bench with the arming (a later part, not built yet).
   * - R24
     - The first-stage clamp with the first cell's currents drew 234 to 240 nW at ff_hot, over the 225 nW sizing bound.
     - medium
     - The vload follower runs at the vrep follower's current density, and the reference core at 10 nA.
     - quiescent_power row at ff_hot on the schematic, and the tool's power sum with its test just past 225 nW.
   * - R25
     - 7 us windows read a variant 30 % low at ss_cold because nbias was still charging.
     - medium
     - Each state is held until the bias net has settled (15 us open, 5 us closed).
     - quiescent_power row, with the holds in the bench.
   * - R26
     - The hold bench's rests lie outside the 1 mV in which the second stage is mid-rail, and nothing gives the rest its hysteresis once both legs are disarmed.
     - high
     - A small hysteresis element enabled while both legs are disarmed, and a hold rest that the circuit finds for itself.
     - Hold bench found rest at every corner, project rows hold_found_power and hold_found_rail (at most 10 % of the rest mid-rail). Built; the committed cell spends 22.7 to 34.4 % of it mid-rail, and the hysteresis element is not built.
   * - R27
     - With the geometric-mean buffer about 2 nA remain at ff_hot for the arming.
     - high
     - Buffer PMOS at 0.3 um or more, every arming gate in the power sum, and current won back from the reference.
     - quiescent_power row at ff_hot and the power-sum test. The geometric-mean buffer is not kept (pending row project:sizer:buffer_geometric_mean), and the current for the arming is listed as project:review:bias_budget (leg arming, a later part).
   * - R28
     - PMOS tables at zero body bias put a body-driven second stage's VSG 35 to 60 mV wrong.
     - medium
     - A forward body-bias axis on the PMOS tables (0 to 0.6 V) and the trip replica in its own n-well.
     - tests/test_gmid.py (lookup at forward bias against a direct operating point, refused outside the grid), the tool test of the clamp levels against the netlist at ss_cold, and the levels rows of the tool's table at every corner.
   * - R29
     - The geometric-mean buffer needs a class AB sink, which a fixed-sink trip replica cannot copy.
     - high
     - A class AB second stage with a whole-stage trip replica, keeping the geometric-mean buffer.
     - Not taken: the class AB attempt fell in up to 250 ns (control reference page, Buffer). The tool simulates both buffers at ss_cold and fs and keeps the small one, with its test just past the limits; listed as project:sizer:buffer_geometric_mean.
   * - R30
     - Under the 60 mV cap the compensated rise cannot reach half the baseline.
     - medium
     - The compensated-delay rows hold each simulated compensated delay to its prediction within a tolerance that a reversed leg breaks.
     - Project rows compensated_rise (10 ns) and compensated_fall (60 ns) at every corner on the schematic, and the early_on_reversed fault, which must fail compensated_rise.
   * - R31
     - The coldstart bench never shows where the supply-good detector releases.
     - low
     - A supply bench that ramps vload up and down with vrep below, and prints the release and re-engage levels.
     - Supply bench rows supply_release, supply_hysteresis and supply_held at every corner. The bench runs, and without the detector it prints no figure; listed as project:control:supply_good.
   * - R32
     - Neither arming option fits the current that the budget leaves.
     - high
     - Win the current back from the reference, and count any sense path in C_OR and the arming's sinks in the bias settling.
     - Hold bench and gating row with the arming in place, quiescent row at ff_hot and the extracted vrep load (leg arming and layout, later parts, not built yet).

Cases from the second review
----------------------------

A second reading of the plan and the specification raised five more cases. Each was checked against the plan's own figures by arithmetic, and on those figures each holds for the plan as written. Cases 1, 2, 4 and 5 need a cell that is not built yet and were not simulated. Each stands in the pending list under project:review with the rule below.

Case 3 was simulated on the rectifier and replica alone, with the sensitivity bench's source and matching network at a steady +3 dBm (schematic netlists of the default build, run on 2026-12-22). vrec settled at 1.091 V at ss_cold and between 0.897 and 1.010 V at the other corners, because the rectifier's input conductance rises with amplitude and detunes the L-match. A steady tone therefore does not take vrec past 1.32 V, but the burst, the stress bench with vload on a capacitor and the clamp are not built, so the case stays open in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Rule for the part that will build it
   * - 1
     - At ss_cold with a steady -12 dBm input and vload starting at 0 V, the tail current vanishes below about 0.6 V, the first stage rides up to vload and the buffer holds the switch open, so vload stalls well below 0.7 V. Every bench drives vload from a source and passes.
     - The control cell keeps the switch conducting until vload can run the comparator. A cold-start bench at every corner lets only the rectifier charge vload from 0 V, and vload must reach 0.7 V.
   * - 2
     - With vrep held at 0.680 V between the trip points (0.655 V and 0.716 V at vload = 0.700 V), the switch closes, the leg change moves the trip point above vrep, it opens, and the loop repeats after every RC delay. The gating bench always crosses the band at full slope and passes.
     - After each decision both legs are off (trip point at vload) until vrep has left the band, and only then is the next leg armed. The gating bench gets a case with vrep held inside the band.
   * - 3
     - A -15 dBm average burst with 18.06 dB PAPR peaks at +3 dBm, 21 dB above the power that gives 0.4 V open circuit, so an unloaded vload passes 1.2 V. No clamp exists and every bench holds vload with a source.
     - vload, vrec and vrep are clamped within the power and leakage limits, and a burst run with vload on a capacitor and no load checks the peak voltage across every device.
   * - 4
     - The follower output falls only as fast as its 20 nA sink discharges about 40 fF of pair gate, 0.5 mV/ns (0.4 mV/ns at ss_cold), slower than vrep at 0.6 mV/ns. From a 1.0 V burst peak the switch opens about 430 ns late. A delay bench whose falling ramp starts 30 mV above vload shows only 25 ns.
     - The delay bench starts its falling ramp from the highest vrep a burst reaches, and the follower sink and pair gate area are sized to slew faster than 0.6 mV/ns at ss_cold.
   * - 5
     - Cutting each gap of the 21.33 us symbol to 2 us shortens the record 8 times. Scaling the full symbol first and dividing by the cut record's time reads 40 % for a true 5 %. Scaling the cut record instead lowers the burst peak to about -6 dBm.
     - The full symbol is scaled to -15 dBm average and then cut. Load energy is divided by available energy over the same record, after the control and leakage energy of the removed gap time is subtracted.

Review of the control cell as built
-----------------------------------

The changed plan of the control cell (the reference core at 20 nA with a separate long bias diode, the fixed second-stage sink chosen from the width bounds, the follower sink read at the steered operating point, and the new branch budget) was given with the specification to one more reviewer. It ran the generated control netlist in ngspice operating-point and transient runs at tt, ss_cold and ff_hot in a scratch folder on 2026-12-22, and found the five cases below. Every figure in the table comes from those runs unless it is marked as arithmetic. The bias diode and its sinks were 0.3/20 um fingers in the netlist given to the reviewer. After the review they were shortened to 0.3/10 um, which brought the quiescent row to a figure at every corner and the gating decision at tt to 1 on the schematic (the CI run of 2026-12-22 that the README's CI table records).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - State
   * - C1
     - Both delay rows fail by several times: rise 368 ns at tt and 573 ns at ss_cold, fall 355 ns and 743 ns with vrep held at 1.32 V. The mirror diode node carries about 59 fF, 42 fF of it the gates of the two legs, which against a diode gm of 0.72 uS is about 83 ns (arithmetic). Without the legs the tt delays are still 126 and 262 ns.
     - high
     - A sizing rule that bounds the first stage's node time constants at ss_cold from the delay rows, and legs drawn at shorter length so that their gate load shrinks.
     - Open, listed under the delay rows in the pending list.
   * - C2
     - With 0.3/20 um sink fingers the bias net carries 96 um2 of gate, charged by one copy of about 13 nA, so nbias at ss_cold is 0.178 V against 0.274 V at the end of the gating bench's first hold, and every decision at ss_cold is wrong.
     - high
     - Faster bias settling, by a shorter sink unit or by a start-up path that also lifts nbias, and a check that nbias settles within a fraction of the hold at ss_cold.
     - Sink unit shortened to 0.3/10 um. The reference itself starts late at ss_cold (nbias 0.16 V at the end of the ramp), so the gating row at ss_cold stays open.
   * - C3
     - The follower sink is sized from 17.5 fF of pair gate, but with vrep at 1.32 V the vrep-side device is in triode and the run gives 82 fF at tt and 86 fF at ss_cold, so the rule needs 82 nA at ss_cold against 20.6 nA built. At ss_cold the fall takes 743 ns from 1.32 V against 443 ns from 0.8 V.
     - high
     - Read the capacitance at the clamp level, or limit how far the vrep follower output can rise so that the pair stays saturated.
     - The limit on the follower output was taken: each follower drains into a clip node, and the delay bench falls from 1.32 V. With the first-stage clamps the falling delay is 119 to 171 ns over the five corners on the schematic (tool's run of 2026-12-23), so second review case 4 left the pending list, and the extracted delay_fall row holds it from here.
   * - C4
     - At ff_hot with the switch closed the cell draws 210.5 nW, and the bias spread is 1.48 and 0.72 (tail sink 1.54 and 0.68) against the 1.31 and 0.77 that the resistor alone gives. About 14.5 nW is left for the supply-good detector and the leg arming (arithmetic).
     - medium
     - Spreads taken from simulated mirrors, and numeric budgets for the detector and the arming.
     - Open. The quiescent bench reads 225 nW at ff_hot with the 0.3/10 um unit.
   * - C5
     - The followers are single 1/5 um fingers, while the plan asks for at least two fingers on every input-stage device, and the follower sink meets its own minimum by 2 % at ss_cold.
     - medium
     - Follower fingers and areas derived from the offset budget, and a netlist with a single-finger input device refused.
     - The tool refuses a pair device of fewer than two fingers. With two-finger followers no listed follower, pair and load met both the offset budget and the headroom rule at ff_hot, so the follower rule is open.

Review of the changed comparator
--------------------------------

The change to the comparator (follower clip nodes, gate-switched legs, a second stage at minimum
length, a buffer sized for the switch gate and new branch currents) was written up as a change to
the plan and given with the specification to a fresh reviewer, together with a scratch netlist of
that change: tail 80 nA, followers 20 nA, clip diodes of 20 fingers, a two-unit second-stage sink,
a 0.6/0.13 um second stage and a 0.5/0.3 um buffer. The reviewer ran the plan's benches and decks
of its own on that netlist in ngspice in a scratch folder on 2026-12-23 and found the eight cases
below. Its figures come from those runs unless marked as arithmetic. The tool's own sizing differs
from that netlist (tail 60 nA, followers 30 nA, clip diodes of 10 and 13 fingers, a two-unit sink,
a 1.2/0.2 um second stage and a 0.3/0.13 um buffer), and the state column says what was run on the
tool's netlist afterwards.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - State
   * - C1
     - At ss_cold nbias is 0.147 V against 0.265 V settled at the end of the 5 us supply ramp, because about 51 um2 of sink gate hangs on it and is charged by one bias branch. The second-stage output sits mid-rail and the switch is closed in the first low hold (gating decision 0).
     - high
     - Less capacitance on nbias, or a start-up path that also lifts nbias.
     - A start-up NMOS from vload to nbias gated by the kick node was added. The gating bench decides correctly at all five corners on the tool's netlist without mismatch (runs of 2026-12-23). The yield with mismatch is the sign-off row.
   * - C2
     - The falling delay is 203 ns at ss_cold. The 20 nA follower sinks slew the vrep follower output at 0.43 mV/ns, and the two-unit sink pulls the second-stage output slowly through its last 0.3 V. Doubling the follower sinks gives 186.5 ns but 274.8 nW at ff_hot.
     - high
     - A class AB second-stage sink, and a follower sink boosted only while vrep falls.
     - Met on the schematic with the first-stage clamps of the next change: the falling delay is 119 to 171 ns over the five corners in the tool's run of 2026-12-23, with 30 nA on the vrep follower and the fixed two-unit sink. A class AB sink from the diode side was tried twice (attempt 12 in the control cell's History and attempt 3 in its Buffer section) and did not help the rise.
   * - C3
     - The 0.3/0.13 um PMOS pass switches of the leg gates have only about 0.36 V of VSG at the diode level at ss_cold. The enabled leg's gate is still 65 mV above the diode node 0.95 us after enabling, so the leg carries about a tenth of its current (arithmetic) and the trip bench's off error at ss_cold is -100 mV.
     - high
     - Switch the legs at their sources with the full supply as drive and leave their gates on the diode node, if the rising delay allows it.
     - The pass switches are now transmission gates of 1/0.13 um PMOS and NMOS. On the tool's netlist the trip bench at ss_cold read a falling delay of 135 ns and an off error of -81 mV, against 227 ns and -100 mV with the 0.3 um PMOS pass switch (runs of 2026-12-23, before the tail was raised to 60 nA). The source switching was not taken, because with the gates on the diode node the rise doubled (attempt 9 in the control cell's History).
   * - C4
     - 231.0 nW at ff_hot with the switch closed leaves about 27 nA at 0.7 V for the supply-good detector and the leg arming, and the 60 nA reference takes about 29 % of the total.
     - medium
     - A 2 x 10 nA core with a 10 nA bias diode, and no static clip sink.
     - The core now runs at 10 nA with a 10 nA bias diode, and the clip sink stays because the offset needs it (control cell, Follower clip). The tool's netlist reads 223.7 nW at ff_hot with the switch closed (tool's run of 2026-12-23), and the rest of the case stays open with review case C4 of the cell as built.
   * - C5
     - When a leg is enabled, its gate (up to about 190 fF, arithmetic) is dumped from vload onto the diode node, which jumps by 83 to 124 mV. At ff_hot, with vrep resting 70 mV below vload, the switch closes again 166 ns after opening and stays closed for 106 ns.
     - medium
     - Source switching as in C3, or a disabled leg's gate held at a replica of the diode level.
     - Legs of as few 0.5/0.5 um fingers as the cap allows, now five each (1.25 um2 of gate). The gating bench with its last hold moved to vload - 70 mV decided correctly at all five corners without mismatch, with the gate at least 0.695 V over the hold (scratch run on the tool's build of 2026-12-23, control reference page, Proteresis). The hold bench, which rests vrep in the band, is a later part, so the case stays listed in the pending list.
   * - C6
     - With vrep resting at the static trip and the legs disarmed, the second-stage output stays mid-rail over a few millivolts of input and the small buffer conducts from rail to rail: up to 858 nW at ff_hot and 229 nW at tt.
     - medium
     - A Schmitt buffer or a little positive feedback around the second stage.
     - Open, listed in the pending list. No bench of the plan rests vrep at the trip point with the legs disarmed.
   * - C7
     - Both legs are 11 fingers, and the static trips with one leg forced on reach +61 to +74 mV for the early-off leg, over the 60 mV cap. A disabled leg and its pass switches leak about 3.3 nA into the diode node at ff_hot, most of the -2.7 mV systematic offset there.
     - medium
     - Size the two legs apart from their own baseline delays and check the capped offsets on the trip bench.
     - Taken. Each leg has the most fingers whose predicted trip stays within 60 mV less the offset row's 15 mV at every corner, and the tool takes a finger off a leg whose simulated static trip passes that bound. The sign-off rows early_on_trip and early_off_trip hold each trip with 40 samples at every corner. Disabled, the legs move the static trip by 0.46 mV at ff_hot and by 0.02 mV or less elsewhere (legs bench on the tool's build with and without the leg fingers, scratch run of 2026-12-23).
   * - C8
     - The clip nodes leave the followers 60 to 106 mV of drain-source voltage, under the 4 UT that the plan asks of the pair. The offset with 40 mismatch samples was 13.7 mV at 3 sigma against 15 mV. The scratch netlist named two instances XC2 in one subcircuit.
     - low
     - Restore the plan's follower and mirror areas, and rename the instance.
     - The tool's rule leaves the followers 2.5 UT. The clip diodes are XD1 and XD2 in the tool's template. The vrep clip diode is widened for its sink current, which removed 1.0 mV of systematic offset, and 40 samples then read 13.75 mV at 3 sigma (signoff sim on 2026-12-23). The follower and mirror areas are unchanged.

Review of the clamped comparator
--------------------------------

The change that clamps the first stage (both clamps with their trip replica, the second stage with
its well on its gate, the 10 nA reference core, the vload follower at two units, a 70 nA tail and
the buffer's departure from the geometric mean) was written up as a change to the plan, with the
sized values and the branch currents of the tool's run, and given with the specification's limits
to a fresh reviewer on 2026-12-23. The reviewer built its own stand-in netlist from those sizes
(with its own guesses for the reference core and the leg switches) and ran it on the kit models in a
scratch folder. The stand-in drew 198 nA at tt and 322 nA at ff_hot with the switch closed, rose in
48 to 68 ns and fell in 99 to 152 ns, close to the tool's netlist. Its figures come from those runs
unless marked as arithmetic, and the state column says what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - State
   * - 1
     - At ss_cold the rising delay grew by about 3.2 ns per fF added on the first-stage output (68.1, 84.4 and 99.9 ns with 0, 5 and 10 fF). The tool's worst rise is 75.7 ns, so about 1.3 fF uses up the margin, and the n-wells of the second stage and of the open-state clamp sit on that node with no junction capacitance in the kit's schematic models.
     - high
     - A smaller open-state spacing (a 1.2/0.5 um clamp gave 66 to 78 mV and a rise of 63.2 ns at ss_cold), a wiring allowance on the node in the sizing, and the extracted cell.
     - Open, listed in the pending list. The smaller spacing was not taken, because the clamp's subthreshold current at the trip sets the systematic offset: with the clamp at two fingers the 40-sample offset read 15.1 mV at 3 sigma (scratch run of 2026-12-23). The extracted control cell will decide it.
   * - 2
     - From the figures given, 223.7 nW simulated at ff_hot leaves about 1.9 nA under the 225 nW sizing bound. The 2 nA supply-good detector alone reaches 225.1 nW (arithmetic), and the tool's sum reads 7.3 nW under the simulation.
     - high
     - A tool sum that matches the simulated closed state, and current reserved for the detector, the arming and the rest hysteresis.
     - Open, with the bias budget in the pending list. The tool's sum now reads the sink copies from the tables, and the remaining gap is the reference itself at ff_hot (15 nA simulated against 13.1 nA predicted).
   * - 3
     - A mean of -1.1 mV and 13.2 mV at 3 sigma leave 0.7 mV of offset margin, and 40 samples carry about 11 % of standard error on sigma, about 1.5 mV on the 3 sigma figure.
     - medium
     - More seeds, and an 8/2 um mirror if needed.
     - The committed netlist reads 13.7 mV (signoff sim, 2026-12-23). The row is met with 1.3 mV of margin, and other seeds are a score for the characterisation target.
   * - 4
     - A sweep of vrep at ff_hot drew up to 613 nW near the trip, over 250 nW across 1.4 mV of vrep, 558 nA of it in the buffer at mid-rail.
     - medium
     - The rest hysteresis element of R26.
     - Open, with case C6 of the previous review in the pending list, for the leg arming.
   * - 5
     - The small buffer's 0.3/0.13 um PMOS breaks the plan's 0.3 um minimum. At 0.3 um its leakage at ff_hot fell from 1.19 to 0.39 nA and the mid-rail current from 558 to 456 nA, with the fall at ss_cold unchanged.
     - low
     - Keep the PMOS at 0.3 um.
     - Taken. The tool's run of 2026-12-23 then read a rise of 75.7 ns and a fall of 173.5 ns at ss_cold.
   * - 6
     - clamp_gate sits at 81 mV at ss_cold and 72 mV at the crossing, under the 4 UT that the replica's sink needs, and at vload = 0.6 V the replica current falls from 4.0 to 1.6 nA at ss_cold.
     - low
     - A 4 UT check on the sink at every corner and at the release level.
     - Open, listed in the pending list, for the supply-good detector, whose release level sets the lowest vload.

The reviewer also found these not to be faults on its stand-in. The forward-biased second-stage well
passes 39 pA at ff_hot. With vrep at 1.32 V the clip holds the tail and the closed-state clamp carries
it, and with vrep at 0 V the open-state clamp takes half the tail. Decisions stay correct down to
0.48 V of supply at ss_cold and at the crossing. The reference started from 5 us, 100 us and 1 ms
ramps. Enabling the early-off leg moved the first-stage output towards the trip without moving the
gate. The follower meets the slew rule at ss_cold unless its output picks up more than about 6 fF of
wiring. It also noted that the follower's gate load on vrep is 110 to 114 fF with vrep clamped, so the
replica's C_OR must be derived again from the built cell.

Findings of the sign-off
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - State
   * - S1
     - The offset row at every corner read -20.8 mV at ff_hot (``signoff sim``, 2026-12-24) and missed at sf too, from disabled legs leaking into the mirror and the open-state clamp's tail at the trip.
     - high
     - Long off devices, a replica at the stage's density, and the trim XK3.
     - Met at every corner (pending list).
