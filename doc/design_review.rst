Design review of the channel plan
=================================

The plan was reviewed before any circuit existed, by working concrete cases
through it at the worst corner (R1 to R11). Cases C1 to C5 were found while
the first cut was built, a second round (S1 to S7) read the revised plan
with the first cut's schematic figures in hand, and a third (V1 to V8) the
drawn core with its logic and model. Each finding is listed with its failing case, its
severity, the fix taken and the bench or run that covers it. Severity is
*blocks* (a binding row fails without the fix) or *margin* (a row passes with
little room).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot MN1's flicker current, integrated with weight T\ :sup:`2`
       from 1 Hz, is 0.4 to 0.6 of the Johnson power with a 2000 um\ :sup:`2`
       device, because the reset does not difference 1/f away.
     - blocks noise
     - MN1 W·L at least 2·10\ :sup:`4` um\ :sup:`2`, MP1 at least 4000 um\ :sup:`2`;
       flicker integrated from 1 Hz with the window weight.
     - ``noise`` bench, ``share_mn1_flicker`` and ``share_mp1``
   * - R2
     - MN1's gate capacitance (about 20 pF) sits on the offset DAC's top plate
       and cuts its range from 0.55 V to 0.19 V.
     - blocks trim
     - Gate counted in the top plate; 7×7 um offset units.
     - ``dac`` bench (``offset_range_v``), ``trim`` bench
   * - R3
     - A bolometer read twice in 10 us is 0.78 K warmer the second time at
       85 °C, and a code found on a cold bolometer is 0.5 V off one frame
       later.
     - blocks trim, function
     - One bolometer instance per pixel with its own row switch, each started
       at its frame-periodic state T_sub + ΔT_row·a/(1 − a), a = 0.241.
     - ``channel`` bench (two pixels), ``trim`` bench (both orders)
   * - R4
     - A self-heating detector bends the integrator ramp by 1.3 % at 25 °C,
       so a linearity bench with it measures the bolometer.
     - blocks linearity
     - High-impedance test current in the linearity bench.
     - ``linearity`` bench
   * - R5
     - Top-plate charge is fixed when dac_rst releases; a register still
       holding the last row's code makes every code look like the reset code.
     - blocks trim, function
     - Code 0 forced on both arrays for all of dac_rst, released one cycle
       before any row code, one blanking row after rst_n.
     - ``sequencer`` bench (gate level, co-simulated); ``channel`` bench runs blanking
       then two rows with two codes; ``logic`` bench checks both rules at every
       cycle, RTL and gate level, and catches the planted fault of a dac_rst
       released with the row code
   * - R6
     - At DC the bolometer's electro-thermal loop gain is 7 at 25 °C, so
       ``.op`` has no valid point, and DAC top plates float.
     - blocks noise, stability
     - Detector shunted in every ``.op``/``.ac``/``.noise``; top plates and
       C_int pinned by noiseless 1 TΩ paths; op checked.
     - ``noise`` bench (``op_vbolo``, ``op_load_error_pct``), ``stability``
       bench
   * - R7
     - A 40 kΩ reference tap under the offset LSB array puts 8.2 nV/√Hz on
       MN1's gate at 85 °C.
     - blocks noise
     - Every node under the offset bottom plates at most 1.2 kΩ; VCM driven
       through 1 kΩ in every bench, its noise counted.
     - ``noise`` bench, ``share_references``
   * - R8
     - OTA noise through C_sum and the buffer's noise in the read slot were in
       no budget line; total 0.71 to 0.89.
     - margin
     - C_sh 10 pF; OTA noise as a single sample; buffer noise on the bus
       counted.
     - ``noise`` bench, ``share_ota`` and ``share_buffer``
   * - R9
     - A buffer that starts fully off needs 30 ns more to wake, 101 to 111 ns
       at −20 °C.
     - blocks settle
     - Timed from buf_en at the level shifter's input; bias and compensation
       nodes parked while off.
     - ``settle`` bench at −20 and 85 °C
   * - R10
     - row_en and smp falling on one edge let MN1 pull int 18 mV/ns.
     - margin
     - row_en 1 to 94, sample at 93, rst held whenever row_en is low.
     - ``sequencer`` bench; ``channel`` bench
   * - R11
     - A bisection trim with the sequencer in the netlist takes 74 min per
       corner.
     - blocks CI time
     - Analog netlist only, secant search, two judged runs after a 16.7 ms
       hold.
     - CI time in the README

