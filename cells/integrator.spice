* Reset integrator: the drawn integrator stage (cells/integrator_stage.spice), its OTA's
* inverting input (fb) joined to sum here, beside the leaf
.subckt integrator sum int vcm rst rstb ibias vdda vss
XST sum sum int vcm rst rstb ibias vdda vss integrator_stage
* overload clamp across C_int, both polarities (cells/int_clamp.spice)
XCLP sum int rst rstb ibias vdda vss int_clamp
.ends integrator
