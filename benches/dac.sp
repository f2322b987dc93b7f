* DAC arrays: code steps with the top plate held
.include ../cells/bias_dac.spice
.include ../cells/offset_dac.spice
* sweep 0: MSB arrays count 0..127, then LSB arrays step to full scale; sweep 1: LSB arrays count
.param sweep=0 chold_bias=300p chold_offset=1n
* reltol 1e-3 in place of the header's 1e-4: the steps read the same to seven digits at tt, in
* 60 % of the time points, and this deck runs at every corner and mismatch sample
.options reltol=1e-3

Vdda vdda 0 {vdd}
Vcmx vcmx 0 {vdd/2}
Rcm vcmx vcm 1k
XREF vdda vcm 0 bias_lsbl bias_vtop offset_lsbh offset_vtop refs

* top-plate reset to 1 us at 3.3 V levels through 1 kohm
Vrst rst_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rrst rst_s rst 1k

* code counter, one code per 500 ns from 1.5 us: the 13.6 kohm bias tap settles in 12 time constants
Vcount0 count0 0 pwl(0 0 2.0000u 0 2.0010u {vdd} 2.5000u {vdd} 2.5010u 0 3.0000u 0 3.0010u {vdd} 
+ 3.5000u {vdd} 3.5010u 0 4.0000u 0 4.0010u {vdd} 4.5000u {vdd} 4.5010u 0 5.0000u 0 
+ 5.0010u {vdd} 5.5000u {vdd} 5.5010u 0 6.0000u 0 6.0010u {vdd} 6.5000u {vdd} 6.5010u 0 
+ 7.0000u 0 7.0010u {vdd} 7.5000u {vdd} 7.5010u 0 8.0000u 0 8.0010u {vdd} 8.5000u {vdd} 
+ 8.5010u 0 9.0000u 0 9.0010u {vdd} 9.5000u {vdd} 9.5010u 0 10.0000u 0 10.0010u {vdd} 
+ 10.5000u {vdd} 10.5010u 0 11.0000u 0 11.0010u {vdd} 11.5000u {vdd} 11.5010u 0 12.0000u 0 
+ 12.0010u {vdd} 12.5000u {vdd} 12.5010u 0 13.0000u 0 13.0010u {vdd} 13.5000u {vdd} 
+ 13.5010u 0 14.0000u 0 14.0010u {vdd} 14.5000u {vdd} 14.5010u 0 15.0000u 0 15.0010u {vdd} 
+ 15.5000u {vdd} 15.5010u 0 16.0000u 0 16.0010u {vdd} 16.5000u {vdd} 16.5010u 0 17.0000u 0 
+ 17.0010u {vdd} 17.5000u {vdd} 17.5010u 0 18.0000u 0 18.0010u {vdd} 18.5000u {vdd} 
+ 18.5010u 0 19.0000u 0 19.0010u {vdd} 19.5000u {vdd} 19.5010u 0 20.0000u 0 20.0010u {vdd} 
+ 20.5000u {vdd} 20.5010u 0 21.0000u 0 21.0010u {vdd} 21.5000u {vdd} 21.5010u 0 22.0000u 0 
+ 22.0010u {vdd} 22.5000u {vdd} 22.5010u 0 23.0000u 0 23.0010u {vdd} 23.5000u {vdd} 
+ 23.5010u 0 24.0000u 0 24.0010u {vdd} 24.5000u {vdd} 24.5010u 0 25.0000u 0 25.0010u {vdd} 
+ 25.5000u {vdd} 25.5010u 0 26.0000u 0 26.0010u {vdd} 26.5000u {vdd} 26.5010u 0 27.0000u 0 
+ 27.0010u {vdd} 27.5000u {vdd} 27.5010u 0 28.0000u 0 28.0010u {vdd} 28.5000u {vdd} 
+ 28.5010u 0 29.0000u 0 29.0010u {vdd} 29.5000u {vdd} 29.5010u 0 30.0000u 0 30.0010u {vdd} 
+ 30.5000u {vdd} 30.5010u 0 31.0000u 0 31.0010u {vdd} 31.5000u {vdd} 31.5010u 0 32.0000u 0 
+ 32.0010u {vdd} 32.5000u {vdd} 32.5010u 0 33.0000u 0 33.0010u {vdd} 33.5000u {vdd} 
+ 33.5010u 0 34.0000u 0 34.0010u {vdd} 34.5000u {vdd} 34.5010u 0 35.0000u 0 35.0010u {vdd} 
+ 35.5000u {vdd} 35.5010u 0 36.0000u 0 36.0010u {vdd} 36.5000u {vdd} 36.5010u 0 37.0000u 0 
+ 37.0010u {vdd} 37.5000u {vdd} 37.5010u 0 38.0000u 0 38.0010u {vdd} 38.5000u {vdd} 
+ 38.5010u 0 39.0000u 0 39.0010u {vdd} 39.5000u {vdd} 39.5010u 0 40.0000u 0 40.0010u {vdd} 
+ 40.5000u {vdd} 40.5010u 0 41.0000u 0 41.0010u {vdd} 41.5000u {vdd} 41.5010u 0 42.0000u 0 
+ 42.0010u {vdd} 42.5000u {vdd} 42.5010u 0 43.0000u 0 43.0010u {vdd} 43.5000u {vdd} 
+ 43.5010u 0 44.0000u 0 44.0010u {vdd} 44.5000u {vdd} 44.5010u 0 45.0000u 0 45.0010u {vdd} 
+ 45.5000u {vdd} 45.5010u 0 46.0000u 0 46.0010u {vdd} 46.5000u {vdd} 46.5010u 0 47.0000u 0 
+ 47.0010u {vdd} 47.5000u {vdd} 47.5010u 0 48.0000u 0 48.0010u {vdd} 48.5000u {vdd} 
+ 48.5010u 0 49.0000u 0 49.0010u {vdd} 49.5000u {vdd} 49.5010u 0 50.0000u 0 50.0010u {vdd} 
+ 50.5000u {vdd} 50.5010u 0 51.0000u 0 51.0010u {vdd} 51.5000u {vdd} 51.5010u 0 52.0000u 0 
+ 52.0010u {vdd} 52.5000u {vdd} 52.5010u 0 53.0000u 0 53.0010u {vdd} 53.5000u {vdd} 
+ 53.5010u 0 54.0000u 0 54.0010u {vdd} 54.5000u {vdd} 54.5010u 0 55.0000u 0 55.0010u {vdd} 
+ 55.5000u {vdd} 55.5010u 0 56.0000u 0 56.0010u {vdd} 56.5000u {vdd} 56.5010u 0 57.0000u 0 
+ 57.0010u {vdd} 57.5000u {vdd} 57.5010u 0 58.0000u 0 58.0010u {vdd} 58.5000u {vdd} 
+ 58.5010u 0 59.0000u 0 59.0010u {vdd} 59.5000u {vdd} 59.5010u 0 60.0000u 0 60.0010u {vdd} 
+ 60.5000u {vdd} 60.5010u 0 61.0000u 0 61.0010u {vdd} 61.5000u {vdd} 61.5010u 0 62.0000u 0 
+ 62.0010u {vdd} 62.5000u {vdd} 62.5010u 0 63.0000u 0 63.0010u {vdd} 63.5000u {vdd} 
+ 63.5010u 0 64.0000u 0 64.0010u {vdd} 64.5000u {vdd} 64.5010u 0 65.0000u 0 65.0010u {vdd})
Vcount1 count1 0 pwl(0 0 2.5000u 0 2.5010u {vdd} 3.5000u {vdd} 3.5010u 0 4.5000u 0 4.5010u {vdd} 
+ 5.5000u {vdd} 5.5010u 0 6.5000u 0 6.5010u {vdd} 7.5000u {vdd} 7.5010u 0 8.5000u 0 
+ 8.5010u {vdd} 9.5000u {vdd} 9.5010u 0 10.5000u 0 10.5010u {vdd} 11.5000u {vdd} 
+ 11.5010u 0 12.5000u 0 12.5010u {vdd} 13.5000u {vdd} 13.5010u 0 14.5000u 0 14.5010u {vdd} 
+ 15.5000u {vdd} 15.5010u 0 16.5000u 0 16.5010u {vdd} 17.5000u {vdd} 17.5010u 0 18.5000u 0 
+ 18.5010u {vdd} 19.5000u {vdd} 19.5010u 0 20.5000u 0 20.5010u {vdd} 21.5000u {vdd} 
+ 21.5010u 0 22.5000u 0 22.5010u {vdd} 23.5000u {vdd} 23.5010u 0 24.5000u 0 24.5010u {vdd} 
+ 25.5000u {vdd} 25.5010u 0 26.5000u 0 26.5010u {vdd} 27.5000u {vdd} 27.5010u 0 28.5000u 0 
+ 28.5010u {vdd} 29.5000u {vdd} 29.5010u 0 30.5000u 0 30.5010u {vdd} 31.5000u {vdd} 
+ 31.5010u 0 32.5000u 0 32.5010u {vdd} 33.5000u {vdd} 33.5010u 0 34.5000u 0 34.5010u {vdd} 
+ 35.5000u {vdd} 35.5010u 0 36.5000u 0 36.5010u {vdd} 37.5000u {vdd} 37.5010u 0 38.5000u 0 
+ 38.5010u {vdd} 39.5000u {vdd} 39.5010u 0 40.5000u 0 40.5010u {vdd} 41.5000u {vdd} 
+ 41.5010u 0 42.5000u 0 42.5010u {vdd} 43.5000u {vdd} 43.5010u 0 44.5000u 0 44.5010u {vdd} 
+ 45.5000u {vdd} 45.5010u 0 46.5000u 0 46.5010u {vdd} 47.5000u {vdd} 47.5010u 0 48.5000u 0 
+ 48.5010u {vdd} 49.5000u {vdd} 49.5010u 0 50.5000u 0 50.5010u {vdd} 51.5000u {vdd} 
+ 51.5010u 0 52.5000u 0 52.5010u {vdd} 53.5000u {vdd} 53.5010u 0 54.5000u 0 54.5010u {vdd} 
+ 55.5000u {vdd} 55.5010u 0 56.5000u 0 56.5010u {vdd} 57.5000u {vdd} 57.5010u 0 58.5000u 0 
+ 58.5010u {vdd} 59.5000u {vdd} 59.5010u 0 60.5000u 0 60.5010u {vdd} 61.5000u {vdd} 
+ 61.5010u 0 62.5000u 0 62.5010u {vdd} 63.5000u {vdd} 63.5010u 0 64.5000u 0 64.5010u {vdd})
Vcount2 count2 0 pwl(0 0 3.5000u 0 3.5010u {vdd} 5.5000u {vdd} 5.5010u 0 7.5000u 0 7.5010u {vdd} 
+ 9.5000u {vdd} 9.5010u 0 11.5000u 0 11.5010u {vdd} 13.5000u {vdd} 13.5010u 0 15.5000u 0 
+ 15.5010u {vdd} 17.5000u {vdd} 17.5010u 0 19.5000u 0 19.5010u {vdd} 21.5000u {vdd} 
+ 21.5010u 0 23.5000u 0 23.5010u {vdd} 25.5000u {vdd} 25.5010u 0 27.5000u 0 27.5010u {vdd} 
+ 29.5000u {vdd} 29.5010u 0 31.5000u 0 31.5010u {vdd} 33.5000u {vdd} 33.5010u 0 35.5000u 0 
+ 35.5010u {vdd} 37.5000u {vdd} 37.5010u 0 39.5000u 0 39.5010u {vdd} 41.5000u {vdd} 
+ 41.5010u 0 43.5000u 0 43.5010u {vdd} 45.5000u {vdd} 45.5010u 0 47.5000u 0 47.5010u {vdd} 
+ 49.5000u {vdd} 49.5010u 0 51.5000u 0 51.5010u {vdd} 53.5000u {vdd} 53.5010u 0 55.5000u 0 
+ 55.5010u {vdd} 57.5000u {vdd} 57.5010u 0 59.5000u 0 59.5010u {vdd} 61.5000u {vdd} 
+ 61.5010u 0 63.5000u 0 63.5010u {vdd})
Vcount3 count3 0 pwl(0 0 5.5000u 0 5.5010u {vdd} 9.5000u {vdd} 9.5010u 0 13.5000u 0 13.5010u {vdd} 
+ 17.5000u {vdd} 17.5010u 0 21.5000u 0 21.5010u {vdd} 25.5000u {vdd} 25.5010u 0 29.5000u 0 
+ 29.5010u {vdd} 33.5000u {vdd} 33.5010u 0 37.5000u 0 37.5010u {vdd} 41.5000u {vdd} 
+ 41.5010u 0 45.5000u 0 45.5010u {vdd} 49.5000u {vdd} 49.5010u 0 53.5000u 0 53.5010u {vdd} 
+ 57.5000u {vdd} 57.5010u 0 61.5000u 0 61.5010u {vdd})
Vcount4 count4 0 pwl(0 0 9.5000u 0 9.5010u {vdd} 17.5000u {vdd} 17.5010u 0 25.5000u 0 25.5010u {vdd} 
+ 33.5000u {vdd} 33.5010u 0 41.5000u 0 41.5010u {vdd} 49.5000u {vdd} 49.5010u 0 57.5000u 0 
+ 57.5010u {vdd})
Vcount5 count5 0 pwl(0 0 17.5000u 0 17.5010u {vdd} 33.5000u {vdd} 33.5010u 0 49.5000u 0 49.5010u {vdd})
Vcount6 count6 0 pwl(0 0 33.5000u 0 33.5010u {vdd})
* LSB full-scale step at 66 us
Vfull full 0 pwl(0 0 66u 0 66.001u {vdd})

