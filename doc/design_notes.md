# Design notes

Each entry is a failure met while building the channel, with its cause and
the fix. Figures are from the schematic at tt unless a corner is named.

## Front end and DACs

**MP1's bulk on det bootstrapped the bias gate.** det moves from blanking into
the row, and the gate follows it through MP1's well, so code 0 landed 0.4 V
above vtop and missed ss_cold. Fix: MP1's bulk to vdda; the remaining
bootstrap is 0.01 to 0.06 V.

**No offset trim code at one of ss_cold and ff_hot.** The top plate is reset
while the load switch is open, so MN1's source and drain sit at vss and at
ff_hot its channel is inverted; once a row lifts its source by 1/3 V, code 0
lands 0.1 to 0.35 V above vtop. With the MSB array swinging vss to VCM, ff_hot
needed vtop below 0.61 V and ss_cold above 0.62 V, and a divider of vdda or VCM
moves 20 % the wrong way between them. Fix: the offset MSB array swings vss to
vdda, the LSB units are doubled so the LSB span and its 1.2 kΩ tap stay near
14 uA, and vtop = 0.165 vdda, chosen from a sweep at both corners. Trim codes
now sit at 19 % (ff_hot) and 81 % (ss_cold) of full scale.

**Reset switch leakage.** The PMOS half of the top-plate reset T-gate leaks
1.3 pA through its well junction at ff_hot, 0.4 mV of droop over a frame on
the offset gate. Fix: an NMOS-only reset switch (2.4 fA).

**Negative LSB steps in the dac bench.** The 13.6 kΩ bias LSB tap, shared by
two DACs, did not settle in 100 ns per code. Fix: the bench gives each DAC its
own references and 500 ns per code.

**Offset code search oscillated** and produced array codes above 127. Fix:
secant steps on ln(i_load/i_det), with the code clamped to 0..12827.

## Integrator and S/H buffer

**OTA gain 84 dB.** NMOS cascodes at L = 0.5 um (gm·ro about 50) and folding
sinks at the edge of saturation. Fix: 1 um cascodes, 20 um sinks and a
rhigh resistor that lifts the cascode gate; the gain is now 96 dB.

**Integrator phase margin 52° with smp open and in reset.** A light load puts
the unity-gain frequency near the folding pole. Fix: a fixed 2 pF at int and
a 10 pF reset load from int to vcm, shorted while integrating. The smallest
margin over the three states is now 71° at tt.

**Buffer feedback polarity.** With an NMOS pair and a PMOS mirror, the
inverting input is on the diode side. Fix: inputs swapped.

**Buffer tail at 244 uA instead of 150 uA.** A 2 um wide diode mirrored into
10 um fingers (narrow-width effect). Fix: equal 2 um fingers throughout.

**Falling settle 201 ns.** At enable, the source switches pull charge through
the gates of the tail and output sink, so their bias line drops 130 mV and
takes 100 ns to recover. Fix: 4 pF on the bias line; 57 ns.

**Parked buffer nodes floated.** With the enable switches in the sources of
the tail and of both output devices, and their gates still biased, the output
and the two source nodes formed islands between off switches, and the
channel's operating point failed. Fix: the switches moved to the drains, so
each parked current source holds its own drain at its rail, and the output is
high-Z. The drain switches took away the source degeneration and the on
current rose to 600–627 uA at tt; both currents were cut to 0.8 of their old
values (tail 120 uA, output 280 uA), giving 504–523 uA in the slot.

