* Bias DAC: MSB and LSB arrays on one top plate
.subckt bias_dac out m0 m1 m2 m3 m4 m5 m6 l0 l1 l2 l3 l4 l5 l6 rst vtop lsbh lsbl vdda vss
* MSB array swings the supply
XMSB out m0 m1 m2 m3 m4 m5 m6 vdda vss vdda vss dac_array7 side=4u
* LSB array swings 1/100 of it, so an MSB step is 100/127 of the LSB full scale
XLSB out l0 l1 l2 l3 l4 l5 l6 lsbh lsbl vdda vss dac_array7 side=4u

* top-plate reset, minimum diffusion
* NMOS alone: a PMOS's well junction leaks 1.3 pA at ff_hot, 0.4 mV of droop over a frame
XRN out rst vtop vss sg13_hv_nmos w=0.5u l=0.45u

* top-plate wiring estimate
Cwire out vss 0.2p
.ends bias_dac
