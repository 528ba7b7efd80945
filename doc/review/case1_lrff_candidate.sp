* LRFF candidate (19 devices), supply current in the hold states

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include case1_lrff_cells.sp

.subckt lrff_dut D CLK Q VPWR VGND M MB F S
xcell D CLK Q VPWR VGND M MB F S lrff_c19
.ends lrff_dut

.include case1_hold_bench.sp
.include case1_control.sp
.end
