* DAC reference taps
.subckt refs vdda vcm vss bias_lsbl bias_vtop offset_lsbh offset_vtop
* bias string, 2.4 uA: 1/100 of vdda below vdda through 13.6 kohm
XR1 vdda bias_lsbl vss rppd w=0.5u l=26u b=0
XR2 bias_lsbl bias_vtop vss rppd w=0.5u l=1935u b=0
* bias top-plate level 0.25 vdda: code 0 below the ss_cold gate, full scale above the ff_hot gate
XR3 bias_vtop vss vss rppd w=0.5u l=654u b=0

* offset string, 14 uA
XR4 vdda offset_vtop vss rppd w=0.5u l=385u b=0
* offset top-plate level 0.165 vdda: MN1 weakly inverted at reset even at ff_hot
XR5 offset_vtop offset_lsbh vss rppd w=0.5u l=73.6u b=0
* LSB span vdda/203 for the double-area LSB units, 1.2 kohm under the offset bottom plates
XR6 offset_lsbh vss vss rppd w=2u l=8.66u b=0
.ends refs
