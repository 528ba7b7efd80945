* cinder_tgff_1b for ngspice, and two copies with one loop opened
* The kit's ngspice models are subcircuits, so every device line of the CDL
* is written here as a subcircuit call. Names, nets and sizes are unchanged.

.subckt tgff_intact D CLK Q VPWR VGND
* local clocks
XMN1 CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN2 CKI CKB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 CKI CKB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15

* input inverter
XMN3 DB D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 DB D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15

* master, transparent while CLK is low
XMN4 MA CKB DB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 MA CKI DB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN5 MB MA VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 MB MA VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN6 MF MB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 MF MB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN7 MA CKI MF VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 MA CKB MF VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* slave, transparent while CLK is high
XMN8 SA CKI MB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 SA CKB MB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN9 SB SA VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 SB SA VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN10 SF SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 SF SB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN11 SA CKB SF VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 SA CKI SF VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output
XMN12 Q SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP12 Q SB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends tgff_intact

* slave feedback gate MN11/MP11 removed
.subckt tgff_open_slave D CLK Q VPWR VGND
* local clocks
XMN1 CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN2 CKI CKB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 CKI CKB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15

* input inverter
XMN3 DB D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 DB D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15

* master, transparent while CLK is low
XMN4 MA CKB DB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 MA CKI DB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN5 MB MA VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 MB MA VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN6 MF MB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 MF MB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN7 MA CKI MF VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 MA CKB MF VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* slave, transparent while CLK is high
XMN8 SA CKI MB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 SA CKB MB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN9 SB SA VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 SB SA VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN10 SF SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 SF SB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output
XMN12 Q SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP12 Q SB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends tgff_open_slave

* master keeper feedback gate MN7/MP7 removed
.subckt tgff_open_master D CLK Q VPWR VGND
* local clocks
XMN1 CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN2 CKI CKB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 CKI CKB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15

* input inverter
XMN3 DB D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 DB D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15

* master, transparent while CLK is low
XMN4 MA CKB DB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 MA CKI DB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN5 MB MA VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 MB MA VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN6 MF MB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 MF MB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* slave, transparent while CLK is high
XMN8 SA CKI MB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 SA CKB MB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN9 SB SA VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 SB SA VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN10 SF SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 SF SB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN11 SA CKB SF VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 SA CKI SF VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output
XMN12 Q SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP12 Q SB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends tgff_open_master
