* Sample-and-hold in ping-pong: two 10 pF C_sh, A and B, and the Miller buffer onto the bus.
* A row integrates on its own C_sh: its sample switch closes at cycle 0, in the reset, so the
* capacitor rides the integration ramp from the start and never steps onto int; its fall at cycle
* 93 is the sample instant. The other C_sh holds the previous row's sample for the early read
* slots. A single C_sh closed onto int at cycle 83 kicked int by the distance to the previous row's
* sample, and the OTA, slewing, left 2.5 % of it in the next row.
* sel (high: the buffer reads A) flips to the row's own C_sh at cycle 84, after the early reads
* end: the buffer's input then joins int, which the OTA holds, and not a held sample.
* The C_sh that the next row will use is cleared to vcm while rst is high, it is not selected and
* its sample switch is open (rst . not sel . not smp, three series switches), so that it joins
* int at cycle 0 already at the reset level and the OTA need not slew it there.
.subckt sh_buffer int bus vcm smpa smpab smpb smpbb sel selb rst en enb ibias vdda vss

* ---- side A
* sample T-gate, as the single S/H's: its charge injection is a fixed step that the offset trims
XSNA int smpa hold_a vss sg13_hv_nmos w=2u l=0.45u
XSPA int smpab hold_a vdda sg13_hv_pmos w=4u l=0.4u
* C_sh 10 pF, 81.6 um square: kT/C of the sample 0.011 of the Johnson power at ss_cold
XCSA hold_a vss cap_cmim w=81.6u l=81.6u
* clear to vcm: 4/0.45 um each, about 1 kohm at ss_cold, 3 kohm in series, 30 ns on 10 pF,
* against the six reset cycles 94 to 99 that the clear gets between two pixel rows
XCA1 hold_a rst ca1 vss sg13_hv_nmos w=4u l=0.45u
XCA2 ca1 selb ca2 vss sg13_hv_nmos w=4u l=0.45u
XCA3 ca2 smpab vcm vss sg13_hv_nmos w=4u l=0.45u
* select onto the buffer's input: 8/0.45 and 16/0.4 um, about 300 ohm, whose noise in the
* buffer's 22 MHz band is under 1 % of the buffer's own share at ss_cold
XRNA hold_a sel bin vss sg13_hv_nmos w=8u l=0.45u
XRPA hold_a selb bin vdda sg13_hv_pmos w=16u l=0.4u

* ---- side B, the same
XSNB int smpb hold_b vss sg13_hv_nmos w=2u l=0.45u
XSPB int smpbb hold_b vdda sg13_hv_pmos w=4u l=0.4u
XCSB hold_b vss cap_cmim w=81.6u l=81.6u
XCB1 hold_b rst cb1 vss sg13_hv_nmos w=4u l=0.45u
XCB2 cb1 sel cb2 vss sg13_hv_nmos w=4u l=0.45u
XCB3 cb2 smpbb vcm vss sg13_hv_nmos w=4u l=0.45u
XRNB hold_b selb bin vss sg13_hv_nmos w=8u l=0.45u
XRPB hold_b sel bin vdda sg13_hv_pmos w=16u l=0.4u

* unity-gain buffer onto the bus
XBUF bin bus bus en enb ibias vdda vss miller_buf
.ends sh_buffer
