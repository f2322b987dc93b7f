* noise bench, probe deck: each device alone charges 10 pF from a stiff level, so it must give kT/C
* (a check of the kit's noise models, benches/noise.py)
Vdda vdda 0 {vdd}
Vprobe_p vprobe_p 0 {vdd - 1}
XPRP vprobe_p 0 probe_p vdda sg13_hv_pmos w=4u l=0.4u
Cprobe_p probe_p 0 10p
Vprobe_n vprobe_n 0 {vdd/2}
XPRN vprobe_n vdda probe_n 0 sg13_hv_nmos w=2u l=0.45u
Cprobe_n probe_n 0 10p
Vprobe_r vprobe_r 0 {vdd/2}
XPRR vprobe_r probe_r 0 rppd w=0.5u l=100u b=0
Cprobe_r probe_r 0 10p
XPRH vprobe_r probe_h 0 rhigh w=0.5u l=15u b=0
Cprobe_h probe_h 0 10p
* their sum through noiseless gains, for one sweep
Eprobe1 ps1 0 probe_p 0 1
Eprobe2 ps2 ps1 probe_n 0 1
Eprobe3 ps3 ps2 probe_r 0 1
Eprobe4 probe ps3 probe_h 0 1

* the noise analysis's input source, coupled to nothing, noiseless
Vac vac 0 dc 0 ac 1
Rac vac 0 1k noisy=0

.control
set wr_vecnames
set wr_singlescale
* probes: every device's noise charges its own 10 pF
noise v(probe) vac dec 10 1 1g 1
setplot previous
wrdata noise_probe.txt all

.endc
.end
