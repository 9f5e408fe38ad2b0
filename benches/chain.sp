* weavelock chain bench: DCO at bands 0 and 63 into div_tspc2, div_m and div_ms2 for M = 4, 5, 6

.param band=0 mcode=0

* supplies, split so the divider power can be read apart
vdco vdd_dco 0 {vdd}
vdiv vdd_div 0 {vdd}
vload vdd_load 0 {vdd}

* band code and fine mid-scale (512) through the logic's output cell, BUFx2 at the typical
* Liberty (CODE_DRIVE in weavelock/spice.py). The codes are static here, so one value serves every corner.
vband5 band5_source 0 {vdd*(floor(band/32)-2*floor(band/64))}
vband4 band4_source 0 {vdd*(floor(band/16)-2*floor(band/32))}
vband3 band3_source 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2_source 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0_source 0 {vdd*(band-2*floor(band/2))}
rband5 band5_source band5 2859
rband4 band4_source band4 2859
rband3 band3_source band3 2859
rband2 band2_source band2 2859
rband1 band1_source band1 2859
rband0 band0_source band0 2859
vfine_high fine_high 0 {vdd}
rfine9 fine_high fine9 2859
rfine8 0 fine8 2859
rfine7 0 fine7 2859
rfine6 0 fine6 2859
rfine5 0 fine5 2859
rfine4 0 fine4 2859
rfine3 0 fine3 2859
rfine2 0 fine2 2859
rfine1 0 fine1 2859
rfine0 0 fine0 2859
rbb 0 bb_up 1k

* divider code m = M - 4
vm1 m1_source 0 {vdd*floor(mcode/2)}
vm0 m0_source 0 {vdd*(mcode-2*floor(mcode/2))}
rm1 m1_source m1 2859
rm0 m0_source m0 2859

* oscillator, output path and divider chain
xdco band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ bb_up m1 m0 dco_out dco_outb vdd_dco 0 dco
xbuffer dco_outb spine_in vdd_load 0 out_buffer
xspine spine_in clk_out vdd_load 0 spine_stage
xtspc dco_out div2 vdd_div 0 div_tspc2
xdivm div2 m1 m0 divm vdd_div 0 div_m
xms2 divm i q vdd_div 0 div_ms2

* The samplers load I and Q, clocked by the reference through its buffer. The QFD guard
* counter's clock on I is represented by a 2-fin inverter input.
vref ref_source 0 pulse(0 {vdd} 0 20p 20p 1.98n 4n)
rref ref_source ref_in 100
xref ref_in ref vdd_load 0 ref_buffer
xsamplers ref i q i_s q_s vdd_load 0 samplers
Nguard_p guard i vdd_load vdd_load pmos_lvt l=20n nfin=2 asej='2 * 9.18e-16' adej='2 * 9.18e-16' psej='2 * 6.8e-8' pdej='2 * 6.8e-8'
Nguard_n guard i 0 0 nmos_lvt l=20n nfin=2 asej='2 * 9.18e-16' adej='2 * 9.18e-16' psej='2 * 6.8e-8' pdej='2 * 6.8e-8'

* wire load on the nets between blocks
cw_dco_out dco_out 0 {cnet}
cw_dco_outb dco_outb 0 {cnet}
cw_spine_in spine_in 0 {cnet}
cw_div2 div2 0 {cnet}
cw_divm divm 0 {cnet}
cw_i i 0 {cnet}
cw_q q 0 {cnet}
cw_ref_in ref_in 0 {cnet}
cw_ref ref 0 {cnet}
cw_i_s i_s 0 {cnet}
cw_q_s q_s 0 {cnet}
cw_guard guard 0 {cnet}

* The ring starts from a set phase and every divider node from 0 V, which is one of the states
* the dividers can power up in.
.ic v(xdco.ring1)=0 v(xdco.ring2)={vdd}
.options method=trap

.control
* Each band gets a short run first, whose step and length suit the slow and the fast corner alike.
* Its DCO period sets the step (50 a cycle) and the length of the band's three M runs. A run lasts
* 2.8 I periods: one to settle from the all-zero start, up to half a period to the next I edge, and one
* whole period to count, with room for a chain that divides up to 20% slow (24 in place of 20).
foreach band 0 63
  alterparam band=$band
  alterparam mcode=0
  reset
  if $band = 0
    tran 5p 3n 0 5p uic
  else
    tran 1.4p 1.2n 0 1.4p uic
  end
  let half = v(vdd_div)[0] / 2
  meas tran edge_first when v(dco_out)=$&half rise=2
  meas tran edge_last when v(dco_out)=$&half rise=5
  let period = (edge_last - edge_first) / 3
  let step = period / 50
  set period = "$&period"
  set step = "$&step"
  foreach m 4 5 6
    let code = $m - 4
    let stop = $period * 4 * $m * 2.8
    set code = "$&code"
    set stop = "$&stop"
    alterparam mcode=$code
    reset
    tran $step $stop 0 $step uic
    wrdata chain_band{$band}_m{$m} v(dco_out) v(div2) v(divm) v(i) v(q) i(vdiv)
  end
end
.endc

.end
