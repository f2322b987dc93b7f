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
frame, since a fixed droop at a fixed row is a trimmable offset. Later found wrong: those currents were round-off in the pinning
source, not gate current (see "The top-plate leakage was round-off, not gate
current" below).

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

## Trim, droop and crossed corners

**The top-plate leakage was round-off, not gate current.** The first droop
figures (4 pA into the bias plate at tt, 19 pA at ff_hot) were the current of
the source that pinned the plate in an operating point. That current is the
sum of 254 branches through the cap_cmim subcircuit's 55 mΩ series resistor,
and it moves with the solver's settings, not with the circuit: 9.5 pA at tt
with the project's options, 26 pA with gmin 1e-15, 35 pA with abstol 1e-16,
and 17 pA into a bias DAC with no MP1 at all. The kit's hv PSP cards carry no
gate current (iginvlw and igovw are zero), so MP1's and MN1's gate currents read
exactly zero, and the only DC path onto a plate is its reset switch's drain:
0.18 fA at tt and 2.2 fA at ff_hot (2.7 fA at 90 °C). Over 16.7 ms that is
microvolts on the gate. Fix: the trim bench takes each plate's leakage from
the terminal currents of the devices on it (reset switch drain, MP1 or MN1
gate) in an operating point at the row's code, and never from the pinning
source. The 16.7 ms transient that drifted 19 to 126 mV is the same round-off
integrated over a frame.

**Offset search stuck at the integrator's rails.** Starting 2000 codes apart,
both first residuals sat near a rail, the secant step was clamped to the range's
end, and the false-position steps crept in from a clipped bracket: 6 runs and
still 1 V off at tt. Fix: the search reads int 1 µs after rst falls as well, and
once the residual nears a rail it uses that early step scaled to the whole
window, which keeps growing with the distance from the code. The search now
takes 5 runs a pixel at tt.

**Leakage operating point did not converge** (gmin and source stepping failed,
then a transient op that did not finish in minutes). At the hold state smp is
open and the S/H hold node has no DC path. Fix: the leakage deck closes smp;
the S/H carries nothing to the top plates.

## Noise accounting, the column switch and the buffer

Figures in this section are from the noise bench on the schematic unless a
standalone probe is named (a deck of the front end or of the S/H buffer
alone, at the corner given).

**Noise bench took 19 minutes at ss_cold.** Every operating point of the
bench (10 460 equations) failed Newton's first attempt and went through
dynamic gmin stepping, about 2700 iterations and a minute each, and the
bench makes about 20 of them. Fix: nodesets on the level shifters' latches,
the OTAs' inner nodes, the parked buffer, the front end and the summing
nodes. The op now converges in 58 iterations at ss_cold and the bench runs
in 9 minutes there. At tt the first version still timed out at 30 minutes:
the nodesets held the rst, smp and en shifters in the state of the first op,
and the op after rst opened then failed gmin stepping, source stepping and
the transient fallback. Those three shifters are left out now. The same op
was ill-conditioned by the noiseless DC servo across C_int (DC gain 1e5 into
a TΩ node), so the DC path across C_int is now a noiseless 1e12 H inductor,
as in the stability bench, which leaves 1 % of C_int's current at 1 Hz.

**OTA sample counted on the follower (S4).** The OTA's noise at the sample
was taken on copy F, a unity follower with about 2 pF on its output, and
gave 0.43 of the Johnson power at ss_cold. Taken instead on the closed
integrator with smp closed (copy I, hold node), where the loop gain is about
0.48 and 13 pF hang on int, it is 0.039. A first version integrated the
white part on hold from 1 Hz and read 0.21: below about 10 kHz that part
rises as 1/f, since the OTA drives a current through the front end's output
conductance onto C_int. That current belongs to the window, so the sample now
takes the density below 1/T at its value at 1/T.

**Window from the follower's sense current.** Copy F's current showed the
front end's noise unfiltered up to 1 GHz, where the follower loses its loop
gain; MN1 read 0.26 at ss_cold. The window now takes each front-end
generator on copy I's hold, times 2 pi f C_int (C_int as the loop sees it,
from a test current), so the loop and the S/H filter it as they do the
signal. MN1 reads 0.107 degenerated and 0.019 above its source corner.

**Reset instant counted twice.** The reset switch was counted once in
kT·C_int and again in C_sum² v²(sum), and the OTA's noise at rst's fall sat
both in the follower's window and in the frozen term. The frozen charge is
now one .noise output, Q = (C_int + C_sum) v(sum) − C_int v(int), with the
reset switch in it (1.4 kT·C_int at ss_cold) and flicker left to the window.
The front end's noise that rises above its flat level is blue, and the
window counts it at both ends, so the window keeps half of it and the end at
rst's fall is the frozen term's.

**Frozen charge at reset, 0.37 at ss_cold.** The largest parts were the
front end's fast current noise (MN1 0.13, MP1 0.059, load switch 0.022),
which the island of sum keeps for about R_sw·C_island before rst opens, and
the reset switch (0.088). A larger or smaller reset load did not move it
(0.369 at 20 pF, 0.380 at 4 pF, standalone reset-state deck at ss_cold). A
wider reset T-gate shortens R_sw: 8/16 um gave 0.314, 20/40 um 0.258, and
20/40 um is used. Of the 0.258, 0.099 is the PSP model's induced gate noise
on MN1 and MP1, flat on Q from 30 MHz to 300 MHz, far past their f_T of
about 1 MHz. The NQS variant (rfmode=1) gives the same rise on a probe of MN1
alone. It is still counted, and printed beside the frozen term.

**Buffer on the bus, 0.22 at ss_cold.** A standalone probe of the S/H and
buffer puts it in equal parts on the nulling resistor, the input pair, the
mirror, and the output pair M6/M7, which is about 2.5 kT on the 5 pF bus
whatever C_c is. Attempts (standalone probe, ss_cold):
1. C_c 9 pF: 0.144, margin 82°, but the slew fell to 11 to 12 V/us and the
   settling to 141 ns. Needs a class-AB input stage inside the slot's power.
2. Nulling resistor halved (rppd 4/7 um) with C_c 3 pF: 0.153, margin 51°.
3. Mirror 40/2 um: 0.171 and 65.5°, but the follower's offset rose to 6 to
   8 mV, since the mirror left M6's current density.
