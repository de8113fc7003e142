Rectifier and replica
=====================

The main rectifier is a single-stage cross-coupled CMOS rectifier. Its NMOS pair pulls the lower RF node to vss and its PMOS pair connects the upper RF node to vrec, with each gate driven from the opposite RF node. The replica is one unit of the same circuit with its own output capacitor, and the main rectifier is drawn as N such units in parallel, so both see the same finger geometry. Every device is at the minimum length of 0.13 um, and the PMOS of a unit has twice the NMOS width (two fingers of the NMOS finger width).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Description
   * - rectifier, replica
     - rf_p, rf_n
     - differential RF input behind the matching network
   * - rectifier
     - vrec
     - rectified output with C_OM, the switch's source side
   * - replica
     - vrep
     - open-circuit replica output with C_OR, the comparator input
   * - rectifier, replica
     - vss
     - ground, NMOS bodies and the MIM bottom plates

Sizing
------

The tool sizes both cells in this order.

1. C_OM holds the ripple at twice the carrier to ``rectifier.ripple`` while the rectifier delivers the design input power (``rf.input_power``) at the burst-efficiency limit into the supply target: C_OM = eta P_in / (V_target 2 f ripple).
2. The largest unit count allowed by C_OM is N = C_OM / (vrep load + wiring + smallest MIM). Until the control cell exists, the vrep load is the gate capacitance of the follower at the architecture's starting point (two 0.3 um fingers, L 10 um, 47 nA), taken from the tables at L 5 um and scaled by gate area, the largest over the five corners. The wiring allowance is 5 fF. The tool fails below ``replica.min_units``.
3. Candidate main rectifiers between the two ``rectifier.nmos_width`` bounds (a factor of the square root of 2 apart) are each taken to their operating point at the design input power. The widest one whose open-circuit output still reaches the supply target is chosen by logarithmic interpolation. The unit count is the smaller of the bound from step 2 and the number of 0.3 um fingers that fit, and the unit finger is the width over the count, rounded down to 10 nm.
4. The matching network is designed for rectifier and replica together (N + 1 units), and C_OR is C_OM / N less the vrep load and the wiring allowance.

An operating point is found by simulation and not from a small-signal model. The rectifier's output is held at fixed voltages while an ideal differential sine drives its input for eight carrier periods, and the last four give the mean output current and the fundamental of the input current. The open-circuit voltage is the zero of the output current, found on a coarse grid and refined on a fine one, and the input admittance is read there. The L-match is designed for that admittance and gives the amplitude that the source delivers across the input, and the drive is iterated until the amplitude that is simulated equals the one delivered.

The output resistance comes from a second point with the output held 10 % below the open-circuit voltage behind the fixed network, and the tracking time constant is that resistance times C_OM. The tool fails when it exceeds a tenth of the burst width.

Matching network
----------------

The network is a differential L-match, used only in benches (``views/matching.spice``, a subcircuit ``matching src_p src_n rf_p rf_n``). A series inductance is split over both arms, and one shunt element sits across rf_p and rf_n. The shunt element is a capacitor when the rectifier's own capacitance is below what the match needs, and an inductor otherwise. Each inductor carries its loss as a series resistor of omega L / Q with Q from ``rf.inductor_q``. Capacitors are ideal. The series reactance cancels what the shunt element leaves, and the shunt element is solved so that the real part seen from the source equals 50 Ohm, with both losses included. With Q made very large the result equals the closed-form L-match, which the tests check.

Sensitivity bench
-----------------

``benches/sensitivity.sp`` drives rectifier and replica from a floating 50 Ohm differential source through the matching network at 2.45 GHz. The source's open-circuit peak amplitude is sqrt(8 R P) for the available power P, so -12 dBm is 0.1589 V. Both outputs are open. The run covers 3000 carrier periods and keeps the last 300 (a tenth of the record).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - pav_dbm
     - available power computed from the source elements as simulated
   * - drift_mv
     - change of the mean of vrec between the first and last 12 ns of the kept tenth
   * - voc_v
     - mean of vrec over the last 12 ns, printed only when the drift is under 1 mV
   * - rin_kohm, cin_ff
     - parallel resistance and capacitance at the input of rectifier and replica, from the fundamentals over the kept tenth
   * - amplitude_v
     - peak differential amplitude at the input

