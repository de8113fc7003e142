Design review
=============

The architecture plan of the front end was reviewed against the specification for ordinary operation, for limits and mode changes, and for budgets. Each finding below gives the failing case, its severity, the change made to the plan, and the test or run that covers it. A run that does not exist yet is named with the part that will build it, and that part is open in the pending list of the sign-off configuration.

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
     - Headroom check of the comparator sizer at every corner, with a case just past 4 UT, and the offset, delay and gating rows at fs and ss_cold (comparator sizer and control cell, not built yet).
   * - R2
     - With a reference on rhigh the bias currents rise 1.82 times at ff_hot, which puts control power at 256 nW before leakage.
     - high
     - One current allocation of 162 nA at tt, the resistor chosen for the smallest spread, and a tool power sum over every branch and leakage that fails above 225 nW.
     - quiescent_power row at ff_hot and a tool test with one corner just past 225 nW (reference sizer and control cell, not built yet).
   * - R3
     - The rising-edge leg placed by the paper's device name gives ordinary hysteresis in this inversion chain, and its ratio taken from the mirror's gm/ID gives about 127 mV instead of 51 mV, so the gating loop oscillates.
     - high
     - Legs named early-on and early-off and placed from the chain of inversions, k from the pair's large-signal current ratio, each offset capped at 60 mV with 3 sigma, RC time constant at least 1.5 times the early-on offset over 0.6 mV/ns.
     - Trip bench in the predicted-versus-simulated table, gating row at ff_hot, tool test of the leg side for both polarities (proteresis sizer and trip bench, not built yet).
   * - R4
     - At ss_cold no second-stage PMOS width meets both delay rows: the rising edge needs 4.2 um or more, the falling edge allows 2 um at most.
     - high
     - The level shift of R1 lowers the first stage's low level, the tool computes both bounds at ss_cold and fs and fails when they do not overlap, and a class AB sink is the alternative.
     - delay_rise and delay_fall rows at ss_cold and fs, tool test with bounds that do not overlap (comparator sizer, not built yet).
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
     - input_pair_half_width fault entry (control cell, not built yet).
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

Cases from the second review
----------------------------

A second reading of the plan and the specification raised five more cases. Each was checked against the plan's own figures by arithmetic, and on those figures each holds for the plan as written. None was simulated, because each needs a cell that is not built yet, so each stands in the pending list under project:review with the rule below.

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
