* timing control, strobe delay line, read row predecoders and read column decoders
.subckt read_periphery CLK REQ WEQ RAQ0 RAQ1 RAQ2 RAQ3 RAQ4 RAQ5 TRIM0 TRIM1 TRIM2
+ CK CKB WPH RPH SDE SSL SSLB SLAT SLATB
+ RPA0 RPA1 RPA2 RPA3 RPB0 RPB1 RPB2 RPB3
+ RCS0 RCS1 RCS2 RCS3 RCSB0 RCSB1 RCSB2 RCSB3 PCB0 PCB1 PCB2 PCB3
+ VDD VSS

* the CLK pin's wire to the control block, Metal2, about 50 um at 0.19 fF/um
* (doc/failures/testbench_buffers.rst)
CCLK CLK VSS 10f

* timing and strobe
XCTRL CLK REQ WEQ STROBE CK CKB RCK RPH SDE SSL SSLB SLAT SLATB WPH VDD VSS ctrl
XDL RCK TRIM0 TRIM1 TRIM2 STROBE VDD VSS delayline

* row predecoders, each line 30 um to its four row drivers, 0.2 fF/um
XPRA RAQ2 RAQ3 RPA0 RPA1 RPA2 RPA3 VDD VSS predec
XPRB RAQ4 RAQ5 RPB0 RPB1 RPB2 RPB3 VDD VSS predec
CRPA0 RPA0 VSS 6f
CRPA1 RPA1 VSS 6f
CRPA2 RPA2 VSS 6f
CRPA3 RPA3 VSS 6f
CRPB0 RPB0 VSS 6f
CRPB1 RPB1 VSS 6f
CRPB2 RPB2 VSS 6f
CRPB3 RPB3 VSS 6f

* column decoders
XCREAD RAQ0 RAQ1 REQ RCS0 RCS1 RCS2 RCS3 RCSB0 RCSB1 RCSB2 RCSB3 VDD VSS coldec
XCPRE RAQ0 RAQ1 RPH PCB0 PCB1 PCB2 PCB3 PRE0 PRE1 PRE2 PRE3 VDD VSS coldec
.ends
