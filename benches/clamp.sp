* Overload clamp: leakage from sum inside the swing, and four overloaded rows: 6 uA into sum (int
* low), 6 uA out of sum (int high), then 0.3 uA into and out of sum (a row that only just saturates)
* The integrator is built here from its two leaves as cells/integrator.spice builds it, with an
* ammeter in the clamp's sum pin.
.include ../cells/int_clamp.spice

* supplies, VCM through 1 kohm
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmr vcmr 0 {vdd/2}
Rcm vcmr vcm 1k
Xbias vcm vdda 0 ibo ibb bias

* MP1 and MN1 on sum as loads (sum's own capacitance), biased off as in the linearity deck
Xdet vdda column bolometer r25=100k shunt=1
Xin column det vdda sum 0 0 gate_n src vdda 0 input_stage
XB1 src 0 bolometer r25=100k shunt=1
XB2 src 0 bolometer r25=100k shunt=1
XB3 src 0 bolometer r25=100k shunt=1
Rgn vcm gate_n 1k

* rst at 1.2 V, 1 ns edges through 1 kohm, through a level shifter: reset to 1 us, then four rows
* of 8.3 us, each after 1 us of reset: 1 to 9.3 us, 10.3 to 18.6 us, 19.6 to 27.9 us, 28.9 to 37.2 us
Vrsti rstr 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 9.3u 0 9.301u {vddd} 10.3u {vddd} 10.301u 0 18.6u 0
+ 18.601u {vddd} 19.6u {vddd} 19.601u 0 27.9u 0 27.901u {vddd} 28.9u {vddd} 28.901u 0 37.2u 0 37.201u {vddd})
Rrsti rstr rsti 1k
Xlrst rsti rst rstb vddd vdda 0 level_shifter

* the integrator: drawn stage, and the clamp beside it through the ammeter Vam
Xst sum sum int vcm rst rstb ibo vdda 0 integrator_stage
Vam sum sumc 0
* the clamp's supply through the ammeter Vcs
Vcs vdda vdcl 0
Xcl sumc int rst rstb ibo vdcl 0 int_clamp
* the row's own C_sh (10 pF, as in cells/sh_buffer.spice), on int from the reset on
XCS int 0 cap_cmim w=81.6u l=81.6u

* excess current, each row's 8.3 us: 6 uA into sum (int low), then 6 uA out of sum (int high), then
* 0.3 uA into and out of sum: int reaches the swing edge 3.3 us into the row and its trip level
* soon after.
* Each has the compliance of the front end's device: the excess into sum comes through MP1 and
* fades as sum nears det (1 V below vdda), the excess out of sum through MN1's switch and fades
* within 0.1 V of vss; smooth, so that the solver meets no corner
Vxp xp 0 pwl(0 0 1u 0 1.001u 6u 9.3u 6u 9.301u 0 19.6u 0 19.601u 0.3u 27.9u 0.3u 27.901u 0)
Vxn xn 0 pwl(0 0 10.3u 0 10.301u 6u 18.6u 6u 18.601u 0 28.9u 0 28.901u 0.3u 37.2u 0.3u 37.201u 0)
Bxp 0 sum i = v(xp)*0.5*(1 + tanh((v(vdda) - 1.1 - v(sum))/0.03))
Bxn sum 0 i = v(xn)*0.5*(1 + tanh((v(sum) - 0.1)/0.03))

* leakage and trip levels: a second clamp with its pins on sources and rst held high, so its
* latches stay reset and both clamp gates at their rails, the state that every row is in until a
* trip; int swept 1.1 V either side of mid-scale
Vsumd sumd 0 {vdd/2}
Vintd intd 0 {vdd/2}
Vrstd rstd 0 {vdd}
Vrstbd rstbd 0 0
Xcld sumd intd rstd rstbd ibo vdda 0 int_clamp

.nodeset v(xlrst.x)=0 v(xlrst.y)={vdd} v(xcl.ql)=0 v(xcl.qbl)={vdd} v(xcl.qh)=0 v(xcl.qbh)={vdd}
+ v(xcl.el)=0 v(xcl.elb)={vdd} v(xcl.eh)=0 v(xcl.ehb)={vdd}

.csparam vcm_c = {vdd/2}
.csparam vhi_c = {vdd - 0.5}
.csparam vhalf_c = {vdd/2}
.control
save v(int) v(sum) v(xcl.ql) v(xcl.qh) i(vam) i(vcs) i(vsumd) v(intd) v(xcld.dl) v(xcld.dh)

