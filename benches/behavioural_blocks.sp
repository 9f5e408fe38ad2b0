* weavelock behavioural blocks, XSPICE digital with a hybrid oscillator

* Gate and flop timing
.param t_gate=10p t_clock=15p t_output=5p t_edge=20p
.param t_differentiator=150p t_glitch=100p t_clear=100p t_reference_buffer=25p

* DCO table
.param f_band0=3.2g f_band63=9.0g alpha=1.5e-4 beta=6e-4
.param band_log_step={ln(f_band63/f_band0)/63}

.model gate_buffer d_buffer rise_delay={t_gate} fall_delay={t_gate}
.model gate_inverter d_inverter rise_delay={t_gate} fall_delay={t_gate}
.model gate_and d_and rise_delay={t_gate} fall_delay={t_gate}
.model gate_or d_or rise_delay={t_gate} fall_delay={t_gate}
.model gate_nor d_nor rise_delay={t_gate} fall_delay={t_gate}
.model gate_xor d_xor rise_delay={t_gate} fall_delay={t_gate}
.model gate_xnor d_xnor rise_delay={t_gate} fall_delay={t_gate}
.model flop d_dff clk_delay={t_clock} reset_delay={t_clock} set_delay={t_clock}
+ rise_delay={t_output} fall_delay={t_output}
.model toggle d_tff clk_delay={t_clock} reset_delay={t_clock} set_delay={t_clock}
+ rise_delay={t_output} fall_delay={t_output}
.model latch d_srlatch sr_delay={t_gate} enable_delay={t_gate} set_delay={t_gate} reset_delay={t_gate}
+ rise_delay={t_output} fall_delay={t_output}
.model tie_high d_pullup
.model delay_differentiator d_buffer rise_delay={t_differentiator} fall_delay={t_differentiator}
.model delay_glitch d_buffer rise_delay={t_glitch} fall_delay={t_glitch}
.model delay_clear d_buffer rise_delay={t_clear} fall_delay={t_clear}
.model delay_reference d_buffer rise_delay={t_reference_buffer} fall_delay={t_reference_buffer}
.model code_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={t_edge} t_fall={t_edge}

.subckt ref_buffer_model in out vdd vss
abuffer in out delay_reference
.ends

* The ring is a d_osc whose control node carries the frequency in GHz. d_osc integrates phase at every
* analog step and places each edge from the phase still to go, so edges are exact while the codes hold.
* Across a code change it takes the new frequency for the whole step, which the 20 ps code ramp keeps
* under a hundredth of a picosecond for the proportional step. The control table starts at 1 Hz because
* d_osc reports an error for a zero frequency at the operating point.
.subckt dco_model band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3
+ fine2 fine1 fine0 bb_up out outb vdd vss params: phase=0
acode [band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1
+ fine0 bb_up] [b5 b4 b3 b2 b1 b0 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 p] code_dac
bfrequency frequency 0 v={f_band0/1g}*exp({band_log_step}*(32*v(b5)+16*v(b4)+8*v(b3)+4*v(b2)
+ +2*v(b1)+v(b0)))*(1+{alpha}*(512*v(f9)+256*v(f8)+128*v(f7)+64*v(f6)+32*v(f5)+16*v(f4)
+ +8*v(f3)+4*v(f2)+2*v(f1)+v(f0)-512)+{beta}*v(p))
aring frequency ring ring_oscillator
.model ring_oscillator d_osc cntl_array=[-1 0 20] freq_array=[1 1 20e9] duty_cycle=0.5
+ init_phase={phase} rise_delay=1p fall_delay=1p
abuffer ring out gate_buffer
ainverter ring outb gate_inverter
.ends

.subckt div_tspc2_model in out vdd vss
aflop outb in NULL NULL out outb flop
.ends

* Twisted-ring counter of three flops. M = 6 is the plain Johnson ring, M = 4 closes the ring after
* two flops, and M = 5 skips one state and stretches the output by half an input cycle with a
* falling-edge flop, which keeps the duty at 50% for every M.
.subckt div_m_model in m1 m0 out vdd vss
aclock in clock gate_buffer
aclockb in clockb gate_inverter

* ratio select
amode4 [m1 m0] mode4 gate_nor
amode56 [m1 m0] mode56 gate_or
am1b m1 m1b gate_inverter

* counter
aa next_a clock NULL NULL a NULL flop
ab a clock NULL NULL b NULL flop
ac b clock NULL NULL c NULL flop
asel4 [b m1b] tap_b gate_and
asel56 [c mode56] tap_c gate_and
afeedback [tap_b tap_c] next_a gate_nor

* half-cycle stretch
ad c clockb NULL NULL d NULL flop

* output select
aout4 [b mode4] out_b gate_and
aout56 [c mode56] out_c gate_and
aout5 [d m0] out_d gate_and
aout [out_b out_c out_d] out gate_or
.ends

