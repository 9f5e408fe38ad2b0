weavelock logic co-simulation smoke test
* Run from the project root after `make cosim`.

.param vdd=0.7

* Reference clock, 250 MHz, rising edges at 2 ns + 4n ns
Vclk clk_source 0 PULSE(0 {vdd} 1.99n 20p 20p 1.98n 4n)
Rclk clk_source clk_pin 100
Cclk clk_pin 0 2f

* Reset released at 11 ns, between edges 2 and 3
Vrst rst_source 0 PWL(0 0 10.99n 0 11.01n {vdd})
Rrst rst_source rst_pin 100
Crst rst_pin 0 2f

* Decisions change on the falling edge before the edge that takes them:
* edges 6 to 21 alternate, 22 to 53 up, 54 to 85 down, 86 up, 87 to 118 down, 119 on up
Vbb bb_source 0 PWL(0 0 27.99n 0 28.01n {vdd} 31.99n {vdd} 32.01n 0 35.99n 0 36.01n {vdd}
+ 39.99n {vdd} 40.01n 0 43.99n 0 44.01n {vdd} 47.99n {vdd} 48.01n 0 51.99n 0 52.01n {vdd}
+ 55.99n {vdd} 56.01n 0 59.99n 0 60.01n {vdd} 63.99n {vdd} 64.01n 0 67.99n 0 68.01n {vdd}
+ 71.99n {vdd} 72.01n 0 75.99n 0 76.01n {vdd} 79.99n {vdd} 80.01n 0 83.99n 0 84.01n {vdd}
+ 215.99n {vdd} 216.01n 0 343.99n 0 344.01n {vdd} 347.99n {vdd} 348.01n 0 475.99n 0
+ 476.01n {vdd})
Rbb bb_source bb_pin 100
Cbb bb_pin 0 2f

Aclk [clk_pin rst_pin bb_pin] [clk rst_n bb_up] input_bridge
.model input_bridge adc_bridge(in_low=0.3 in_high=0.4 rise_delay=20p fall_delay=20p)

* Straps: preset on, band 37, fine 600
Apreset cal_preset strap_high
Ab5 cb5 strap_high
Ab4 cb4 strap_low
Ab3 cb3 strap_low
Ab2 cb2 strap_high
Ab1 cb1 strap_low
Ab0 cb0 strap_high
Af9 cf9 strap_high
Af8 cf8 strap_low
Af7 cf7 strap_low
Af6 cf6 strap_high
Af5 cf5 strap_low
Af4 cf4 strap_high
Af3 cf3 strap_high
Af2 cf2 strap_low
Af1 cf1 strap_low
Af0 cf0 strap_low
Aqfd_up qfd_up strap_low
Aqfd_dn qfd_dn strap_low
.model strap_high d_pullup(load=1f)
.model strap_low d_pulldown(load=1f)

* Logic
Alogic [clk rst_n cal_preset cb5 cb4 cb3 cb2 cb1 cb0 cf9 cf8 cf7 cf6 cf5 cf4 cf3 cf2 cf1 cf0
+ bb_up qfd_up qfd_dn]
+ [b5 b4 b3 b2 b1 b0 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 m1 m0 lock_d lol_d fail_d] logic_core
.model logic_core d_cosim(simulation="build/logic/weavelock_cosim.so" delay=40p)

* Outputs into the code banks and the status pins
Aout [b5 b4 b3 b2 b1 b0 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 m1 m0 lock_d lol_d fail_d]
+ [band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1
+ fine0 m_1 m_0 lock lol search_fail] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p)
Cb5 band5 0 1f
Cb4 band4 0 1f
Cb3 band3 0 1f
Cb2 band2 0 1f
Cb1 band1 0 1f
Cb0 band0 0 1f
Cf9 fine9 0 1f
Cf8 fine8 0 1f
Cf7 fine7 0 1f
Cf6 fine6 0 1f
Cf5 fine5 0 1f
Cf4 fine4 0 1f
Cf3 fine3 0 1f
Cf2 fine2 0 1f
Cf1 fine1 0 1f
Cf0 fine0 0 1f
Cm1 m_1 0 1f
Cm0 m_0 0 1f
Clock lock 0 1f
Clol lol 0 1f
Cfail search_fail 0 1f