4. C_c 5 pF, kept: 0.161, margin 85 to 94°, settling 83 ns (ss_cold) and
   85 ns (ss, 85 °C).

**Column switch and pixel select switch.** A standalone front-end probe at
ff_hot (1.000 V across a 27.3 kΩ bolometer) gave the column switch 0.0025
at 100/0.45 um, 0.006 at 60 um, 0.012 at 40 um and 0.057 at 20 um; 60 um is
used. The array's pixel select switch, 2/0.4 um in the first fixture, gave
29.9 there, nearly all flicker, which falls about as W^-3 at a fixed current:
0.33 at 10 um, 0.051 at 20 um, 0.032 at 24 um. The fixture now holds
24/0.4 um, the size the datasheet requires of the array.

**Settle bench fell back to a transient operating point.** The follower
check's first op after the falling step failed gmin and source stepping at
ss_cold. Fix: nodesets on both buffers and the enable shifters, and the
follower's operating points run before the transients. Every op of the
bench now converges by gmin stepping at ss, tt and ff, at -20 and 85 °C.

**A row's code depends on the row before it.** At ff_hot the +10 % pixel's
code, searched alone after blanking, left -1.4 mV there but +90.8 mV when it
followed the -10 % pixel, and the -10 % pixel's code left -148 mV after the
+10 % pixel. At the same code the offset plate sat 9 to 16 mV apart before
row_en rose (0.6636 V after blanking, 0.6542 V after the other pixel's row),
and the bias plate, whose code had not changed, 2 mV apart. Fix: codes are
settled in each order at each place. Each pair is run, and each row's code
moves by the steps that its pixel's search slope gives while a step beats
the residual (at most two moves); the last run of the pair is the judged
one. At ff_hot the +10 % pixel after the -10 % pixel moved 5 codes, to 6.4 mV.
The plate's shift does not move with the solver's tolerance: the same pair
at ff_hot with reltol 1e-5 puts the offset plate 9.3 mV and the bias plate
1.9 mV apart, as with 1e-4, so it reads as the gate charge of MN1 and MP1 at
a state left by the row before, not as round-off. The residual itself moved
by 7 mV between the two tolerances (82.3 against 89.8 mV) at ff_hot.

**Buffer on the bus, 0.188 at ss_cold in the channel.** The standalone probe
(S/H on C_sh, buffer into 5 pF, .noise 1 Hz to 1 GHz, ss_cold) read 76 uV on
the bus, flat at 5 to 6 nV/rtHz from 1 MHz up to 100 MHz, though the loop's
unity gain was 36 MHz. Cause: the 7 um rppd nulling resistor put a
left-half-plane zero near 40 MHz, under the second pole, so the loop gain stayed
near 1 up to the second pole and the closed loop passed the noise of every
device to 150 MHz; the resistor itself gave 34 uV. Halving it alone gave 67 uV.
Fix, in miller_buf:
- C_c 12.8 pF with a 2 um rppd nulling resistor (about 1/gm of the output
  stage). 1 um leaves 0.9 dB of peaking in the closed loop; without one, 8 dB.
- Current moved from the output stage to the tail: tail 270 uA (108x), pair
  200/0.5 um, output 150 uA (60x) quiescent, XM6 300/0.5 um. The slew stays at
  16 to 18 V/us at ss on the larger C_c.
- The sink's gate is AC-coupled to the Miller node (1.9 pF, 0.76 of the swing
  above about 0.5 MHz) and biased from vbn over 330 kohm of rhigh, so the sink
  pulls the bus down with more than its quiescent current and adds its gm to
  XM6's. No bias loop, so no start-up state.
In the probe 47 uV, of which the nulling resistor 24, XM7 20, XM6 19 (the
output side, about 2 kT on the 5 pF bus whatever its gm or C_c), each input
device 16 and each mirror device 11. In the channel: buffer 0.071 at ss_cold
(ratio 0.807 to 0.731), 0.015 at tt (ratio 0.570 to 0.546), 0.004 at ff_hot
(ratio 0.646 to 0.643). Settling 86 ns at ss (85 before), 58 at tt, 39 at ff;
buffer margin 70, 69 and 65° (94, 91 and 85° before), integrator margin
unchanged; parked current unchanged, on current about 10 uA more at tt (power
bench: analog part 0.242 mW off, 1.94 mW on); follower offset 1.1 to 2.6 mV,
since XM6 runs at half the mirror's current density. XM6 at 240 um cut the
offset to 0.7 to 1.5 mV but stretched the settling at ss, 85 °C, to 96 ns. A
share of 0.05 would need about 39 uV in the probe; the output side alone gives
36.

**Stability bench on a second operating point.** At the sf crossing the
bench printed margins of 84 and 91 deg with int at 3.30 V and the hold node
at 0.22 V: its secant search of MN1's gate stopped after three steps at a
point where the railed OTA carried no current through the DC path across
C_int. Fix: the search runs until the imbalance is under 0.1 nA (eight steps
at most), and the bench fails unless int and the hold node sit within 50 mV
of VCM and the imbalance is under 10 nA.

## Whole channel with its sequencer, and power

