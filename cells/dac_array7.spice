* Seven-bit binary capacitor array, bottom plates switched between two references
.subckt dac_array7 top b0 b1 b2 b3 b4 b5 b6 refh refl vdda vss side=4u
* every unit is its own instance, so each draws its own mismatch
* transmission gates pass any reference level; bit high selects refh
* switch width grows with the group from bit 2, keeping each group's settling
* and its switch noise on the top plate in proportion

* bit 0: 1 unit
XI0N bn0 b0 vss vss sg13_hv_nmos w=1u l=0.45u
XI0P bn0 b0 vdda vdda sg13_hv_pmos w=2u l=0.45u
XH0N bot0 b0 refh vss sg13_hv_nmos w=0.5u l=0.45u
XH0P bot0 bn0 refh vdda sg13_hv_pmos w=0.5u l=0.45u
XL0N bot0 bn0 refl vss sg13_hv_nmos w=0.5u l=0.45u
XL0P bot0 b0 refl vdda sg13_hv_pmos w=0.5u l=0.45u
XC0_0 top bot0 cap_cmim w={side} l={side}

* bit 1: 2 units
XI1N bn1 b1 vss vss sg13_hv_nmos w=1u l=0.45u
XI1P bn1 b1 vdda vdda sg13_hv_pmos w=2u l=0.45u
XH1N bot1 b1 refh vss sg13_hv_nmos w=0.5u l=0.45u
XH1P bot1 bn1 refh vdda sg13_hv_pmos w=0.5u l=0.45u
XL1N bot1 bn1 refl vss sg13_hv_nmos w=0.5u l=0.45u
XL1P bot1 b1 refl vdda sg13_hv_pmos w=0.5u l=0.45u
XC1_0 top bot1 cap_cmim w={side} l={side}
XC1_1 top bot1 cap_cmim w={side} l={side}

* bit 2: 4 units
XI2N bn2 b2 vss vss sg13_hv_nmos w=1u l=0.45u
XI2P bn2 b2 vdda vdda sg13_hv_pmos w=2u l=0.45u
XH2N bot2 b2 refh vss sg13_hv_nmos w=1u l=0.45u
XH2P bot2 bn2 refh vdda sg13_hv_pmos w=1u l=0.45u
XL2N bot2 bn2 refl vss sg13_hv_nmos w=1u l=0.45u
XL2P bot2 b2 refl vdda sg13_hv_pmos w=1u l=0.45u
XC2_0 top bot2 cap_cmim w={side} l={side}
XC2_1 top bot2 cap_cmim w={side} l={side}
XC2_2 top bot2 cap_cmim w={side} l={side}
XC2_3 top bot2 cap_cmim w={side} l={side}

* bit 3: 8 units
XI3N bn3 b3 vss vss sg13_hv_nmos w=1u l=0.45u
XI3P bn3 b3 vdda vdda sg13_hv_pmos w=2u l=0.45u
XH3N bot3 b3 refh vss sg13_hv_nmos w=2u l=0.45u
XH3P bot3 bn3 refh vdda sg13_hv_pmos w=2u l=0.45u
XL3N bot3 bn3 refl vss sg13_hv_nmos w=2u l=0.45u
XL3P bot3 b3 refl vdda sg13_hv_pmos w=2u l=0.45u
XC3_0 top bot3 cap_cmim w={side} l={side}
XC3_1 top bot3 cap_cmim w={side} l={side}
XC3_2 top bot3 cap_cmim w={side} l={side}
XC3_3 top bot3 cap_cmim w={side} l={side}
XC3_4 top bot3 cap_cmim w={side} l={side}
XC3_5 top bot3 cap_cmim w={side} l={side}
XC3_6 top bot3 cap_cmim w={side} l={side}
XC3_7 top bot3 cap_cmim w={side} l={side}

