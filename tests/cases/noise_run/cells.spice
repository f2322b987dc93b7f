* written by tests/cases/make_noise_run.py: input_stage, hand-made in the form of an extraction
.subckt input_stage column det gate_p sum row_en row_enb gate_n src vdda vss
X0 vss vss vss vss sg13_hv_nmos w=80u l=8u
X1 sum gate_p det vdda sg13_hv_pmos w=80u l=4u
X2 drain gate_n src vss sg13_hv_nmos w=80u l=8u
X3 column row_enb det vdda sg13_hv_pmos w=10u l=0.45u
X4 sum row_en drain vss sg13_hv_nmos w=10u l=0.45u
X5 vdda row_enb drain vss sg13_hv_nmos w=10u l=0.45u
C0 sum vss 1f
.ends