**Whole channel too slow with the sequencer as transistors (S1).** Fix: the
channel's sequencer instance takes one of two views by include:
build/sequencer/sequencer.spice (the kit's cells as transistors) or
build/sequencer/sequencer_cosim.spice, written by flow/cosim_view.py: the
gate-level netlist compiled by iverilog inside flow/sequencer_cosim.v, run
by d_cosim between adc bridges with one threshold (vddd/2) and dac bridges
with 0.15 ns edges, then 1.7 kΩ (a _1 cell's drive from its Liberty
transition) into each level shifter, and the cells' input-pin capacitance on
each input. Delay from the clock edge to a strobe at its level shifter's
input: about 0.5 ns.

**Co-simulated channel: operating point failed.** d_cosim's outputs are 0
until Icarus first runs, which is after the operating point, so that point
saw rst, smp and dac_rst low: top plates and hold node floating, gmin and
source stepping failed twice, and ngspice fell back to a transient operating
point (about 100 s of the run). Fix: the wrapper sends those three inverted
and an inverting bridge restores them, so the operating point is the
sequencer's reset state; gmin stepping converges.

**Co-simulated channel: 25-minute time-out at tt.** 850 time points per µs
against 150 for the analog part with bench strobes. The clock's 172 fF of
cell pins on the bench's 100 Ω is a 17 ps time constant, which held ngspice
to picosecond steps after each clock edge (50 points a cycle in the
sequencer alone, 27 without that capacitor; a smooth clock without
breakpoints changed little). Fix: the view leaves out the clock pins'
capacitance (the other inputs keep theirs); with the operating-point fix, 2
µs of the channel went from 193 s to 33 s.

**Search run stopped at the row's end.** Without the 10 fF shunts of the
transistor-level logic, search run 8 at tt (offset code 8009) stopped at
11.2 µs with "timestep too small, trouble with node vcm", where all code bits
and strobes switch at the row's end, after its measures. Fix: a search run
ends 50 ns after its last measured instant (the bias search's runs end at
mid-row, half as long). The co-simulated channel and its searches run
without the shunts; the transistor view keeps them in both.

**Transistor-level sequencer for the logic's power (S6).** The deck of the
sequencer alone (blanking and one pixel row, 20.35 µs, 5 fF per output, 10
fF on every node) stopped at 4 µs at a clock edge with its own `.options
reltol=1e-3`. Attempts at tt:
1. Without that line (the header's gear, reltol 1e-4): no stop, but not
   done after 29 CPU-minutes; the run was capped at 30 minutes.
2. `method=trap` (reltol 1e-4): 6 µs without a stop, 8378 points in 1888 s
   (1400 points a µs, 0.22 s each): the row would take about 107 CPU-minutes.
3. `method=trap reltol=1e-3`: stopped at 16.05 µs, "timestep too small,
   trouble with node smp", after about 40 CPU-minutes.

Trap at reltol 1e-4 passes the 4 µs clock edge, but the sequencer alone at transistor
level takes an hour or more for its row, outside CI's time, so power_off and
power_on stay open. The power bench prints the analog supplies from the
whole channel with the sequencer co-simulated, 0.243 mW with the buffer off
and 2.076 mW in the read slot (tt, schematic, 2026-12-20), and OpenSTA's
report_power of the netlist with the co-simulated run's activity (typical
Liberty, 5 fF per output), 0.038 mW, as logic_sta_estimate_mw; that
estimate is not a transient. With LETHE_SEQUENCER=transistor (make
channel-transistor) the bench adds the sequencer alone at transistor level
(method=trap) and prints off_mw and on_mw.

**Whole channel with the sequencer as transistors (make channel-transistor).**
Its judged deck alone (tt, the codes above, gear, 10 fF shunts), set to end at
5 µs: not done after 20 minutes (more than 15 CPU-minutes), no stop printed.
At 2 CPU-minutes per simulated µs (first cut) its 31 µs need an hour or more.

Function with the sequencer co-simulated (schematic, 2026-12-20): gain ratio
0.921 (tt), 0.863 (ss_cold), 1.043 (ff_hot). The bench took 14, 26 and 19
minutes on a machine loaded with other runs; the code searches take 10 to 13
runs, and the 31 µs run 6 to 10 minutes.

**Trim bench over its CPU target.** At tt the bench takes 20 CPU-minutes (22
ngspice runs: 3 bias runs, 8 single-row search runs, 8 pair runs, 3 leakage
operating points) against a target of 12. A run of the analog channel costs
about 9 ms a Newton iteration, nearly all of it the PSP evaluations of about
600 transistors, and a row needs about 1700 time points. Tried: the sparse
and KLU solvers (92 against 105 s for one search run, the same time points);
reltol 1e-3 for the searches, which cut a run by 40 % but moved a residual
near zero by 5 to 14 mV, so only the bias search keeps it; the early-step
residual and first codes from a line through the tt and ff_hot codes, which
took the -10 % pixel's search from 5 to 3 runs at tt and from 11 to 7 at
ff_hot. Still open.

Trim with these fixes (schematic, 2026-12-20, cells as in the working tree
after 06:10 UTC): worst judged residual 2.15 mV at tt, 8.35 mV at ff_hot and
0.40 mV at ss_cold against 50 mV; drift 0.0012 mV/K at tt and 0.024 mV/K at
ff_hot; device leakage at the codes -0.25 fA (bias plate) and -0.19 fA
(offset plate) at tt, -3.3 fA and -1.9 fA at ff_hot. The drift stays three
orders under the 25 mV/K that would call for MP1's well on its own tap, so no
well-bias attempt was made.

**Where the noise row stands.** With the accounting above, the 20/40 um
reset T-gate, the 60 um column switch and C_c = 5 pF, noise.ratio is 0.807
at ss_cold (missed), 0.570 at tt (noise bench, 2026-12-20) and 0.646 at
ff_hot (the same deck run by hand at ff_hot, before the C_int servo became
the inductor). At ss_cold the shares are: frozen at reset 0.258, buffer
0.188, MN1 degenerated 0.107, OTA sample 0.039, MP1 0.025, MN1 above its
corner 0.019, S/H kT/C 0.011, the rest under 0.005. The levers left are a
clamp at the S/H input that samples int just after rst opens (it needs its
own strobe from the sequencer) and a class-AB input stage that lets C_c
grow to 9 to 12 pF inside the slot's power.

## Sign-off time and records

**CI over its 30 minutes.** A clean-clone `.ci/run` took 43 minutes on 8
cores (2026-12-20, with other records running beside it). Cause: the trim
bench (24 to 29 ngspice runs a corner, each about 9 ms a Newton iteration on
about 600 PSP transistors), the noise bench (about 20 operating points and
four noise sweeps a corner) and the whole channel (6 or 7 search runs and a
31 us run) each take 15 to 30 minutes a corner. Done so far: the DAC range
moved to its own deck (dac_range), the code sweeps run at reltol 1e-3 (the
steps read the same to seven digits, 177 to 127 s a run at tt), the trim
bench runs its two orders at once, and the channel's offset search starts
from a line through the corner codes (6 or 7 runs instead of 10 to 13).
Still over the target.

**Operating points through gmin stepping (CI time).** A clean-clone run of
commit 5732008 took 50 minutes with other runs beside it (noise 30 and 36
minutes at ss_cold and ff_hot, trim 42 and 34). Cause: at ss_cold and ff_hot
every operating point went through dynamic gmin stepping: in the noise deck
about a minute each, some 20 of them, and in each trim and channel run 38 of
135 CPU-seconds. A deck whose every node was set to its solved value
converged in 7 s; setting groups in turn showed the level shifters' latches
and outputs, then the analog bias nodes, as the ones that mattered, while a
partial set with values off by a few tens of mV could make it slower than
none. Fix: nodesets on every level shifter's nodes in the state of its input
(the noise deck's static codes; the sequencer's reset state for the
transient decks, lethe/bench.py start_lines), analog nodesets for the
transient decks' reset state written against vdd from operating points at
three corners, and up to 400 direct Newton steps (itl1) before gmin stepping:
with 100 a trim run at tt still fell back to it. Operating point of a trim
run: 7.6, 17 and 8.4 CPU-seconds at ss_cold, tt and ff_hot (38, 21 and 16
before). The noise bench ran in 6 minutes at ff_hot (36 before) with the same
ratio, 0.6427; at ss_cold its operating points still take about 45 s each
without gmin stepping (21 minutes on a loaded machine, ratio 0.7313 as
before). Also: the trim bench searches its two pixels at once, from first
codes on a parabola through the three corners' codes (3 runs each instead of
4 to 9), and the DAC deck's code sweeps take steps of up to 100 ns between
the edges (its figures the same to four digits).

