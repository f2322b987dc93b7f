* Reset integrator: ota_fc, 2 pF C_int, hv T-gate reset
.subckt integrator sum int vcm rst rstb ibias vdda vss
Xloop sum sum int vcm rst rstb ibias vdda vss integrator_loop
.ends integrator

* the same circuit with the OTA's inverting input on its own pin (fb), so a
* stability bench can break the loop in place; integrator ties fb to sum
.subckt integrator_loop sum fb int vcm rst rstb ibias vdda vss
XOTA vcm fb int ibias vdda vss ota_fc

* C_int 2 pF, 36.5 um square
XCI sum int cap_cmim w=36.5u l=36.5u

* reset T-gate, short. Wide, so the island of sum forgets the front end's fast current noise
* quickly: the charge frozen when rst opens fell from 0.37 to 0.26 of the Johnson power at
* ss_cold, going from 2/4 um to 20/40 um. The halves' channel charges differ by about 26 fC,
* a fixed step of int that the offset code trims
XRN sum rst int vss sg13_hv_nmos w=20u l=0.45u ng=4
XRP sum rstb int vdda sg13_hv_pmos w=40u l=0.4u ng=4

* output load 2 pF, 36.5 um square: phase margin with smp open
XCO int vss cap_cmim w=36.5u l=36.5u

* reset load 10 pF from int to vcm, shorted while integrating: it cuts the
* OTA and switch noise that rst freezes on sum. Its plate goes to vcm, where
* int is reset, so neither edge of rst moves charge onto int.
XCL int load cap_cmim w=81.6u l=81.6u
XLN load rst vcm vss sg13_hv_nmos w=2u l=0.45u
XLP load rstb vcm vdda sg13_hv_pmos w=4u l=0.4u
XSN load rstb int vss sg13_hv_nmos w=2u l=0.45u
XSP load rst int vdda sg13_hv_pmos w=4u l=0.4u
.ends integrator_loop
