# Pin sides: the analog core below the block, the SoC above it
set analog_ports [get_ports {clk bb_up qfd_up qfd_dn band[*] fine[*] m[*]}]
set soc_ports [get_ports {rst_n cal_band[*] cal_fine[*] cal_preset cal_band_step[*] reg_addr[*] reg_wdata[*] reg_we reg_rdata[*] lock lol search_fail}]
set_io_pin_constraint -region bottom:* -pin_names [lmap port $analog_ports {get_full_name $port}]
set_io_pin_constraint -region top:* -pin_names [lmap port $soc_ports {get_full_name $port}]
