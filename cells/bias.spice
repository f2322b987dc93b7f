* bias: two 5 uA sinks set by VCM over rppd resistors
.subckt bias vcm vdda vss ibo ibb

* Each sink is a source follower from vcm onto its own rppd resistor, so
* vcm sees only gates and the block draws no current of its own.
* I = (vcm - Vgs) / R: long NMOS keeps Vgs near threshold and the output
* resistance high; bulk at vss, so Vgs includes the body effect.

* ota_fc bias
XMo ibo vcm so vss sg13_hv_nmos w=20u l=2u ng=4
XRo so vss vss rppd w=0.5u l=306u b=0

* miller_buf bias
XMb ibb vcm sb vss sg13_hv_nmos w=20u l=2u ng=4
XRb sb vss vss rppd w=0.5u l=306u b=0

.ends bias
