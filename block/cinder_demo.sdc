# One clock for every chain
create_clock -name CLK -period 5.0 [get_ports CLK]
set_input_delay 1.0 -clock CLK [get_ports {D_*}]
set_output_delay 1.0 -clock CLK [get_ports {Q_*}]