The bench was run once in the tests against a stand-in of 8 kOhm in parallel with 100 fF and an output held at 0.55 V, and every figure read back within 1 %.

Wiring across the input
-----------------------

The drawn array adds wiring and junction capacitance across rf_p and rf_n that the schematic lacks, and a high-impedance L-match is detuned by it. A small-signal run at 2.45 GHz and tt (rf common mode 0.3 V, both outputs held at 0.7 V, run on 2026-12-22) gave 127.5 fF across the input of the schematic rectifier and replica and 197.9 fF for the extracted ones, with 23 units. The difference of 70.4 fF over 24 units is kept as an allowance of 2.93 fF per unit, placed across the input in every operating-point run, so the network is designed for the drawn array. The tool's own schematic run of the sensitivity bench adds the same capacitance across the input. signoff runs the bench on the extracted netlists, which carry the wiring themselves.

Before the allowance, the network designed for the schematic left the extracted rectifier at 0.27 V of input amplitude and vrec at 0.21 V, still rising by 7.4 mV over the last tenth of the record (signoff run on 2026-12-22).

Results
-------

The default build (``python -m kauri_gate specs/sg13g2_0v7.toml``, run on 2026-12-22) sized the cells as below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Units N
     - 23
   * - Unit NMOS, PMOS
     - 1 x 1.29 um, 2 x 1.29 um, L 0.13 um
   * - C_OM
     - 849 fF (one MIM of 23.73 um square)
   * - vrep load, wiring allowance
     - 24.5 fF, 5 fF
   * - C_OR
     - 7.4 fF (2.16 um square)
   * - Output resistance, tracking time constant
     - 1.9 kOhm, 1.6 ns
   * - Series inductance, shunt inductance
     - 31.93 nH (14.0 Ohm), 76.30 nH (33.6 Ohm)
   * - Network efficiency
     - 60.1 %

The same build printed the operating point at -12 dBm, tt, beside the schematic sensitivity bench with the wiring allowance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Limit
   * - voc_v
     - 0.696 V
     - 0.675 V
     - at least 0.4 V
   * - rin_kohm
     - 8.08
     - 10.66
     -
   * - cin_ff
     - 186.7
     - 195.3
     -

The predicted input resistance is a quarter lower than the bench's. The prediction drives the rectifier with a pure sine, while in the bench the network passes the rectifier's harmonic currents back into the input voltage, and the open-circuit conductance is a small difference of large currents. The open-circuit voltage, which the sizing uses, agrees within 3 %.

The extracted replica (``signoff extract``, run on 2026-12-22) holds 7.34 fF of MIM and 3.63 fF of wiring on vrep, under the 5 fF allowance. With the predicted vrep load of 24.5 fF this is 35.5 fF, 96.2 % of C_OM / N (36.9 fF). The tests repeat this comparison on every build, within 15 %.

Overdrive at the burst peak
---------------------------

A burst at the average input of the burst row peaks near +3 dBm. The sensitivity bench run with a steady +3 dBm tone (the deck with pav_dbm changed and the wiring allowance added, schematic netlists of the build above, run on 2026-12-22, not part of CI) settled vrec at the values below. The rectifier's input conductance rises with amplitude and detunes the L-match, so the output stays well below a linear extrapolation.

.. list-table::
   :header-rows: 1

   * - Corner
     - vrec (V)
     - Input amplitude (V)
   * - tt
     - 1.001
     - 1.264
   * - ss_cold
     - 1.091
     - 1.367
   * - ff_hot
     - 0.897
     - 1.145
   * - sf
     - 0.994
     - 1.252
   * - fs
     - 1.010
     - 1.276

These are steady-tone values. The burst itself, the clamp and the stress bench with vload on a capacitor are not built yet.
