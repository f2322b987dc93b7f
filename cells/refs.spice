* DAC reference taps
.subckt refs vdda vcm vss bias_lsbl bias_vtop offset_lsbh offset_vtop
* bias string, 2.4 uA: 1/100 of vdda below vdda through 13.6 kohm
XR1 vdda bias_lsbl vss rppd w=0.5u l=26u b=0
XR2 bias_lsbl bias_vtop vss rppd w=0.5u l=1935u b=0
* bias top-plate level 0.25 vdda: code 0 below the ss_cold gate, full scale above the ff_hot gate
XR3 bias_vtop vss vss rppd w=0.5u l=654u b=0

* offset string, 14 uA
XR4 vdda offset_vtop vss rppd w=0.5u l=368.6u b=0
* offset top-plate level 0.20 vdda: MN1 conducts through its park switch during the top-plate
* reset, and src no longer lifts gate_n at row_en (by 0.1 to 0.2 V, more when hot), so the level
* carries the lift itself; at 0.22 vdda the codes sat at 2034, 4502 and 7293 (ff_hot, tt,
* ss_cold), low in the range, and 0.20 moves them about 1700 codes up, towards the middle
XR5 offset_vtop offset_lsbh vss rppd w=0.5u l=90.0u b=0
* LSB span vdda/203 for the double-area LSB units, 1.2 kohm under the offset bottom plates
XR6 offset_lsbh vss vss rppd w=2u l=8.66u b=0
.ends refs
