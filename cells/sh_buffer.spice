* Sample-and-hold: hv T-gate, 10 pF C_sh, Miller buffer onto the bus
.subckt sh_buffer int bus smp smpb en enb ibias vdda vss
* sample T-gate
XSN int smp hold vss sg13_hv_nmos w=2u l=0.45u
XSP int smpb hold vdda sg13_hv_pmos w=4u l=0.4u

* C_sh 10 pF, 81.6 um square: sets the OTA noise bandwidth and kT/C
XCS hold vss cap_cmim w=81.6u l=81.6u

* unity-gain buffer onto the bus
XBUF hold bus bus en enb ibias vdda vss miller_buf
.ends sh_buffer