.control
set num_threads=1
tran 5p 700n

let band_code = (v(band5) gt 0.35)*32 + (v(band4) gt 0.35)*16 + (v(band3) gt 0.35)*8
+ + (v(band2) gt 0.35)*4 + (v(band1) gt 0.35)*2 + (v(band0) gt 0.35)
let fine_code = (v(fine9) gt 0.35)*512 + (v(fine8) gt 0.35)*256 + (v(fine7) gt 0.35)*128
+ + (v(fine6) gt 0.35)*64 + (v(fine5) gt 0.35)*32 + (v(fine4) gt 0.35)*16
+ + (v(fine3) gt 0.35)*8 + (v(fine2) gt 0.35)*4 + (v(fine1) gt 0.35)*2 + (v(fine0) gt 0.35)
let m_code = (v(m_1) gt 0.35)*2 + (v(m_0) gt 0.35)
let lock_bit = v(lock) gt 0.35
let lol_bit = v(lol) gt 0.35

* Codes in reset, before the first clock edge, and after release
meas tran band_in_reset find band_code at=1n
meas tran fine_in_reset find fine_code at=1n
meas tran m_in_reset find m_code at=1n
meas tran band_after_release find band_code at=25n
meas tran fine_after_release find fine_code at=25n

* Fine code against runs of equal decisions
meas tran fine_after_alternating find fine_code at=87n
meas tran fine_after_32_up find fine_code at=215n
meas tran fine_after_32_down find fine_code at=343n
meas tran fine_after_32_more_down find fine_code at=475n

* Lock 16 edges after release, edge k after release at 10 ns + 4k ns
meas tran lock_rise when v(lock)=0.35 rise=1
let lock_edges_after_release = floor((lock_rise - 10n) / 4n)

* A run of 47 equal decisions (edge 165, 662 ns) keeps lock, the 48th sets lol and returns to BAND
meas tran lol_at_run_47 find lol_bit at=663n
meas tran lock_at_run_47 find lock_bit at=663n
meas tran lol_at_run_48 find lol_bit at=667n
meas tran lock_at_run_48 find lock_bit at=667n
meas tran lol_rise when v(lol)=0.35 rise=1
let decisions_to_lol = floor((lol_rise - 2n) / 4n) - 118
* BAND restarts the fine code at mid-scale after a loss of lock
meas tran fine_after_relock find fine_code at=667n

let failures = (band_in_reset ne 37) + (fine_in_reset ne 600) + (m_in_reset ne 1)
+ + (band_after_release ne 37) + (fine_after_release ne 600)
+ + (fine_after_alternating ne 600) + (fine_after_32_up ne 601) + (fine_after_32_down ne 600)
+ + (fine_after_32_more_down ne 599) + (lock_edges_after_release ne 16)
+ + (lol_at_run_47 ne 0) + (lock_at_run_47 ne 1) + (lol_at_run_48 ne 1) + (lock_at_run_48 ne 0)
+ + (decisions_to_lol ne 48)
+ + (fine_after_relock ne 512)

echo
echo "band_in_reset = $&band_in_reset"
echo "fine_in_reset = $&fine_in_reset"
echo "m_in_reset = $&m_in_reset"
echo "band_after_release = $&band_after_release"
echo "fine_after_release = $&fine_after_release"
echo "fine_after_alternating = $&fine_after_alternating"
echo "fine_after_32_up = $&fine_after_32_up"
echo "fine_after_32_down = $&fine_after_32_down"
echo "fine_after_32_more_down = $&fine_after_32_more_down"
echo "lock_edges_after_release = $&lock_edges_after_release"
echo "lol_at_run_47 = $&lol_at_run_47"
echo "lock_at_run_47 = $&lock_at_run_47"
echo "lol_at_run_48 = $&lol_at_run_48"
echo "lock_at_run_48 = $&lock_at_run_48"
echo "decisions_to_lol = $&decisions_to_lol"
echo "fine_after_relock = $&fine_after_relock"
echo "smoke_failures = $&failures"
.endc

.end
