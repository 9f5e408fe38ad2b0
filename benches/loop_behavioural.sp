weavelock loop on behavioural blocks with the logic in d_cosim
* The defaults are the cold start from band 63 at M = 5. weavelock.benches.behavioural sets the other
* starts, runs the deck in its own folder and reads the wave_*.txt files it writes.

.include benches/behavioural_blocks.sp

.func bit(code, n) {floor(code/pwr(2, n)) - 2*floor(code/pwr(2, n + 1))}

* Run settings
.param strap_band=63 strap_fine=512 strap_preset=0
.param reference_phase=0 ring_phase=0 t_release=11n t_stop=6u
.param f_reference=250meg
.csparam t_stop={t_stop}

vsupply vdd 0 0.7

* Reference, a digital clock into the reference buffer model
vreference_control reference_control 0 {f_reference/1g}
areference reference_control ref_source reference_oscillator
.model reference_oscillator d_osc cntl_array=[-1 0 20] freq_array=[1 1 20e9] duty_cycle=0.5
+ init_phase={reference_phase} rise_delay=1p fall_delay=1p

* Reset and straps
vreset reset_level 0 pwl(0 0 {t_release} 0 {t_release + 20p} 1)
vpreset preset_level 0 {strap_preset}
vband5 band5_level 0 {bit(strap_band, 5)}
vband4 band4_level 0 {bit(strap_band, 4)}
vband3 band3_level 0 {bit(strap_band, 3)}
vband2 band2_level 0 {bit(strap_band, 2)}
vband1 band1_level 0 {bit(strap_band, 1)}
vband0 band0_level 0 {bit(strap_band, 0)}
vfine9 fine9_level 0 {bit(strap_fine, 9)}
vfine8 fine8_level 0 {bit(strap_fine, 8)}
vfine7 fine7_level 0 {bit(strap_fine, 7)}
vfine6 fine6_level 0 {bit(strap_fine, 6)}
vfine5 fine5_level 0 {bit(strap_fine, 5)}
vfine4 fine4_level 0 {bit(strap_fine, 4)}
vfine3 fine3_level 0 {bit(strap_fine, 3)}
vfine2 fine2_level 0 {bit(strap_fine, 2)}
vfine1 fine1_level 0 {bit(strap_fine, 1)}
vfine0 fine0_level 0 {bit(strap_fine, 0)}
astraps [reset_level preset_level band5_level band4_level band3_level band2_level band1_level
+ band0_level fine9_level fine8_level fine7_level fine6_level fine5_level fine4_level fine3_level
+ fine2_level fine1_level fine0_level]
+ [rst_n cal_preset cal_band5 cal_band4 cal_band3 cal_band2 cal_band1 cal_band0 cal_fine9 cal_fine8
+ cal_fine7 cal_fine6 cal_fine5 cal_fine4 cal_fine3 cal_fine2 cal_fine1 cal_fine0] strap_bridge
.model strap_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p

* Logic, bit order as in the header of the co-simulation top
alogic [ref rst_n cal_preset cal_band5 cal_band4 cal_band3 cal_band2 cal_band1 cal_band0
+ cal_fine9 cal_fine8 cal_fine7 cal_fine6 cal_fine5 cal_fine4 cal_fine3 cal_fine2 cal_fine1 cal_fine0
+ bb_up qfd_up qfd_dn]
+ [band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ m1 m0 lock lol search_fail] logic_core
.model logic_core d_cosim simulation="build/logic/weavelock_cosim.so" delay=80p

* Loop
xreference ref_source ref vdd 0 ref_buffer_model
xdco band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1
+ fine0 bb_up dco_out dco_outb vdd 0 dco_model phase={ring_phase}
xdiv2 dco_out div2 vdd 0 div_tspc2_model
xdivm div2 m1 m0 divm vdd 0 div_m_model
xms2 divm i q vdd 0 div_ms2_model
xsamplers ref i q i_s q_s vdd 0 samplers_model
xbbpd i_s q_s ref bb_up vdd 0 bbpd_model
xqfd i_s q_s i ref qfd_up qfd_dn vdd 0 qfd_model

* Only the ring control is analog, and the runner reads the digital nets.
.save v(xdco.frequency)

.control
set num_threads=1
tran 100p $&t_stop 0 100p
wrdata wave_ref.txt ref
wrdata wave_i.txt i
wrdata wave_q.txt q
wrdata wave_rst_n.txt rst_n
wrdata wave_bb_up.txt bb_up
wrdata wave_qfd_up.txt qfd_up
wrdata wave_qfd_dn.txt qfd_dn
wrdata wave_double.txt xqfd.double_seen
wrdata wave_guard.txt xqfd.guard
wrdata wave_lock.txt lock
wrdata wave_lol.txt lol
wrdata wave_search_fail.txt search_fail
wrdata wave_m1.txt m1
wrdata wave_m0.txt m0
wrdata wave_band5.txt band5
wrdata wave_band4.txt band4
wrdata wave_band3.txt band3
wrdata wave_band2.txt band2
wrdata wave_band1.txt band1
wrdata wave_band0.txt band0
wrdata wave_fine9.txt fine9
wrdata wave_fine8.txt fine8
wrdata wave_fine7.txt fine7
wrdata wave_fine6.txt fine6
wrdata wave_fine5.txt fine5
wrdata wave_fine4.txt fine4
wrdata wave_fine3.txt fine3
wrdata wave_fine2.txt fine2
wrdata wave_fine1.txt fine1
wrdata wave_fine0.txt fine0
rusage time
.endc

.end