* bit 4: 16 units
XI4N bn4 b4 vss vss sg13_hv_nmos w=1u l=0.45u
XI4P bn4 b4 vdda vdda sg13_hv_pmos w=2u l=0.45u
XH4N bot4 b4 refh vss sg13_hv_nmos w=4u l=0.45u
XH4P bot4 bn4 refh vdda sg13_hv_pmos w=4u l=0.45u
XL4N bot4 bn4 refl vss sg13_hv_nmos w=4u l=0.45u
XL4P bot4 b4 refl vdda sg13_hv_pmos w=4u l=0.45u
XC4_0 top bot4 cap_cmim w={side} l={side}
XC4_1 top bot4 cap_cmim w={side} l={side}
XC4_2 top bot4 cap_cmim w={side} l={side}
XC4_3 top bot4 cap_cmim w={side} l={side}
XC4_4 top bot4 cap_cmim w={side} l={side}
XC4_5 top bot4 cap_cmim w={side} l={side}
XC4_6 top bot4 cap_cmim w={side} l={side}
XC4_7 top bot4 cap_cmim w={side} l={side}
XC4_8 top bot4 cap_cmim w={side} l={side}
XC4_9 top bot4 cap_cmim w={side} l={side}
XC4_10 top bot4 cap_cmim w={side} l={side}
XC4_11 top bot4 cap_cmim w={side} l={side}
XC4_12 top bot4 cap_cmim w={side} l={side}
XC4_13 top bot4 cap_cmim w={side} l={side}
XC4_14 top bot4 cap_cmim w={side} l={side}
XC4_15 top bot4 cap_cmim w={side} l={side}

* bit 5: 32 units
XI5N bn5 b5 vss vss sg13_hv_nmos w=1u l=0.45u
XI5P bn5 b5 vdda vdda sg13_hv_pmos w=2u l=0.45u
XH5N bot5 b5 refh vss sg13_hv_nmos w=8u l=0.45u
XH5P bot5 bn5 refh vdda sg13_hv_pmos w=8u l=0.45u
XL5N bot5 bn5 refl vss sg13_hv_nmos w=8u l=0.45u
XL5P bot5 b5 refl vdda sg13_hv_pmos w=8u l=0.45u
XC5_0 top bot5 cap_cmim w={side} l={side}
XC5_1 top bot5 cap_cmim w={side} l={side}
XC5_2 top bot5 cap_cmim w={side} l={side}
XC5_3 top bot5 cap_cmim w={side} l={side}
XC5_4 top bot5 cap_cmim w={side} l={side}
XC5_5 top bot5 cap_cmim w={side} l={side}
XC5_6 top bot5 cap_cmim w={side} l={side}
XC5_7 top bot5 cap_cmim w={side} l={side}
XC5_8 top bot5 cap_cmim w={side} l={side}
XC5_9 top bot5 cap_cmim w={side} l={side}
XC5_10 top bot5 cap_cmim w={side} l={side}
XC5_11 top bot5 cap_cmim w={side} l={side}
XC5_12 top bot5 cap_cmim w={side} l={side}
XC5_13 top bot5 cap_cmim w={side} l={side}
XC5_14 top bot5 cap_cmim w={side} l={side}
XC5_15 top bot5 cap_cmim w={side} l={side}
XC5_16 top bot5 cap_cmim w={side} l={side}
XC5_17 top bot5 cap_cmim w={side} l={side}
XC5_18 top bot5 cap_cmim w={side} l={side}
XC5_19 top bot5 cap_cmim w={side} l={side}
XC5_20 top bot5 cap_cmim w={side} l={side}
XC5_21 top bot5 cap_cmim w={side} l={side}
XC5_22 top bot5 cap_cmim w={side} l={side}
XC5_23 top bot5 cap_cmim w={side} l={side}
XC5_24 top bot5 cap_cmim w={side} l={side}
XC5_25 top bot5 cap_cmim w={side} l={side}
XC5_26 top bot5 cap_cmim w={side} l={side}
XC5_27 top bot5 cap_cmim w={side} l={side}
XC5_28 top bot5 cap_cmim w={side} l={side}
XC5_29 top bot5 cap_cmim w={side} l={side}
XC5_30 top bot5 cap_cmim w={side} l={side}
XC5_31 top bot5 cap_cmim w={side} l={side}

