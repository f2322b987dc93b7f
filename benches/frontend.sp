* front end at 1 V across the detector: codes, bolometer voltage and currents
.include ../cells/bias_dac.spice
.include ../cells/offset_dac.spice
.param bias_msb=0 bias_lsb=0 offset_msb=0 offset_lsb=0

* supplies, VCM through its off-chip 1 kohm
Vdda vdda 0 {vdd}
Vcmx vcmx 0 {vdd/2}
Rcm vcmx vcm 1k
XREF vdda vcm 0 bias_lsbl bias_vtop offset_lsbh offset_vtop refs

* strobes at 3.3 V levels through 1 kohm: dac_rst to 10 us, codes at 11 us, row 12 to 21.3 us
Vrst rst_s 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
Rrst rst_s rst 1k
Vrow row_s 0 pwl(0 0 12u 0 12.001u {vdd})
Rrow row_s row_en 1k
Vrowb rowb_s 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
Rrowb rowb_s row_enb 1k
Vbm0 bm0_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_msb/1)-2*floor(bias_msb/2))})
Rbm0 bm0_s bm0 1k
Vbm1 bm1_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_msb/2)-2*floor(bias_msb/4))})
Rbm1 bm1_s bm1 1k
Vbm2 bm2_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_msb/4)-2*floor(bias_msb/8))})
Rbm2 bm2_s bm2 1k
Vbm3 bm3_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_msb/8)-2*floor(bias_msb/16))})
Rbm3 bm3_s bm3 1k
Vbm4 bm4_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_msb/16)-2*floor(bias_msb/32))})
Rbm4 bm4_s bm4 1k
Vbm5 bm5_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_msb/32)-2*floor(bias_msb/64))})
Rbm5 bm5_s bm5 1k
Vbm6 bm6_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_msb/64)-2*floor(bias_msb/128))})
Rbm6 bm6_s bm6 1k
Vbl0 bl0_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_lsb/1)-2*floor(bias_lsb/2))})
Rbl0 bl0_s bl0 1k
Vbl1 bl1_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_lsb/2)-2*floor(bias_lsb/4))})
Rbl1 bl1_s bl1 1k
Vbl2 bl2_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_lsb/4)-2*floor(bias_lsb/8))})
Rbl2 bl2_s bl2 1k
Vbl3 bl3_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_lsb/8)-2*floor(bias_lsb/16))})
Rbl3 bl3_s bl3 1k
Vbl4 bl4_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_lsb/16)-2*floor(bias_lsb/32))})
Rbl4 bl4_s bl4 1k
Vbl5 bl5_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_lsb/32)-2*floor(bias_lsb/64))})
Rbl5 bl5_s bl5 1k
Vbl6 bl6_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(bias_lsb/64)-2*floor(bias_lsb/128))})
Rbl6 bl6_s bl6 1k
Vom0 om0_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_msb/1)-2*floor(offset_msb/2))})
Rom0 om0_s om0 1k
Vom1 om1_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_msb/2)-2*floor(offset_msb/4))})
Rom1 om1_s om1 1k
Vom2 om2_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_msb/4)-2*floor(offset_msb/8))})
Rom2 om2_s om2 1k
Vom3 om3_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_msb/8)-2*floor(offset_msb/16))})
Rom3 om3_s om3 1k
Vom4 om4_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_msb/16)-2*floor(offset_msb/32))})
Rom4 om4_s om4 1k
Vom5 om5_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_msb/32)-2*floor(offset_msb/64))})
Rom5 om5_s om5 1k
Vom6 om6_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_msb/64)-2*floor(offset_msb/128))})
Rom6 om6_s om6 1k
Vol0 ol0_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_lsb/1)-2*floor(offset_lsb/2))})
Rol0 ol0_s ol0 1k
Vol1 ol1_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_lsb/2)-2*floor(offset_lsb/4))})
Rol1 ol1_s ol1 1k
Vol2 ol2_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_lsb/4)-2*floor(offset_lsb/8))})
Rol2 ol2_s ol2 1k
Vol3 ol3_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_lsb/8)-2*floor(offset_lsb/16))})
Rol3 ol3_s ol3 1k
Vol4 ol4_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_lsb/16)-2*floor(offset_lsb/32))})
Rol4 ol4_s ol4 1k
Vol5 ol5_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_lsb/32)-2*floor(offset_lsb/64))})
Rol5 ol5_s ol5 1k
Vol6 ol6_s 0 pwl(0 0 11u 0 11.001u {vdd*(floor(offset_lsb/64)-2*floor(offset_lsb/128))})
Rol6 ol6_s ol6 1k

