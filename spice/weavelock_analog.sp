* weavelock analog core: ring DCO, feedback dividers, detectors and output path
* Codes and m come from the logic; clk_logic, bb_up, qfd_up and qfd_dn go back to it.
.subckt weavelock_analog ref_in band5 band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 m1 m0
+ clk_logic bb_up qfd_up qfd_dn i q clk_out vdd vss

* reference path
xref ref_in clk_logic vdd vss ref_buffer

* oscillator and output path
xdco band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ bb_up m1 m0 dco_out dco_outb vdd vss dco
xout dco_outb spine_in vdd vss out_buffer
xspine spine_in clk_out vdd vss spine_stage

* feedback divider 4M
xdiv2 dco_out div2 vdd vss div_tspc2
xdivm div2 m1 m0 divm vdd vss div_m
xdivq divm i q vdd vss div_ms2

* detectors
xsamp clk_logic i q i_s q_s vdd vss samplers
xbbpd i_s q_s clk_logic bb_up vdd vss bbpd
xqfd i_s q_s i clk_logic qfd_up qfd_dn vdd vss qfd

* wire load on the local nets
cw_dco_out dco_out vss {cnet}
cw_dco_outb dco_outb vss {cnet}
cw_spine_in spine_in vss {cnet}
cw_div2 div2 vss {cnet}
cw_divm divm vss {cnet}
cw_i_s i_s vss {cnet}
cw_q_s q_s vss {cnet}
.ends weavelock_analog
