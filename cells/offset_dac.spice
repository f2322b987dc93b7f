* Offset DAC: MSB and LSB arrays on one top plate
.subckt offset_dac out m0 m1 m2 m3 m4 m5 m6 l0 l1 l2 l3 l4 l5 l6 rst vtop lsbh lsbl vdda vss
* MSB array swings the supply: a VCM span leaves no trim code at one of ss_cold and ff_hot
XMSB out m0 m1 m2 m3 m4 m5 m6 vdda vss vdda vss dac_array7 side=7u
* LSB units of twice the area halve the LSB span, and so the reference current for a 1.2 kohm tap
XLSB out l0 l1 l2 l3 l4 l5 l6 lsbh lsbl vdda vss dac_array7 side=10u

* top-plate reset, minimum diffusion
* NMOS alone: a PMOS's well junction leaks 1.3 pA at ff_hot, 0.4 mV of droop over a frame
XRN out rst vtop vss sg13_hv_nmos w=0.5u l=0.45u

* top-plate wiring estimate
Cwire out vss 0.3p
.ends offset_dac