**Buffer slew.** Falling slew was 28 V/us at tt, 85 °C. After the drain
switches it is 47 V/us at tt but 32.5 to 35.6 V/us at ss_cold, under the 40
V/us target of the plan, limited by 120 uA on 3 pF and 280 uA on 8 pF. A
100 fF charge-cancelling capacitor from enb to the bias line over-cancelled
(29–38 V/us), and a class-AB feed-forward (1 pF from the Miller node to the
sink's gate) raised the margin to 75° but stretched the rising settle to
70–100 ns; both were removed. Settling still meets its row at every corner
(55 ns worst).

**Stability bench had no operating point.** A floating reset-load plate, the
OTA left open-loop at DC, and floating parked-buffer nodes. Fix: the load
plate goes to vcm, a 1e12 H inductor across C_int closes the loop at DC only,
and the bench pins the C_sh top plate through 1 GΩ (1 TΩ left it 0.57 V off
int at ff_hot, against the switch leakage).

## Level shifters, bias and sequencer

**Shifter bench thresholds.** `meas ... val={vdd/2}` failed, since parameters
are not vectors inside `.control`. Fix: thresholds from `let` on the supply
vectors, substituted with `$&`.

**Flop outputs undriven after mapping.** Yosys's `check` saw every flop
output as undriven after `dfflibmap`, as it did not know the cells' pin
directions. Fix: `read_liberty -lib` before synthesis.

**Netlist pin order.** Yosys's `write_spice` gives the Liberty pin order and
no supply pins. Fix: `flow/spice_from_yosys.py` writes each instance in the
order of the kit's cell SPICE, from the JSON netlist.

**Bias current spread.** Each 5 uA sink is VCM over an rppd resistor less an
NMOS gate-source voltage, so it is 3.58, 5.00 and 6.76 uA at ss_cold, tt and
ff_hot. The OTA and the buffer meet their rows over that spread; a
resistor forced to VCM by a small amplifier would halve it.

**Transistor-level sequencer stops at a clock edge.** ngspice stops with
"timestep too small, trouble with node clk" after 1 to 10 us of a run; a
plain chain of 60 of the kit's dfrbpq flops stops the same way at 9.6 us, so
it is neither the sequencer's logic nor its sources. Tried without success:
reltol 1e-3 with KLU, 50 fF on clk, the trapezoidal method, a buf_8 clock
driver, a smooth clock edge, itl4 = 100, a 50 Ω and 1 pF clock, 2 fF on every
net, gmin 1e-10 with rshunt 1e10, and rshunt 1e12 (which passed 6 us but not
the whole run).

## Channel benches

**Bolometer model returned NaN in the operating point.** During gmin and
source stepping a Newton iterate of the thermal node can take the absolute
temperature through zero, and exp(Ea/kT) overflows. Fix: the rise is clamped
to -50..500 K inside the expressions; no physical state comes near either
limit.

**Channel operating point failed (gmin and source stepping, then the
transient fallback with "timestep too small").** Nodes with no DC path: the
parked buffer's source nodes, the bus while no buffer drives it, the column
line and det while no pixel is selected, and the hold node while smp is
open. Fix: the benches terminate the bus (100 MΩ to VCM, the readout's
input) and give the column line its 10 GΩ leakage; the sequencer's reset
state holds rst, smp and dac_rst high until the first blanking row, so the
hold node and the top plates start defined; the parked buffer was reworked so
that no node of its own floats (above).

**Noise bench top plates sat at 6 mV instead of their pins.** A 1 TΩ pin
carries 1 pA per volt, and the off reset switches leak more than that, so the
top plates went to their leakage level. Fix: each pin is a noiseless
integrating servo (DC gain 1e5, 1e-10 A/V), which holds the top plate within
microvolts and is above 10 TΩ at 1 Hz.

**Trim search too slow.** A 20 us run of the analog channel (about 700
transistors, 508 capacitor units) took 60 to 170 s, and a search needs 10 to
12 of them. Fix: a search run uses a 10-cycle blanking row (the top plates
need only their reset, not a whole row), which halves it; the judged runs
keep the full blanking row and the 16.7 ms hold.

**Judged trim runs lose the top-plate charge in ngspice.** After blanking and a
16.7 ms hold, the bias gate had risen 34 mV and the offset gate 4.5 mV at tt,
and the judged residuals came out near +1 V against 2 mV in the search. The
hold has no physical cause for it: an operating point puts the reset switch's
leakage at 0.2 fA (tt) to 2 fA (ff_hot), a microvolt over the frame. A probe
of the reset switch on one large cap_cmim holds to 5 uV; the same switch on
254 unit cap_cmim, or on 254 plain 55 mΩ + 24 fF branches (the cap_cmim
subcircuit's series resistor), drifts 19 to 126 mV over 16.7 ms, with a
sign and size that change with the step limit (2 to 1000 us), the
integration method and the matrix solver (KLU 3 to 126 mV). It is round-off
in the floating node's 254 stiff branches (55 mΩ against femtofarads), not a
leakage. Fix: the trim bench takes each top plate's leakage from an
operating point at the hold state (the plate held at its reset level by an
ideal source, whose current is the leakage), and a hold row injects what
that leakage carries in 16.7 ms.

**Top-plate leakage breaks the trim row.** That operating point gives 4 pA
into the bias top plate and -1.3 pA out of the offset top plate at tt, and
19 pA and 5.6 pA at ff_hot, where the plan counted on femtoamperes of
junction leakage. The directions match gate current in the kit's model:
MP1's gate sits 2.5 V below its well (bulk on vdda, chosen against the
bootstrap above), MN1's 0.5 V above its bulk, on 5120 and 20480 um². Over a
frame the bias gate moves 5 mV at tt and 25 mV at ff_hot, which is 0.5 %
and more of the detector current, and the judged residuals come to 113, 96
and 1889 mV at tt, ss_cold and ff_hot against 50 mV. Not fixed yet; the
candidates are a larger bias top plate, a lower gate-to-well voltage on MP1
(a separate well bias), or a code search made at the row's place in the
frame, since a fixed droop at a fixed row is a trimmable offset.

**Whole-channel run too slow for CI.** With the sequencer as transistors the
channel runs at about 2 CPU-minutes per simulated microsecond (about 1000
time points a microsecond at 0.2 s each); the analog part alone with bench
strobes takes 150 points a microsecond, and the sequencer alone 115. Every
clock edge forces short steps on the whole matrix. The 31 us function run
takes about an hour, so the function rows stay open; the power bench runs the
analog part and the sequencer apart and adds their supply power. The
sequencer's own run then stopped at 4 us at a clock edge even with 10 fF on
every node (the 60-flop chain had passed 30 us with it), so the power rows
stay open too, with the analog part's 0.248 mW (buffer off) and 2.25 mW (in
the slot) at tt.