* bit 6: 64 units
XI6N bn6 b6 vss vss sg13_hv_nmos w=1u l=0.45u
XI6P bn6 b6 vdda vdda sg13_hv_pmos w=2u l=0.45u
XH6N bot6 b6 refh vss sg13_hv_nmos w=16u l=0.45u
XH6P bot6 bn6 refh vdda sg13_hv_pmos w=16u l=0.45u
XL6N bot6 bn6 refl vss sg13_hv_nmos w=16u l=0.45u
XL6P bot6 b6 refl vdda sg13_hv_pmos w=16u l=0.45u
XC6_0 top bot6 cap_cmim w={side} l={side}
XC6_1 top bot6 cap_cmim w={side} l={side}
XC6_2 top bot6 cap_cmim w={side} l={side}
XC6_3 top bot6 cap_cmim w={side} l={side}
XC6_4 top bot6 cap_cmim w={side} l={side}
XC6_5 top bot6 cap_cmim w={side} l={side}
XC6_6 top bot6 cap_cmim w={side} l={side}
XC6_7 top bot6 cap_cmim w={side} l={side}
XC6_8 top bot6 cap_cmim w={side} l={side}
XC6_9 top bot6 cap_cmim w={side} l={side}
XC6_10 top bot6 cap_cmim w={side} l={side}
XC6_11 top bot6 cap_cmim w={side} l={side}
XC6_12 top bot6 cap_cmim w={side} l={side}
XC6_13 top bot6 cap_cmim w={side} l={side}
XC6_14 top bot6 cap_cmim w={side} l={side}
XC6_15 top bot6 cap_cmim w={side} l={side}
XC6_16 top bot6 cap_cmim w={side} l={side}
XC6_17 top bot6 cap_cmim w={side} l={side}
XC6_18 top bot6 cap_cmim w={side} l={side}
XC6_19 top bot6 cap_cmim w={side} l={side}
XC6_20 top bot6 cap_cmim w={side} l={side}
XC6_21 top bot6 cap_cmim w={side} l={side}
XC6_22 top bot6 cap_cmim w={side} l={side}
XC6_23 top bot6 cap_cmim w={side} l={side}
XC6_24 top bot6 cap_cmim w={side} l={side}
XC6_25 top bot6 cap_cmim w={side} l={side}
XC6_26 top bot6 cap_cmim w={side} l={side}
XC6_27 top bot6 cap_cmim w={side} l={side}
XC6_28 top bot6 cap_cmim w={side} l={side}
XC6_29 top bot6 cap_cmim w={side} l={side}
XC6_30 top bot6 cap_cmim w={side} l={side}
XC6_31 top bot6 cap_cmim w={side} l={side}
XC6_32 top bot6 cap_cmim w={side} l={side}
XC6_33 top bot6 cap_cmim w={side} l={side}
XC6_34 top bot6 cap_cmim w={side} l={side}
XC6_35 top bot6 cap_cmim w={side} l={side}
XC6_36 top bot6 cap_cmim w={side} l={side}
XC6_37 top bot6 cap_cmim w={side} l={side}
XC6_38 top bot6 cap_cmim w={side} l={side}
XC6_39 top bot6 cap_cmim w={side} l={side}
XC6_40 top bot6 cap_cmim w={side} l={side}
XC6_41 top bot6 cap_cmim w={side} l={side}
XC6_42 top bot6 cap_cmim w={side} l={side}
XC6_43 top bot6 cap_cmim w={side} l={side}
XC6_44 top bot6 cap_cmim w={side} l={side}
XC6_45 top bot6 cap_cmim w={side} l={side}
XC6_46 top bot6 cap_cmim w={side} l={side}
XC6_47 top bot6 cap_cmim w={side} l={side}
XC6_48 top bot6 cap_cmim w={side} l={side}
XC6_49 top bot6 cap_cmim w={side} l={side}
XC6_50 top bot6 cap_cmim w={side} l={side}
XC6_51 top bot6 cap_cmim w={side} l={side}
XC6_52 top bot6 cap_cmim w={side} l={side}
XC6_53 top bot6 cap_cmim w={side} l={side}
XC6_54 top bot6 cap_cmim w={side} l={side}
XC6_55 top bot6 cap_cmim w={side} l={side}
XC6_56 top bot6 cap_cmim w={side} l={side}
XC6_57 top bot6 cap_cmim w={side} l={side}
XC6_58 top bot6 cap_cmim w={side} l={side}
XC6_59 top bot6 cap_cmim w={side} l={side}
XC6_60 top bot6 cap_cmim w={side} l={side}
XC6_61 top bot6 cap_cmim w={side} l={side}
XC6_62 top bot6 cap_cmim w={side} l={side}
XC6_63 top bot6 cap_cmim w={side} l={side}
.ends dac_array7