* ---- leakage: current out of sum into the clamp, int over vcm +- 0.5 V (5 mV steps)
let vlo = vcm_c - 1.1
let vhi = vcm_c + 1.1
dc vintd $&vlo $&vhi 0.005
let sw = v(intd) ge (vcm_c - 0.5 - 1e-6) and v(intd) le (vcm_c + 0.5 + 1e-6)
let leak_na = 1e9*vecmax(abs(i(vsumd))*sw)
* trip levels: where each detector's output crosses half the supply
meas dc trip_low_v find v(intd) when v(xcld.dl) = $&vhalf_c cross = 1
meas dc trip_high_v find v(intd) when v(xcld.dh) = $&vhalf_c cross = 1
let trip_low_past_edge_mv = 1e3*((vcm_c - 0.5) - trip_low_v)
let trip_high_past_edge_mv = 1e3*(trip_high_v - (vcm_c + 0.5))
print leak_na trip_low_v trip_high_v trip_low_past_edge_mv trip_high_past_edge_mv

* ---- four overloaded rows
tran 10n 38.2u 0 10n
linearize v(int) v(sum) v(xcl.ql) v(xcl.qh) i(vcs)
let dt = 10n
* row 1 (1 to 9.3 us), row 2 (10.3 to 18.6 us), from 20 ns after rst falls
let r1 = v(sum)[102,930] - $&vcm_c
let r2 = v(sum)[1032,1860] - $&vcm_c
let sum_dev_mv = 1e3*max(vecmax(abs(r1)), vecmax(abs(r2)))
* once clamped: the row's last 3 us (printed beside the row's largest departure, which also
* holds the OTA's slew before int reaches the trip)
let h1 = v(sum)[630,930] - $&vcm_c
let h2 = v(sum)[1560,1860] - $&vcm_c
let sum_hold_mv = 1e3*max(vecmax(abs(h1)), vecmax(abs(h2)))
* int's clamped levels at the end of each row, against mid-scale
let int_low_v = v(int)[929]
let int_high_v = v(int)[1859]
let int_low_past_edge_mv = 1e3*(($&vcm_c - 0.5) - int_low_v)
let int_high_past_edge_mv = 1e3*(int_high_v - ($&vcm_c + 0.5))
* when each latch set (the trip), in the large and the small rows
meas tran t_trip_low when v(xcl.ql) = $&vhalf_c rise = 1
meas tran t_trip_high when v(xcl.qh) = $&vhalf_c rise = 1
meas tran t_trip_low_small when v(xcl.ql) = $&vhalf_c rise = 2
meas tran t_trip_high_small when v(xcl.qh) = $&vhalf_c rise = 2
let sum_peak1_mv = 1e3*vecmax(r1)
let sum_peak2_mv = -1e3*vecmin(r2)
* the two small rows (19.6 to 27.9 us, 28.9 to 37.2 us): sum's departure from 0.5 us into the row
* (after the tail of the reset that follows a 6 uA row) to its end, which holds the trip; int's
* held level
let r3 = v(sum)[2010,2790] - $&vcm_c
let r4 = v(sum)[2940,3720] - $&vcm_c
let sum_trip_small_mv = 1e3*max(vecmax(abs(r3)), vecmax(abs(r4)))
let int_low_small_v = v(int)[2789]
let int_high_small_v = v(int)[3719]
let int_low_small_past_edge_mv = 1e3*(($&vcm_c - 0.5) - int_low_small_v)
let int_high_small_past_edge_mv = 1e3*(int_high_small_v - ($&vcm_c + 0.5))
* the saturated sample's distance past the swing edge on its own side: the worst of the four rows
let held_past_edge_mv = min(min(int_low_past_edge_mv, int_high_past_edge_mv), min(int_low_small_past_edge_mv, int_high_small_past_edge_mv))
* the clamp's supply current: idle (end of the first reset) and at the end of each row
let i_idle_ua = 1e6*i(vcs)[95]
let i_set_low_ua = 1e6*i(vcs)[929]
let i_set_high_ua = 1e6*i(vcs)[1859]
print sum_dev_mv sum_hold_mv sum_peak1_mv sum_peak2_mv int_low_v int_high_v int_low_past_edge_mv int_high_past_edge_mv
print sum_trip_small_mv int_low_small_v int_high_small_v int_low_small_past_edge_mv int_high_small_past_edge_mv held_past_edge_mv
print i_idle_ua i_set_low_ua i_set_high_ua
.endc
.end