**Crossed-corner page lost the noise figures.** signoff sim cuts a long
line of figures with "and N more", and flow/crossed_doc.py read only whole
lines, so the noise crossings showed as not run. Fix: the cut suffix is
accepted, with a test.

**Bus buffer margin at ff, 85 C, 3.0 V.** The new buffer (12.8 pF, 2/2 um
nulling resistor, class-AB sink) gives 59.3 deg there against 60 (65.1 at
ff_hot). Not mended: its compensation also sets the noise at ss_cold (0.731
against 0.75) and the settling at ss, 85 C (85.9 ns), so a change needs the
whole sign-off again. Listed in signoff/pending.

**Sequencer bench's edge checks not shown to fail.** benches/sequencer.sp
now runs the co-simulated view and prints seq_errors = 0 over 64 edges, but
no run with a deliberately wrong edge has shown that its checks catch one.
It has no row; the logic bench that the specification asks for is not built.


## Drawn core

**Dummies on the rows' end diffusions (input stage).** A dummy finger that
shares a row's end diffusion has its drain on det or src: a few pF more on
those nodes, and a dummy with its gate on the bulk but its source and drain
on det is kept by the LVS and fails it (only dummies with every terminal on
one net are dropped). Fix: each dummy stands on its own diffusion, 0.3 um
from its row, every terminal on the tap. Wiring capacitance src to vss fell
from 609 to 242 fF and det to vdda from 371 to 220 fF (Magic's extraction).

**Metal2 gate bar of the 0.45 um switches.** The generator's metal2 bar sat
0.15 um from the source and drain stripes: 14 M2.b errors in the kit's deck.
Fix: the gates are joined by the generator's metal1 bars.

**MN1's middle far from a substrate tie (input stage).** A quarter of MN1
was one row of eight 8 um fingers with 8 um dummies, 86 um wide between its
ring and the tap cross and 81 um tall between stripes, so the middle of
each quarter lay about 41 um from the nearest p+ tie, where the kit's LU.b
allows 20 um from every part of N+ active. The kit's KLayout deck passed
it: it flags an N+ active shape only when no part of it comes within 20 um
of a tie. Fix: each quarter is two rows of four fingers with a p+ stripe
between them, and MN1's dummies are 1 um long (8 um ones would stretch a
row to 52.8 um between stripes); a row spans 38.8 um, so no n+ point is
more than 19.4 um from a tie, and the leaf is 16 um narrower.

**Via3 on a 0.29 um gate strap.** It did not fit. Fix: the strap widens to
0.8 um where it lands on its trunk.

**Gate contacts on one end only (integrator stage).** With the bottom contact
row left out, the hv devices broke the kit's pSD rules at the uncontacted
gate ends (72 pSD.i/i1 and 21 pSD.j/j1 errors). Fix: both contact rows kept,
metal3 passing over the bottom one.

**10 pF reset load over the MIM's largest plate.** One 81.6 um square is
6659 um2 against the 5625 um2 of MIM.g. Fix: two halves of 40.8 x 81.6 um,
merged by the LVS.

**rhigh without its implant and block layers.** Magic writes rhigh without
nSD (7/0) and EXTBlock (111/0). Fix: the layout script writes them into a
small GDS cell, reads it back read-only and places it over the resistors.

**Gate landings under metal2's minimum area.** Landings on gates under 1 um
of length broke M2.d. Fix: lengthened outwards.

**XMB1 on a shared diffusion.** Its 6 um finger cannot share the 5 um
fingers' diffusion. Fix: its own device.

**Core layout script wrote a misnamed cell.** In this Magic (8.3.629) `save`
with a path renames the cell to that path, and a `gds write` after it wrote
a top cell named build/layout/<cell>, which the sign-off refused. Fix:
layout/core.tcl writes the GDS before it saves the .mag.