* code bits: counter to the swept arrays, scaled by sweep
Emsb0 msb0_s 0 count0 0 {1-sweep}
Rmsb0 msb0_s msb0 1k
Elsb0 lsb0_s 0 vol='v(count0)*sweep + v(full)*(1-sweep)'
Rlsb0 lsb0_s lsb0 1k
Emsb1 msb1_s 0 count1 0 {1-sweep}
Rmsb1 msb1_s msb1 1k
Elsb1 lsb1_s 0 vol='v(count1)*sweep + v(full)*(1-sweep)'
Rlsb1 lsb1_s lsb1 1k
Emsb2 msb2_s 0 count2 0 {1-sweep}
Rmsb2 msb2_s msb2 1k
Elsb2 lsb2_s 0 vol='v(count2)*sweep + v(full)*(1-sweep)'
Rlsb2 lsb2_s lsb2 1k
Emsb3 msb3_s 0 count3 0 {1-sweep}
Rmsb3 msb3_s msb3 1k
Elsb3 lsb3_s 0 vol='v(count3)*sweep + v(full)*(1-sweep)'
Rlsb3 lsb3_s lsb3 1k
Emsb4 msb4_s 0 count4 0 {1-sweep}
Rmsb4 msb4_s msb4 1k
Elsb4 lsb4_s 0 vol='v(count4)*sweep + v(full)*(1-sweep)'
Rlsb4 lsb4_s lsb4 1k
Emsb5 msb5_s 0 count5 0 {1-sweep}
Rmsb5 msb5_s msb5 1k
Elsb5 lsb5_s 0 vol='v(count5)*sweep + v(full)*(1-sweep)'
Rlsb5 lsb5_s lsb5 1k
Emsb6 msb6_s 0 count6 0 {1-sweep}
Rmsb6 msb6_s msb6 1k
Elsb6 lsb6_s 0 vol='v(count6)*sweep + v(full)*(1-sweep)'
Rlsb6 lsb6_s lsb6 1k