Noted without a failing row: the offset DAC's top-plate kT/C is sampled once
a frame and is a column offset that changes from frame to frame (7 to 9 fC at
85 °C). The noise row counts only nodes switched within a row, so the
``noise`` bench prints it beside the row as ``dac_frame_fc``.

During the first cut
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - When rst opens, the noise on the summing node is frozen and integrated:
       C_sum times the reset-state noise on sum, a share the first budget
       left out.
     - blocks noise
     - The noise bench runs ``.noise`` in the reset state and counts C_sum
       times the whole noise on sum as one sample; a 10 pF reset load on int
       lowers that noise (148 µV to 82 µV at tt).
     - ``noise`` bench, ``share_reset_frozen``
   * - C2
     - The integrator's margin was checked only with C_sh attached; with smp
       open it was 52° (unity gain near the folding pole).
     - blocks stability
     - 2 pF fixed load on int and the reset load; the bench takes the smallest
       margin of reset, integrating with smp open and with smp closed.
     - ``stability`` bench, ``int_pm_deg`` (71° at tt)
   * - C3
     - The offset top plate is reset with MN1 off; its inversion charge at
       ff_hot and a VCM-ratio vtop left no trim code at ss_cold or ff_hot.
     - blocks trim
     - Offset MSB array swings vss to vdda, double-area LSB units, vtop =
       0.165 vdda chosen from a sweep at both corners.
     - ``dac`` bench (``offset_range_v``), ``trim`` bench
   * - C4
     - fsync and lsync had no direction or timing, so the sequencer and its
       user could disagree on blanking and on which row a code belongs to.
     - blocks function
     - Both are inputs sampled on the rising clock edge; lsync starts a row
       at cycle 0 when the sequencer is idle or in cycle 99, fsync with it
       makes that row a blanking row; codes are latched on that edge.
     - ``sequencer`` bench (gate level, co-simulated); ``logic`` bench (RTL and
       gate level against a reference model, lsync early and late)
   * - C5
     - The read slot was fixed at cycles 95 to 97, so two channels on one bus
       would drive it together.
     - blocks function in an array
     - A slot input sets buf_en from cycle 95 of a row to cycle 80 of the
       next; slots 81 to 94 fall back to 95. A read lasts three cycles, so
       the channels on one bus need slots at least three apart in read order
       (95 to 99, then 0 to 80): a read in slot 98 or 99 runs into cycles 0
       and 1 of the next row, and slots 99 and 0 would drive the bus
       together.
     - ``sequencer`` bench; ``logic`` bench runs two channels on one bus in
       slots three or more cycles apart and checks that buf_en is never high
       on both

Second round
------------