**Benches lost their probes on the extraction.** An extraction renumbers
the devices (MP1's sixteen fingers become X1, X2, ...), so the noise post
script's shares by instance path (xinput.xm1, xload.xm1) and the trim
bench's top-plate leakage by device name would have found nothing, and the
noise bench's C_int read from the capacitor's instance would have read a
schematic value. Fix: both read the run's own netlist and take the input
stage's devices by the net on their gate and their kind (MP1 on gate_p, MN1
on gate_n, the column switch on row_enb, the drain switch on row_en; a dummy,
with every terminal on one net, has no role); the noise bench measures C_int
as the current into the integrator stage's held output from a step on its sum
pin, and the OTA's input capacitance on its fb pin (copy C), and holds the
front end with the integrator stage as a follower (copy F). A first copy F
followed through the closed reset T-gate (output on int, fb and sum on the
front end): every operating point at ss_cold then took 2 to 4 minutes, with
or without gmin stepping, and node sets copied from a solved point did not
help; with the output, fb and sum on one node and rst open it took 6 s in
one deck, but the full bench at ss_cold still spent 25 s to 3 minutes on
each operating point, depending on the guesses. Copy F's 30 level shifters
(latches that direct Newton steps must settle) now give way to ideal
sources at the same static levels: copy F's front-end generators are never
counted (copy I's are), and the ratio at ff_hot stayed 0.6326 to four
digits. At tt on
the extraction: noise ratio 0.542 (0.546 on the schematic), C_int 2.036 pF,
trim 1.64 mV, gain ratio 0.896, integrator phase margin 69.7 deg (signoff
sim, 2026-12-20).

## Sequencer logic and its flow

**Named struct patterns in the logic bench.** Icarus 13 stopped with a syntax
error at `'{drst_was: 1, ...}` for a packed struct's reset value, and at a
task named `cover` (a SystemVerilog keyword). Fix: the value as a
concatenation, the task renamed `met`.

**A bench that passes from its first run proves little.** The logic bench
passed the RTL and the netlist at once, so it was run on mutated copies of
rtl/sequencer.sv (failures of the RTL over seed 1, in the bench before its
glitch case was added): dac_rst one cycle longer (230), smp
one cycle longer (658), the early slots up to 81 (124), reads of two cycles
(651), pixel rows without a blanking row (2484), a row started on any lsync
(7225), the blanking row keeping the last code (28476), no check that a late
slot is late (1024), and code without its reset (56 outputs unknown after
reset). Two mutants passed and are equivalent: `pending` not cleared after
its read (it is reloaded at every row start, and a row meets its slot once),
and the slot latched at blanking rows too (only pixel rows use it). The bench
also fails if a run meets no blanking row, pixel row, early or late read,
refused pixel row, lsync inside a row, or cycle on a shared bus, so a
stimulus change cannot empty it silently.

**Clock root over the fanout limit (first flow run).** With
CTS_BUF_DISTANCE = 100 the tree's root buffer drove all 16 leaf buffers,
against Liberty's fanout limit of 8 (one max-fanout violation in the final
report). Fix: CTS_BUF_DISTANCE = 50, which adds a level; no fanout, slew or
capacitance violation is left.

**Hold buffers for a 10 MHz clock.** A clock uncertainty of 0.25 ns with the
0.1 ns hold margin left 57 endpoints short of hold at the fast corner before
repair, and the flow inserted 68 buffers. The uncertainty stands for the
array clock's jitter only (the tree's skew is propagated once it is built),
so 0.1 ns is enough: 33 endpoints, 33 buffers, and the run fell from 4.8 to
4.3 minutes on one core.

**Whole channel lost its sequencer in a clone with capitals in its path.**
A clean-clone run in /tmp/ci.znmP printed gain_ratio = 0 at every corner and
an analog power with the buffer never on: ngspice lowercases d_cosim's
sim_args, so Icarus was asked for /tmp/ci.znmp/.../sequencer_cosim ("Unable
to open input file"), and the co-simulator came up with no ports (39/0
inputs), every strobe held. Fix: the channel and power benches write the
view into each run folder with sim_args naming a link there,
"sequencer_cosim", to the compiled netlist's absolute path (a test checks a
path with capitals). benches/sequencer.sp, a design deck that no row runs,
still includes the built view directly.

**Gain row missed at ff_hot on the extraction.** With both leaves' layouts
listed in signoff/channel.toml, the clean-clone run of commit 72c0c43
(2026-12-20) gave gain ratios of 0.875 (tt) and 0.845 (ss_cold) but 1.257
at ff_hot against 1.2: the bus fell by 308 mV for 245 mV expected from the
detector's charge, where the schematic gives 259 mV (1.054). Row B follows
row A with the same codes, so the extra 50 mV is a change of the channel's
offset from the first row after blanking to the second, larger on the
extraction at 85 C. Noise (0.542, 0.732, 0.633), trim (6.8 mV worst), the
DAC, linearity, settle and stability rows held on the extraction in the same
run. Not found yet; suspects are MP1's and MN1's floating gates (the
extraction adds about 0.5 and 1.9 pF of area capacitance on them, and the
sixteen and thirty-two fingers carry their channel charge apart) and the
dummies' and fingers' junctions at 85 C. Until it is found, the layouts stay
out of the channel's configuration (signoff/pending, channel_extracted),
and the channel's rows run on the leaves' schematic.

**Cause of the gain miss: the reset did not settle, and each row began where
the row before left MN1.** The same ff_hot runs rerun with the waveforms
written (schematic and extraction, decks of the clean-clone runs of 3dd21d2
and 72c0c43, 2026-12-20) show it. While row_en was low, MN1's drain switch
was open: MN1 stopped, src fell through the three load bolometers from
0.33 V to 0.07 V within the gap between rows (to 0 V through blanking), and
the floating offset plate followed it down through MN1's gate capacitance
(0.88 to 0.71 V). At row_en MN1 had to form its channel again (about 6 pC
in 20480 um2 of gate) and took it out of sum: sum and int fell from 1.8 to
0.7 V, and the OTA, with the 10 pF reset load on int, slewed them back at
about 1 V/us, reaching the reset level only at 1.1 us, after rst had opened
at 0.9 us. int then started 0.2 to 0.28 V above its reset level, by an
amount that depended on where the row before had left src and det: 2.034 V
in row A and 1.989 V in row B on the schematic, 2.078 and 2.000 V on the
extraction, which carries more gate and junction capacitance. That row-to-row
difference is the 23 mV (schematic) and 63 mV (extraction) by which the bus
step exceeded the detector's, and the same cause made a pixel's code depend
on the row before it (above, trim). Fix: a park switch (XS3, the drain
switch's size, gate on row_enb) takes MN1's drain to vdda while row_en is
low, so MN1 never stops: src and the offset plate keep their levels between
rows, and at row_en the current only moves from vdda to sum. It costs MN1's
current from vdda outside the row (0.12 mW in the read slot; the row itself
is unchanged). src no longer lifts the offset plate at row_en (it did by
about 0.18 V at ff_hot), so the plate's reset level rises from 0.165 vdda:
with the old level the nominal pixel's code at ff_hot moved from 2348 to
about 6400, which would have put ss_cold past full scale; at 0.22 vdda the
codes sat low in the range (2034, 4502 and 7293 at ff_hot, tt and ss_cold,
schematic, signoff sim, 2026-12-20), and 0.20 vdda centres them: 3756, 6303
and 8962 on the extraction, the trim bench's codes at least 2766 from either
end of the range at every corner (clean-clone run of commit 282ad90,
2026-12-20). The corner spread of the code fell from 8060 to 5206, since the
lift that src gave the plate changed with the corner. In the same run the
gain ratios were 0.950, 0.846 and 1.039 (tt, ss_cold, ff_hot) on the
extraction, against 0.919, 0.850 and 1.090 on the schematic before the park
switch, and the trim bench's pairs kept their single-pixel codes (one run a
pair at the first place, where three were needed at ff_hot before).

