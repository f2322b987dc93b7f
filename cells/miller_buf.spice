* Two-stage Miller buffer with enable, parked while off; AC-coupled class-AB sink
.subckt miller_buf inp inn out en enb ibias vdda vss

* bias input: 5 uA sunk by the bias block; ibias is also the Miller node's
* operating level, where n1 is parked while off
XMB0 ibias ibias vdda vdda sg13_hv_pmos w=10u l=0.5u ng=2
* NMOS bias diode, 2.5 uA
XMB1 vbn ibias vdda vdda sg13_hv_pmos w=5u l=0.5u
XMBN vbn vbn vss vss sg13_hv_nmos w=2u l=1u
* 4 pF on vbn: holds the sinks' gate through the enable edge
XCBN vbn vss cap_cmim w=51.6u l=51.6u

* Enable switches sit in the drains of the current sources and of the output
* PMOS. Parked, each source holds its own drain at its rail with its gate
* still biased, so every inner node has a DC path; on, each switch is a
* cascode or a small series drop.

* The noise on the bus is about n_f kT/C_c from the input stage plus about
* 2 kT/C_L from the output stage and the nulling resistor, whatever their gm.
* C_c is 12.8 pF, so the tail takes the current for the slew (16 V/us at
* ss_cold) and the unity gain (22 MHz at ss_cold), and the output stage gives
* it up: its sink is class-AB, so it need not carry the falling slew.

* tail 270 uA (108x)
XMT tn vbn vss vss sg13_hv_nmos w=216u l=1u ng=108
XST tail en tn vss sg13_hv_nmos w=90u l=0.45u ng=4
* input pair, 20 um fingers: gm/I about 18 at tt
XM1 d1 inn tail vss sg13_hv_nmos w=200u l=0.5u ng=10
XM2 n1 inp tail vss sg13_hv_nmos w=200u l=0.5u ng=10
* mirror load at about 1 uA/um: half the pair's gm
XM3 d1 d1 vdda vdda sg13_hv_pmos w=120u l=0.5u ng=8
XM4 n1 d1 vdda vdda sg13_hv_pmos w=120u l=0.5u ng=8

* output stage 150 uA quiescent. XM6 at 0.5 uA/um sits 75 mV of Vgs off the
* mirror (follower offset 1 to 2.6 mV); narrower, it slows the settling at ss
XM6 d6 n1 vdda vdda sg13_hv_pmos w=300u l=0.5u ng=15
* sink 150 uA (60x) at DC from vbn over 330 kohm; above about 0.5 MHz its gate
* follows n1 through 1.9 pF (0.76 of the swing), so it pulls the bus down
* with more than its quiescent current and adds its gm to XM6's
XM7 d7 g7 vss vss sg13_hv_nmos w=120u l=1u ng=60
XRB7 vbn g7 vss rhigh w=0.5u l=100u b=0
XC7 n1 g7 cap_cmim w=36u l=36u
* output switches: cascodes when out is near the far rail
XS6 out enb d6 vdda sg13_hv_pmos w=200u l=0.45u ng=20
XS7 out en d7 vss sg13_hv_nmos w=80u l=0.45u ng=8

* compensation: 12.8 pF cmim, nulling resistor near 1/gm of the output stage.
* A larger one puts a left-half-plane zero under the second pole and widens
* the closed-loop noise bandwidth; a smaller one leaves peaking (1 um: 0.9 dB).
* 2/2.4 um, about 315 ohm with the fast passives at 85 C: at 2/2 um (267 ohm there)
* the output stage's current falls with the supply (1/gm about 310 ohm at ff, 85 C,
* 3.0 V), the resistor sat under 1/gm and the margin was 59.3 deg at that crossing;
* 2.4 um buys it back and keeps the slow doublet that a longer one leaves under the
* settle row's limit (2.5 um: 90.3 ns at ss_cold, -20 C)
XCC cc n1 cap_cmim w=92.4u l=92.4u
XRZ out cc vss rppd w=2u l=2.4u b=0

* Miller node parked on ibias, its operating level
XSP n1 en ibias vdda sg13_hv_pmos w=2u l=0.45u
.ends miller_buf
