# weavelock_logic on asap7 (times in ps, loads in fF)
current_design weavelock_logic

# 250 MHz reference from ref_buffer
set period 4000
create_clock -name ref -period $period [get_ports clk]
set_clock_uncertainty -setup 50 [get_clocks ref]
set_clock_uncertainty -hold 10 [get_clocks ref]
set_input_transition 25 [get_ports clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Detector outputs. bbpd and qfd retime them on the falling reference edge, so they count from there.
set detectors [get_ports {bb_up qfd_up qfd_dn}]
set_driving_cell -lib_cell INVx2_ASAP7_75t_R -pin Y $detectors
set_input_delay -clock ref -clock_fall -max 200 $detectors
set_input_delay -clock ref -clock_fall -min 20 $detectors

# SoC side: reset, straps and the register port, launched on the reference
set soc_inputs [get_ports {rst_n cal_band[*] cal_fine[*] cal_preset cal_band_step[*] reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $soc_inputs
set_input_delay -clock ref -max [expr 0.4 * $period] $soc_inputs
set_input_delay -clock ref -min 50 $soc_inputs

# Codes into the DCO and divider. Each DCO bit sees 0.06 fF a fin of gate plus 2 fF of wire:
# band bit k switches 120 * 2^k pass fins, fine bit k a driver of 2^k fins.
set codes [get_ports {band[*] fine[*] m[*]}]
set_output_delay -clock ref -max 1000 $codes
set_output_delay -clock ref -min 0 $codes
for {set bit 0} {$bit < 6} {incr bit} {
    set_load [expr {2.0 + 0.06 * 120 * (1 << $bit)}] [get_ports "band\[$bit\]"]
}
for {set bit 0} {$bit < 10} {incr bit} {
    set_load [expr {2.0 + 0.06 * (1 << $bit)}] [get_ports "fine\[$bit\]"]
}
set_load 4 [get_ports {m[*]}]

# Status and read data to the SoC
set soc_outputs [get_ports {lock lol search_fail reg_rdata[*]}]
set_output_delay -clock ref -max [expr 0.4 * $period] $soc_outputs
set_output_delay -clock ref -min 0 $soc_outputs
set_load 4 $soc_outputs