**CI still over its 30 minutes.** The clean-clone run of commit 3dd21d2
(2026-12-20) took 36.5 minutes: the operating-point fixes above brought the
trim bench to 12 to 13 minutes a corner and the noise bench to 4 and 3
minutes at tt and ff_hot, but at ss_cold the noise deck on the leaves'
schematic sent 17 of its 21 operating points through gmin stepping (34
minutes), where the same deck on the extraction converged without it (15
minutes). The direct Newton start of that deck is fragile: a few mV on a
gate pin, or which nodes carry a node set, moves an operating point between
6 s and 4 minutes. Next: give each operating point a start that does not
depend on luck (fewer operating points, by a DC sweep for the two gate
searches and one AC run per copy state, or the deck split so that each copy
solves alone).

**Noise bench split into three decks (CI time).** In the clean-clone run of
commit 282ad90 (2026-12-20, leaves extracted) the one deck of the noise bench
still took over 30 minutes at ss_cold, the last job of the sign-off, while
every other run had ended by 27 minutes. Its operating points there took one
to two minutes each, and each noise analysis solves on ngspice's SPARSE
solver rather than KLU ("Using SPARSE 1.3 as Direct Linear Solver" before
each), over the whole 10 460 equations of all three copies and the probes.
Fix: benches/noise.py runs three decks: copies F and C with the gate
searches, the capacitances and copy F's spectra (noise_front.sp); copy I at
the gate pins found there (noise_int.sp); the probes alone (noise_probe.sp);
the accounting is unchanged (benches/noise_post.py on the three logs). On
the extraction the whole bench then took 3.3 minutes at ss_cold, 1.5 at tt
and 1 at ff_hot, with ratios of 0.733, 0.5425 and 0.633 (0.732, 0.542,
0.633 from the one deck on the extraction before; signoff sim, 2026-12-20).

**Co-simulated runs spent their time points on the clock's corners (CI
time).** The whole channel's 30.5 us run at ff_hot took 12 081 time points
(631 s), 70 % of them within a few nanoseconds of a clock edge: the bench's
pulse source puts four breakpoints in every 100 ns period, and ngspice
restarts its step after each one. Fix: the bench clock is a behavioural
source with edges of about 1.1 ns (10 to 90 %) at the same instants, through
the same 100 ohm, with no breakpoints. The same deck then took 4963 points
(346 s, on a machine loaded with other runs). The gain ratio moved from
1.042 to 1.031: the bus in row A moved by 6 mV and in row B by 0.6 mV. Row A
is the one where the codes first reach the top plates after blanking, and
at ff_hot 6 mV of int is about 40 uV on the bias plate, under one step of
the bias DAC (47 uV): the floating plates' charge after the code step is
where the two time grids differ (decks of the clean-clone run of 956706e at
ff_hot, 2026-12-20).

**Unit tests of charges that passed whatever the value.** pytest.approx keeps
an absolute tolerance of 1e-12 when only a relative one is given, and the
noise tests compare charge variances near 1e-30 C^2, so a factor of 2 there
would have passed. Run once with that tolerance at zero, every existing test
still passed; the 29 comparisons with a relative tolerance in the noise and
datasheet tests now give abs=0, and the model's tests do throughout.

**Summing-node wire estimate cut with no extraction behind it.** The core
partition cut the estimated sum wiring in front_end from 0.3 to 0.1 pF, on
the reasoning that the leaves' own wiring would come from their extraction;
when the layouts were taken back out of the channel's configuration, the
rows ran on the schematic with only 0.1 pF, an easier load than before
(the extraction puts about 43 fF of sum wiring inside the integrator stage;
the input stage's sum trunk was not read out). Not mended yet: 0.3 pF again
while the channel runs on the schematic was committed once (574248f), but
its clean-clone CI run did not finish in the session (the noise bench at
ss_cold sent every operating point through gmin stepping, two minutes
each), so the tree keeps the CI-tested 0.1 pF and the item is listed in
signoff/pending.

## Datasheet plots

**DAC bench's code levels not written.** The first version of the dac
deck's step writing read the code levels as tran1.vb, but `linearize` puts
its vectors in a new plot (named tran2), so the MSB writing failed with "no
such vector" and the LSB writing read the MSB sweep's levels (signoff sim,
tt, 2026-12-20). Fix: the deck gives the current plot a 128-point code
scale (`setscale code`) and writes vb and vo from there.

## Model

**The detector's charge drifts from row to row.** The model bench's first
run compared the warm pixel's row (B, 10 mK) with the nominal row after it
(C) and missed by 10.5 % at tt: the model gave −10.29 mV of int and the
transistors −11.50 mV. The two nominal pixels carried different charge over
the window, 3.2 fC more in the row after blanking (A) than in the third row
(C), though both sit at the same temperature. So the detector's bias moves
between rows, and B against C held about half of that drift as well as the
pixel. Fix: the bench takes B against the mean of A and C, which removes a
drift that is straight over the three rows. From the same run's figures this
gives −10.04 mV against −10.29 mV (2.4 %), and 20.7 fC of pixel charge
against the model's 20.9 fC (signoff sim, tt, schematic with the drawn
leaves extracted, 2026-12-20). Whether the drift is straight, or a settling
after blanking that a fourth row would show, is not yet checked.

