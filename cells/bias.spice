* bias: two 5 uA sinks set by VCM over rppd resistors
.subckt bias vcm vdda vss ibo ibb

* Each sink is a source follower from vcm onto its own rppd resistor, so
* vcm sees only gates and the block draws no current of its own.
* I = (vcm - Vgs) / R. The bulk is at vss, so Vgs (0.87 V at tt) carries
* the body effect, and the current follows vcm, Vgs and R over corners.

* the OTA's bias
* W/L 10 keeps Vgs near threshold; 0.78 V on the resistor degenerates it
XMo ibo vcm so vss sg13_hv_nmos w=20u l=2u ng=4
* 156 kohm, 5 uA at tt
XRo so vss vss rppd w=0.5u l=306u b=0

* miller_buf bias
XMb ibb vcm sb vss sg13_hv_nmos w=20u l=2u ng=4
XRb sb vss vss rppd w=0.5u l=306u b=0

.ends bias