* I toggles on the rising edge and Q copies I on the falling edge, so Q lags I by the input's high time.
.subckt div_ms2_model in i q vdd vss
aclock in clock gate_buffer
aclockb in clockb gate_inverter
ai ib clock NULL NULL i ib flop
aq i clockb NULL NULL q NULL flop
.ends

.subckt samplers_model ref i q i_s q_s vdd vss
ai i ref NULL NULL i_s NULL flop
aq q ref NULL NULL q_s NULL flop
.ends

.subckt bbpd_model i_s q_s ref bb_up vdd vss
alate [i_s q_s] late gate_xnor
arefb ref refb gate_inverter
aretime late refb NULL NULL bb_up NULL flop
.ends

* Each new sample pair is differentiated by a delay element and correlated with the quadrant it
* lands in. A double-quadrant step fires up and down together, and the exclusion gates cancel the two
* exactly where they overlap. The glitch delay leaves the up pulse longer, so its tail survives and the
* step counts as up, which then sets the hold. Events are caught in latches, retimed on the reference
* falling edge and cleared right after it.
.subckt qfd_model i_s q_s i ref qfd_up qfd_dn vdd vss
atie one tie_high
arefb ref refb gate_inverter

* differentiator
aidelay i_s i_late delay_differentiator
aqdelay q_s q_late delay_differentiator
ai_step [i_s i_late] i_step gate_xor
aq_step [q_s q_late] q_step gate_xor
aodd [i_s q_s] odd gate_xor
aeven [i_s q_s] even gate_xnor

* cross-correlator
aup_q [q_step odd] up_q gate_and
aup_i [i_step even] up_i gate_and
adn_q [q_step even] dn_q gate_and
adn_i [i_step odd] dn_i gate_and
aup [up_q up_i] up gate_or
adn [dn_q dn_i] dn gate_or
adouble [up dn] double gate_and

* glitch element and exclusion
* Each AND gate takes one input through a buffer and the other through an inverter of the same delay,
* so both edges of a double step arrive together and cancel without a sliver.
aup_late up up_late delay_glitch
aup_wide [up up_late] up_wide gate_or
adn_even dn dn_even gate_buffer
aup_wide_even up_wide up_wide_even gate_buffer
aup_wideb up_wide up_wideb gate_inverter
adn_even_even dn_even dn_even_even gate_buffer
adn_evenb dn_even dn_evenb gate_inverter
aup_only [up_wide_even dn_evenb] up_only gate_and
adn_only [dn_even_even up_wideb] dn_only gate_and

* event latches
aclear_delay refb refb_late delay_clear
aclear_lateb refb_late refb_lateb gate_inverter
aclear [refb refb_lateb] clear gate_and
aup_seen up_only clear one NULL NULL up_seen NULL latch
adn_seen dn_only clear one NULL NULL dn_seen NULL latch
adouble_seen double clear one NULL NULL double_seen NULL latch

* harmonic guard, I rising edges over eight reference cycles
acount0 one i NULL count_clear count0 count0b toggle
acount1 one count0b NULL count_clear count1 count1b toggle
acount2 one count1b NULL count_clear count2 count2b toggle
acount3 one count2b NULL count_clear count3 NULL toggle
atwelve [count3 count2] twelve gate_and
amany twelve count_clear one NULL NULL many NULL latch

* window, a Johnson ring on the reference
awindow0 window3b refb NULL NULL window0 window0b flop
awindow1 window0 refb NULL NULL window1 NULL flop
awindow2 window1 refb NULL NULL window2 window2b flop
awindow3 window2 refb NULL NULL window3 window3b flop
awindow_end [window2b window3] window_end gate_and
awindow_start [window0b window3b] window_start gate_and
astart_delay window_start window_start_late delay_clear
astart_lateb window_start_late window_start_lateb gate_inverter
acount_clear [window_start window_start_lateb] count_clear gate_and
aguard [many window_end] guard gate_and

* hold of six reference cycles, set by the up that a double step leaves and by the guard
aglitch_up [up_seen double_seen] glitch_up gate_and
atrigger [glitch_up guard] trigger gate_or
ahold1 trigger refb NULL NULL hold1 NULL flop
ahold2 hold1 refb NULL NULL hold2 NULL flop
ahold3 hold2 refb NULL NULL hold3 NULL flop
ahold4 hold3 refb NULL NULL hold4 NULL flop
ahold5 hold4 refb NULL NULL hold5 NULL flop
aheld [trigger hold1 hold2 hold3 hold4 hold5] held gate_or

* retiming
aup_next [up_seen held] up_next gate_or
aup_nextb up_next up_nextb gate_inverter
adn_next [dn_seen up_nextb] dn_next gate_and
aup_out up_next refb NULL NULL qfd_up NULL flop
adn_out dn_next refb NULL NULL qfd_dn NULL flop
.ends