**DAC steps at the wrong gate level.** The first DAC deck held the MSB bits
at the row's code through the top-plate reset, so the gates sat at their
reset level (0.85 V bias, 0.65 V offset at tt) and MN1's gate capacitance was
that of a device near cut-off. Fix: the MSB bits are 0 through the reset, as
dac_rst holds them, and switch to the row's code after it.

**The row drift at ff_hot is larger than the pixel.** With the mean of the
neighbours, ff_hot missed by 18.9 % (−23.96 mV against the model's
−28.50 mV). There the nominal pixel carries 27 fC more charge in the row
after blanking than in the third row, against 52 fC for the 10 mK step, and
int's row offset is −12.2 mV. The warm row against the row after it gives
−30.06 mV (5.5 %). Three rows can't separate a straight drift from a
settling after blanking, and ngspice prints each row's charge to six digits,
1 fC at ff_hot. Not fixed yet: the planned fix is a fourth row, with the warm
pixel between two rows that both follow a row.

**The row drift at ff_hot is steady over four rows.** The model bench run
once with blanking and four rows (nominal, nominal, 10 mK warmer, nominal;
a scratch copy of benches/model.py at ff_hot, extracted leaves, signoff sim,
2026-12-20) gave int steps of −49.2, −41.4, −61.2 and −30.7 mV: the nominal
rows move by about 9 mV a row, and the detector's charge falls by about
10 to 20 fC a row (303.49, 303.47, then 303.45 pC over the nominal rows),
about 50 uV a row on the bias plate. That is a steady drift, not a settling
after blanking: with the warm row against the mean of its neighbours the
model still misses by 13.4 % (−28.50 against −25.14 mV). Not found yet.
Suspects: charge moved onto the floating bias plate at each row's switching
of MP1 and the column switch (0.85 fC a row on its 17 pF), or ngspice's
charge error on floating nodes at those edges. Whether it settles or keeps
on over a frame's rows is not known; the trim bench's last row of the frame
takes the plates' leakage as its droop, not this (signoff/pending, row_drift).


## Row memory: the ping-pong S/H, the overload clamp and the memory bench

**A row's sample and its overload reached the next rows.** The memory bench
(benches/memory.py) on the landed single-S/H design (commit fb56caf with the
bench added; `signoff sim signoff/channel.toml memory --corner ff_hot`,
extracted leaves, 2026-12-21): the first nominal row after a row saturated at
the low rail read −165.6 mV off an all-nominal run (11.4 % of the saturated
row's 1.450 V), at the high rail +176.0 mV (12.9 % of 1.368 V); the second
row 0.21 % and 0.53 %; a row within the swing (0.333 V from mid-scale) left
2.7 % in the next. Cause: the single C_sh closed onto int at cycle 83 still
holding the previous row's sample, and the OTA, slewing at about ±15 µA into
12 pF, left part of the kick in the row. Fix: two C_sh in ping-pong
(cells/sh_buffer.spice). The row's own C_sh joins int at cycle 0, in the
reset, and rides the ramp; sel moves the buffer to it at cycle 84, after the
early reads; the C_sh that the next row will use is cleared to vcm while rst
is high (rst · not selected · sample switch open, three series switches), so
it joins int already at the reset level. With the ping-pong alone (same
bench and corner, before the clamp): first row 0.0088 % (low rail) and
0.255 % (high rail), second row 0.057 % and 0.050 %, crosstalk 0.11 %. The
high rail's first-row error (4.6 mV) came with int at the supply (held
1.80 V above mid-scale) and sum far from vcm: the overload clamp's part.

**The integrator's worst phase margin moved to cycle 93.** With the
ping-pong states (waiting, reset with and without the own C_sh, integrating
on it with sel on either side) the worst margin read 88.4° at tt; cycle 93,
where rst is still open after the own sample switch falls, leaves the OTA
with only its own 2 pF, the old "sample open" load. Fix: the stability
benches (benches/stability.sp, benches/stability_drawn.sp) take that state
too, and it sets the worst figure (69.80° at tt, signoff sim, extracted).

