* Two-bit register of count_bit cells behind count_clkbuf
.SUBCKT count_reg2 CLK D0 D1 Q0 Q1 VPWR VGND
XDRV CLK SPINE VPWR VGND count_clkbuf
XBIT0 D0 SPINE Q0 VPWR VGND count_bit
XBIT1 D1 SPINE Q1 VPWR VGND / count_bit
.ENDS count_reg2