* arrays under test, top plates held near 0 V by bench capacitors after a reset to 0 V
XBS top_bias msb0 msb1 msb2 msb3 msb4 msb5 msb6 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 rst 0 vdda bias_lsbl vdda 0 bias_dac
XOS top_offset msb0 msb1 msb2 msb3 msb4 msb5 msb6 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 rst 0 offset_lsbh 0 vdda 0 offset_dac
Cbias top_bias 0 {chold_bias}
Coffset top_offset 0 {chold_offset}

.control
save top_bias top_offset

* MSB sweep, then the LSB arrays to full scale on the same held plates. Steps of up to 100 ns
* between the code edges, where the plates sit settled: the default limit of 20 ns took a third
* more time points for the same figures
tran 20n 67u 0 100n
rusage time tranpoints

linearize top_bias top_offset
* code k ends at 2 us + k*500 ns, sampled 20 ns before: point 99 + 25k on the 20 ns grid
let vb = vector(128)
let vo = vector(128)
let k = 0
while k < 128
  let vb[k] = top_bias[99 + 25*k]
  let vo[k] = top_offset[99 + 25*k]
  let k = k + 1
end
let bstep = vb[1,127] - vb[0,126]
let ostep = vo[1,127] - vo[0,126]
let bias_msb_min_step = vecmin(bstep) / mean(bstep)
let offset_msb_min_step = vecmin(ostep) / mean(ostep)
* LSB full scale: 65.9 us to 66.9 us
let bias_overlap = vecmax(bstep) / (top_bias[3345] - top_bias[3295])
let offset_overlap = vecmax(ostep) / (top_offset[3345] - top_offset[3295])
print bias_msb_min_step offset_msb_min_step bias_overlap offset_overlap

* top-plate level per code, for the datasheet's step plot (flow/datasheet_plots.py); the code
* becomes this plot's scale, which nothing below reads
let code = vector(128)
setscale code
wrdata dac_msb_codes.txt vb vo

* LSB sweep on smaller held plates
alterparam sweep = 1
alterparam chold_bias = 10p
alterparam chold_offset = 20p
reset
tran 20n 65.5u 0 100n
linearize top_bias top_offset
let vb = vector(128)
let vo = vector(128)
let k = 0
while k < 128
  let vb[k] = top_bias[99 + 25*k]
  let vo[k] = top_offset[99 + 25*k]
  let k = k + 1
end
let bstep = vb[1,127] - vb[0,126]
let ostep = vo[1,127] - vo[0,126]
let bias_lsb_min_step = vecmin(bstep) / mean(bstep)
let offset_lsb_min_step = vecmin(ostep) / mean(ostep)
print bias_lsb_min_step offset_lsb_min_step

* top-plate level per code, for the datasheet's step plot
let code = vector(128)
setscale code
wrdata dac_lsb_codes.txt vb vo
.endc
.end
