# Design notes

Each entry is a failure met while building the channel, with its cause and
the fix. Figures are from the schematic at tt unless a corner is named.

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
