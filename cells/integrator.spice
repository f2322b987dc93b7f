* Reset integrator: the drawn integrator stage (cells/integrator_stage.spice), its OTA's
* inverting input (fb) joined to sum here, beside the leaf.
* The overload clamp designed for this parent (cells/int_clamp.spice, across sum and int) is not
* joined yet: in the whole channel ngspice stops at its trip ("timestep too small, trouble with
* node vcm", a trim search row at ff_hot that only just saturates, 2026-12-21), though it runs in
* its own bench (benches/clamp.sp); signoff/pending, clamp_in_channel
.subckt integrator sum int vcm rst rstb ibias vdda vss
XST sum sum int vcm rst rstb ibias vdda vss integrator_stage
.ends integrator