* detector on the column, with ammeters for the two currents
Videt vdda bolo_top 0
XBD bolo_top pixel bolometer r25=100k shunt=1
* the input stage; the load current is read at MN1's source, on its way to the three bolometers
XIN pixel det gbias sum row_en row_enb goffset src vdda 0 input_stage
Viload src load_src 0
XB1 load_src 0 bolometer r25=100k shunt=1
XB2 load_src 0 bolometer r25=100k shunt=1
XB3 load_src 0 bolometer r25=100k shunt=1
XBDAC gbias bm0 bm1 bm2 bm3 bm4 bm5 bm6 bl0 bl1 bl2 bl3 bl4 bl5 bl6 rst bias_vtop vdda bias_lsbl vdda 0 bias_dac
XODAC goffset om0 om1 om2 om3 om4 om5 om6 ol0 ol1 ol2 ol3 ol4 ol5 ol6 rst offset_vtop offset_lsbh 0 vdda 0 offset_dac

* integrator stand-in: sum held at VCM through 100 ohm
Vsum sumx vcm 0
Rsum sumx sum 100

.control
save bolo_top pixel gbias goffset videt#branch viload#branch

* a code is 100*msb + lsb in LSB units, since an MSB step is 100 LSB array steps
let nb = vector(2)
let no = vector(2)
let vb = vector(2)
let eo = vector(2)
let nb[0] = 6350
let no[0] = 6350
let nb[1] = 6850
let no[1] = 6850
let run = 0
while run < 8
  if run < 2
    let b = nb[run]
    let o = no[run]
  else
    let b = nbnext
    let o = nonext
  end
  let bm = floor(b/100)
  let bl = b - 100*bm
  let om = floor(o/100)
  let ol = o - 100*om
  alterparam bias_msb = $&bm
  alterparam bias_lsb = $&bl
  alterparam offset_msb = $&om
  alterparam offset_lsb = $&ol
  reset
  tran 20n 21.3u
  meas tran vtop find v(bolo_top) at=21.2u
  meas tran vpix find v(pixel) at=21.2u
  meas tran idet find videt#branch at=21.2u
  meas tran iload find viload#branch at=21.2u
  let vbolo = vtop - vpix
  echo search $&b $&o $&vbolo $&iload $&idet
  let err = ln(iload/idet)
  if run < 2
    let vb[run] = vbolo
    let eo[run] = err
  else
    let nb[0] = nb[1]
    let no[0] = no[1]
    let vb[0] = vb[1]
    let eo[0] = eo[1]
    let nb[1] = b
    let no[1] = o
    let vb[1] = vbolo
    let eo[1] = err
  end
  if run > 0
    * secant step on each DAC, rounded to a code and kept in range
    let nbnext = nb[1]
    let nonext = no[1]
    if vb[1] <> vb[0]
      let nbnext = floor(nb[1] + (1 - vb[1]) * (nb[1] - nb[0]) / (vb[1] - vb[0]) + 0.5)
    end
    if eo[1] <> eo[0]
      let nonext = floor(no[1] - eo[1] * (no[1] - no[0]) / (eo[1] - eo[0]) + 0.5)
    end
    if nbnext < 0
      let nbnext = 0
    end
    if nonext < 0
      let nonext = 0
    end
    if nbnext > 12827
      let nbnext = 12827
    end
    if nonext > 12827
      let nonext = 12827
    end
    if nbnext = nb[1]
      if nonext = no[1]
        let run = 8
      end
    end
  end
  let run = run + 1
end

let v_bolo = vbolo
let i_det = idet
let i_load = iload
let load_error_pct = 100 * (iload/idet - 1)
let bolo_error_mv = 1000 * (vbolo - 1)
let bias_msb = bm
let bias_lsb = bl
let offset_msb = om
let offset_lsb = ol
print v_bolo bolo_error_mv i_det i_load load_error_pct bias_msb bias_lsb offset_msb offset_lsb
.endc
.end