**The noise accounting would have counted the S/H as the integrator.** The
window's pattern matched only the old sample switch, so the new clear and
select switches would have entered the OTA's share. Fix: the window leaves
out every S/H device (their charge is the sample's kT/C from C_sh); the
buffer's share on the bus includes the select switch through which it reads
(0.0825 of the Johnson power at ss_cold against 0.073 before; noise.ratio
0.7272 at ss_cold with the frozen share down from 0.254 to 0.237, since the
own C_sh now sits on int through the reset; signoff sim, extracted, before
the array's column was added).

**The planted logic fault no longer applied.** Its context named the old
SAMPLE_FIRST; it was written again for the new RTL as the same slip (dac_rst
released with the row code); the logic bench gives 3620 failures on it.

**ngspice's floor under the memory figures.** Two runs of three nominal
rows that differ only by a circuit joined to nothing (a 3.7 MHz sine through
a switch onto 1 pF, switched in during the first row, which moves ngspice's
time points there and nothing else) read apart at ff_hot by 0.34, 0.53 and
0.46 mV in rows 1 to 3 at the benches' 100 ns largest step, 0.96, 1.75 and
1.72 mV at 20 ns, −0.07, −0.18 and −0.19 mV at 10 ns, and 0.00, 0.07 and
0.22 mV at 5 ns (scratch bench through `signoff sim`, ping-pong S/H,
extracted leaves, 2026-12-21); with the sine on through all three rows,
0.36, 0.96 and 1.77 mV. The nominal rows' own step drifts by about +4 to +5
mV a row at 100 ns and by +3.2 and +2.1 mV at 5 ns: a drift that moves with
the time step is the simulator's (known-traps: floating cap_cmim plates).
vntol 1e-10 and method=trap did not remove it (0.44 to 1.82 mV, 0.38 to
1.89 mV with the sine through all rows). The floor is as large as the memory
rows' limits at ff_hot (0.1 % and 0.05 % of a held sample about 1 V from
mid-scale), and it does not fall steadily with the step. Fix: the memory
bench runs a null run beside its pairs and its rows judge the error plus
that floor, so that a figure under the limit bounds the circuit's own memory
and is not a lucky draw; the floor is printed.

**A clamp from int, or a bare knee, could not serve.** A passive clamp with
its source on int needs about 0.39 V between the swing edge and its 4 µA
knee at 85 °C (4.2 decades at about 92 mV a decade) and about 0.27 V at
−20 °C, while at ss_cold the room between the swing edge (1.0 V) and the
OTA's low limit is about 0.3 V. Fix: the clamp (cells/int_clamp.spice) is
switched by level: per side a detector with its source on int trips a latch
that rst resets; the latch closes a switch from the clamp device's drain to
sum. Inside the swing no channel current leaves sum; the leakage is that of
the open switch, 2e-6 to 3e-5 nA (clamp bench, every corner, against
0.24 nA). The gate levels come from replicas of the OTA's cascode biases fed
from its ibias pin, so the trip follows the OTA's headroom.

**The first clamp rang and could not carry the overload at ss_cold.** Its
gm (about 120 µS at 6 µA) with sum's 3 pF and int's 12 pF made a second loop
around the OTA that rang at about 3 MHz (sum ±60 mV, ss_cold); 10 kΩ in its
source settles it. The OTA's output carries only ±5.8 µA at ss_cold
(±8.0 at tt, ±10.8 at ff_hot, DC probe of the extracted stage), so a 6 µA
booster on int, switched by the same latch, carries most of the excess.

**A row that only just saturated read inside the swing.** With 0.3 µA of
excess the first clamp held int at 1.973 V at tt, 177 mV inside the edge:
its level spread about 0.24 V from 0.15 to 6 µA. Fix: the detector and the
clamp share one gate level, and a fixed 1.5 µA runs through the clamp
device while engaged, so the held level moves little with the excess; a
saturated row now reads 94, 66 and 139 mV past the edge at tt, ss_cold and
ff_hot at 0.3 µA and 6 µA alike (clamp bench, `clamp_held_past_edge`).

**The clamp's trip stopped ngspice.** In the memory bench's first code
search at ff_hot, "timestep too small, trouble with node vcm" at 3.22 µs:
the latch stepped the clamp's gate. Fix: 200 kΩ and 0.1 pF between the
latch and the switches (τ about 20 ns), and the drain nodes held on int
while the clamp is off so that they float nowhere. Operating points then
still went through gmin stepping in the channel's decks (trim at tt failed;
noise took 12 minutes a corner): node sets in the cell for its replica
levels and its latches' reset state.

**An operating point with rst low found the latch set.** The noise bench's
integrating state (rst low, int at mid-scale) came up with the low latch
set at tt: the clamp's 1.5 µA bias then ran into sum and ota_sample read
0.141 of the Johnson power against 0.010. A latch reset by rst has two
states whenever rst is low, and node sets did not hold it. Tried: a
detector with hysteresis in place of the latch (one state inside the
swing); its operating point converged in the noise deck in 15 s, but the
clamp and linearity decks' operating points failed at tt ("trouble with
node vcm"), so it was put back. Fix: the noise deck built the integrator
from the drawn stage and the clamp with the clamp's latches held reset, the
state in which every row leaves them while int stays inside the swing
(noise.ratio 0.5392 at tt, 0.7322 at ss_cold, ota_sample 0.0096 at tt;
signoff sim, 2026-12-21), until the clamp was taken out of the channel
(below).

**sum still leaves vcm before the clamp trips.** In a 6 µA row int must move
at I_x / C_int with about 22 pF on it (the row's own C_sh included), and the
OTA slews: sum follows the excess towards the front end's compliance
(1.56, 1.43 and 0.98 V off at tt, ss_cold and ff_hot) before int reaches the
swing edge where any clamp may act. Not mended (signoff/pending,
clamp_sum): a clamp past the edge can't act sooner; once engaged, sum comes
back within 10 to 90 mV.

**In the whole channel ngspice stops at the clamp's trip.** With the clamp
joined, the trim bench at ff_hot stopped in its bias search (reltol 1e-3, a
row saturated at code 6400; mended by searching the bias at the nominal
pixel's first offset code) and then in a ±10 % pixel's offset search, at
5.80 µs, where int just reached the low trip (0.93 V, sum 16 mV off vcm):
"timestep too small, trouble with node vcm". The same deck stopped at the
same instant with 0.5 pF in the enable filters, with itl4 50, with plain
resistors in the filters, and with the sharpening inverters ungated. Cause
not found. The clamp is left out of the channel's integrator
(cells/integrator.spice) and the channel is signed off without it; its own
bench keeps its rows (signoff/pending, clamp_in_channel).

**The bus buffer missed its margin at the fast, 85 °C, 3.0 V crossing.**
stability_buffer read 59.28° there (65.1° at ff_hot). Cause: the 2/2 µm
rppd nulling resistor is about 267 Ω with the fast passives at 85 °C, under
the output stage's 1/gm, about 310 Ω there because its current falls at
3.0 V. Fix: 2/2.4 µm, about 315 Ω: 64.87° at the crossing, 71.67° at ff_hot
(stability bench, 2026-12-21). A longer resistor slows the settling at
ss_cold −20 °C (2.2 µm 85.9 ns, 2.4 µm 88.96 ns, 2.5 µm 90.33 ns, with a
slow pole-zero doublet), so 2.4 µm balances the two margins.

**The stability bench fell back to a transient operating point at sf.**
With the new resistor, the second operating point of its MN1 gate search
failed gmin and source stepping and railed int. Fix: itl1 400; the margins
where it converged before are unchanged.

**The column's leakage sets the trim bench's drift at ff_hot.** The
trim bench's drift counted only the top plates (0.027 mV/K). With the
column's 127 unselected pixels, whose off switches leak 35.7 nA at 85 °C and
47.4 nA 5 K warmer, it is 9.29 mV/K (CI run of ba91baa). Not a failure of a
row. The 4.6 K that this leakage alone would allow at 85 °C is not the drift
allowed between calibrations: the bench holds the read pixel, the load
bolometers and the channel's own devices at the calibration temperature,
and the load follows the detector only to first order, so the codes are
trimmed again whenever the substrate temperature moves (datasheet, trim and
recalibration).