Held on the revised plan with the first cut's schematic figures in hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the sequencer as the kit's cells at transistor level the whole
       channel runs at about 2 CPU-minutes per simulated µs and stops at
       clock edges; blanking and two rows (31 µs) take about an hour.
     - blocks function, power, CI time
     - The sequencer's gate-level netlist runs in Icarus by d_cosim, between
       single-threshold adc bridges and dac bridges with 0.15 ns edges and
       1.7 kΩ into each level shifter; the transistor view stays a make
       target (``make channel-transistor``).
     - ``channel`` bench, ``gain_ratio`` at tt, ss_cold and ff_hot
   * - S2
     - The switch that joins the column to det sat in the bench fixture and
       its noise was not counted; at 2/0.4 µm its flicker is over one
       Johnson power.
     - blocks noise
     - The column switch is in ``cg_input`` (60/0.45 µm hv PMOS, share 0.0052
       at ff_hot); the pixel select switch stays the array's, printed apart
       at the 24/0.4 µm the array needs (0.026 at ff_hot).
     - ``noise`` bench, ``share_column_switch`` and
       ``share_pixel_switch_not_counted``
   * - S3
     - Fixed charges (frozen at reset, the buffer on the bus, kT/C, MN1 above
       its source corner) grow about 4.7 times in share from 25 °C to
       −20 °C; ratio 1.131 at ss_cold.
     - blocks noise
     - Budget by source at −20 °C; reset T-gate 20/40 µm; bus buffer with
       12.8 pF of compensation, a nulling resistor near 1/gm of its output
       stage and an AC-coupled class-AB sink (buffer share 0.188 to 0.071
       at ss_cold).
     - ``noise`` bench, every share at every corner
   * - S4
     - The OTA's sample was taken on a follower (0.43 at ss_cold against
       about 0.06 on the real loop), and the reset instant was counted twice.
     - blocks noise (figure off)
     - The OTA's sample and the front end's window both from the closed
       integrator with smp closed; the reset instant is one charge,
       (C_int + C_sum)·v(sum) − C_int·v(int), flicker left to the window.
     - ``noise`` bench; known-answer tests of the accounting in
       ``tests/test_noise_post.py``
   * - S5
     - A code searched after the top-plate reset and judged a frame later
       drifted by the plates' leakage (1889 mV at ff_hot).
     - blocks trim
     - Codes searched and judged at the row's place in the frame (first and
       last row, both orders), leakage from the devices on each plate at the
       row's code. The 4 to 19 pA read before were round-off of the pinning
       source; the devices carry 0.2 to 3 fA.
     - ``trim`` bench, ``residual_mv`` and ``drift_mv_per_k``
   * - S6
     - The logic's share of power was never simulated.
     - blocks power
     - Analog supplies from the co-simulated whole channel; the logic from
       a transient of the sequencer alone at transistor level, which passes
       the clock edge with the trapezoidal method but needs about 107
       CPU-minutes; OpenSTA's report_power with the run's activity is
       printed beside it as an estimate. Both power rows stay in
       ``signoff/pending``.
     - ``power`` bench, ``analog_off_mw``, ``analog_on_mw``,
       ``logic_sta_estimate_mw``
   * - S7
     - One drawn leaf would hide the benches' cut points (current sense,
       OTA input probe, loop break at fb).
     - blocks extracted noise and the core's stability row
     - Two leaves, front end and integrator with fb on its own pin, joined
       in an undrawn parent.
     - ``signoff/core.toml`` (DRC, LVS, ``stability_integrator_drawn`` on
       the extracted integrator stage, loop cut at fb); in the channel the
       noise bench senses copy F's current and probes the OTA's input
       capacitance on the integrator stage's pins; every channel row runs
       on the leaves' extraction. The gain row's first miss there (1.257 at
       ff_hot) was MN1 forming its channel again at each row_en and taking
       the charge out of sum, which the reset did not settle before rst
       opened; MN1's park switch keeps it conducting between rows
       (``doc/design_notes.md``), and ``channel`` and ``trim`` cover it

Third round
-----------

