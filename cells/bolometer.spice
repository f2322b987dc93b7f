* Microbolometer, electro-thermal, built from noiseless B-sources
.subckt bolometer a b r25=100k shunt=0 dt=0 t0=0
* thermistor law: -2.6 %/K at 25 C
.param ea=0.1992 kb=8.617333e-5
* thermal mass and leg conductance, tau = 11.7 ms
.param hth=4.34e-10 gth=3.7e-8

* rise above the substrate: the thermal node, or t0 when shunted to the substrate.
* The rise is clamped to -50..500 K so that no Newton iterate can take 1/T through zero.
Bres a b i = v(a,b) / ({r25} * exp({ea}/{kb} * (1/(temper + 273.15 + {dt} + ({shunt} > 0.5 ? {t0} : min(max(v(th), -50), 500))) - 1/298.15)))

* thermal node in kelvin
Cth th 0 {hth}
* held at t0 in any operating point, so the DC self-heating loop (gain 7 at 25 C) never runs away
Bheat 0 th i = ({shunt} > 0.5 || time <= 0) ? 1e-3 * ({t0} - v(th)) : v(a,b) * v(a,b) / ({r25} * exp({ea}/{kb} * (1/(temper + 273.15 + {dt} + min(max(v(th), -50), 500)) - 1/298.15))) - {gth} * v(th)
.ends bolometer