Read with the clean-clone run of the drawn core, the logic and the model
(28 of 31 rows met), with runs of the analog part over 12 rows at ff_hot and
tt, and with the sequencer alone at transistor level. V1 and V8 are built
here; V2 to V5 are the next step and stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A row's sample and its overload reach the next rows. At ff_hot a
       row saturated by a −10 % pixel (int 0.35 V, sum 2.62 V) made the next
       nominal row read −198 mV against −20.7 mV: the single C_sh closed
       onto int at cycle 83 still holding the previous sample. The memory
       bench on that design: the first nominal row 11.4 % (low rail) and
       12.9 % (high rail) of the held sample, the second 0.21 % and 0.53 %.
     - blocks an image artefact (a hot object smears down its column)
     - Two C_sh in ping-pong: the row's own joins int at cycle 0 in the
       reset, sel moves the buffer to it at cycle 84, and the next row's is
       cleared to vcm while rst is high (35 level shifters). An overload
       clamp across C_int in both polarities (``cells/int_clamp.spice``):
       switched by level, latched until rst, referenced to replicas of the
       OTA's cascode biases, fully off inside the swing; designed and met in
       its own bench, not joined to the channel yet, since ngspice stops at
       its trip in the whole channel (``signoff/pending``).
     - ``memory`` bench and its rows ``memory_first`` (0.1 %) and
       ``memory_second`` (0.05 %), both rails, every corner, with the
       floor of a null run added: after the low rail memory_first met (0.047
       to 0.053 %) and memory_second 0.022 to 0.080 %, missed at ff_hot;
       after the high rail open without the clamp (0.26 to 0.41 %, CI run of
       ba91baa); ``clamp`` bench (``clamp_leakage``,
       ``clamp_sum``, ``clamp_held_past_edge``); ``linearity`` sampled
       through the real timing
   * - V2
     - Floating plates leak in ngspice: over 12 nominal rows at ff_hot
       int's step grows about 2.6 mV a row, and the model's 10 mK step
       carried it (18.9 %). Two runs that differ only in the first row's
       time points read up to 1.75 mV apart two rows later.
     - blocks model_agreement; margin for the memory rows
     - Open: the step as the difference of two runs with a null pair, the
       multi-row record of the plates. The memory bench already adds a null
       run's floor to its errors.
     - ``model`` bench (open); ``memory`` bench's ``floor_first_mv`` and
       ``floor_second_mv``
   * - V3
     - The bench pixel cools from time zero, not from its own row (about
       −1.1 fC a row at ff_hot, by calculation).
     - margin (model row)
     - Open: the frame-periodic rise at the start of the pixel's own row.
     - ``model`` and ``channel`` benches (open)
   * - V4
     - The logic's transient stopped because steps crossed clock edges, and
       10 fF of shunt on every node doubles its current.
     - blocks power rows
     - Open: breakpoints before each clock edge, gear maxord 2, the smallest
       shunt that converges, the row in pieces.
     - ``power`` bench (open; ``signoff/pending``)
   * - V5
     - The top plates' reset noise is a column offset that changes every
       frame (offset plate 6.1 fC at ff_hot).
     - margin (not a locked row)
     - Open: both plates printed; blind rows in the datasheet.
     - ``noise`` bench (open)
   * - V6
     - The main figure had 2.3 % of margin at −20 °C (0.733).
     - margin
     - None required; the ping-pong's own C_sh on int through the reset
       lowers the frozen share, the column raises MP1's.
     - ``noise`` bench, every share printed
   * - V7
     - The repairs push CI past 30 minutes.
     - margin (CI time)
     - Not cut yet: the clean-clone run of ba91baa took 49.4 minutes, the
       memory bench (its rows come after the locked ones) starting last.
     - README; ``signoff/pending`` (``ci_time``)
   * - V8
     - The benches' column was one pixel on 0.5 pF; an array's has 127 more
       (about 3 pF of off switches, and 35.6 nA of leakage at ff_hot, about
       295 fC a window).
     - margin (noise at −20 °C); blocks the drift figure
     - Every fixture carries the array's column: the read pixels and the
       column's other pixels lumped (24/0.4 µm select switches held off at
       m = 127, their bolometers at the substrate's temperature with their
       frame-mean rise, 0.5 pF of wire). The trim bench warms the lumped
       pixels with the substrate for its drift.
     - every channel row on that fixture; ``trim`` bench's
       ``drift_mv_per_k`` and ``column_leak_na``

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow (``make crossed``, corners in
``corners/crossed.limits.toml``); the figures are in
``doc/crossed_corners.md``.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Crossing
     - Finding
     - Covered by
   * - sf, 25 °C
     - The stability bench's search of MN1's gate stopped after three steps
       on a second operating point with int at 3.30 V, so its margins there
       were not the working loop's.
     - The search runs to 0.1 nA and the bench fails unless int and the
       hold node sit within 50 mV of VCM; ``stability`` bench at every
       corner
   * - ss, 85 °C, 3.0 V
     - Slowest settling of all crossings, 85 ns against 100 ns; the OTA's
       gain falls to 71 dB, linearity still 0.0015 %.
     - ``settle`` and ``linearity`` benches at that crossing
   * - ff, 85 °C, 3.0 V
     - The bus buffer's phase margin was 59.3°, under the 60° of
       stability_buffer (65.1° at ff_hot): its 2/2 µm nulling resistor is
       about 267 Ω with the fast passives at 85 °C, under the output
       stage's 1/gm (about 310 Ω, its current lower at 3.0 V).
     - Nulling resistor 2/2.4 µm (about 315 Ω there): 64.87° at the
       crossing, 71.67° at ff_hot; settle at ss_cold 88.96 ns (−20 °C);
       ``stability`` bench at that crossing (``make crossed``)
   * - all seven
     - Noise, the binding figure, at every crossing: 0.7086 worst (ss,
       −20 °C, bcs passives), under 0.75; 0.54 to 0.69 elsewhere
       (schematic, ping-pong S/H and the array's column, 2026-12-21).
     - ``noise`` bench at those crossings (``make crossed``)
