* one-column slice: the macro's periphery, column 15 and the other columns as loads
.subckt slice CLK RE WE
+ RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5
+ DIN0 DIN1 DIN2 DIN3 TRIM0 TRIM1 TRIM2 DOUT0 DOUT1 DOUT2 DOUT3 VDD
+ VSS

* The read path (spice/readpath.spice) comes first, in its own order, and the write path after it.
* The mismatch models draw each device in the order in which ngspice expands the netlist, so a
* mismatch sample is then the same die on the read path as on the slice.

* read registers
XFRE RE CK CKB REQ VDD VSS dff
XFRA0 RA0 CK CKB RAQ0 VDD VSS dff
XFRA1 RA1 CK CKB RAQ1 VDD VSS dff
XFRA2 RA2 CK CKB RAQ2 VDD VSS dff
XFRA3 RA3 CK CKB RAQ3 VDD VSS dff
XFRA4 RA4 CK CKB RAQ4 VDD VSS dff
XFRA5 RA5 CK CKB RAQ5 VDD VSS dff

XPER CLK REQ WEQ RAQ0 RAQ1 RAQ2 RAQ3 RAQ4 RAQ5 TRIM0 TRIM1 TRIM2
+ CK CKB WPH RPH SDE SSL SSLB SLAT SLATB RPA0 RPA1 RPA2
+ RPA3 RPB0 RPB1 RPB2 RPB3 RCS0 RCS1 RCS2 RCS3 RCSB0 RCSB1 RCSB2
+ RCSB3 PCB0 PCB1 PCB2 PCB3 VDD VSS read_periphery

* core, its write rows last
XCORE RPH SDE SSL SSLB SLAT SLATB RPA0 RPA1 RPA2 RPA3 RPB0 RPB1
+ RPB2 RPB3 WPA0 WPA1 WPA2 WPA3 WPB0 WPB1 WPB2 WPB3 RCS0 RCS1
+ RCS2 RCS3 RCSB0 RCSB1 RCSB2 RCSB3 PCB0 PCB1 PCB2 PCB3 WCS0 WCS1
+ WCS2 WCS3 WCSPB0 WCSPB1 WCSPB2 WCSPB3 DQ0 DQ1 DQ2 DQ3 DOUT0 DOUT1
+ DOUT2 DOUT3 VDD VSS slicecore

* write path
XWPER WEQ WPH WAQ0 WAQ1 WAQ2 WAQ3 WAQ4 WAQ5 WPA0 WPA1 WPA2 WPA3
+ WPB0 WPB1 WPB2 WPB3 WCS0 WCS1 WCS2 WCS3 WCSPB0 WCSPB1 WCSPB2 WCSPB3
+ VDD VSS write_periphery

* write registers
XFWE WE CK CKB WEQ VDD VSS dff
XFWA0 WA0 CK CKB WAQ0 VDD VSS dff
XFWA1 WA1 CK CKB WAQ1 VDD VSS dff
XFWA2 WA2 CK CKB WAQ2 VDD VSS dff
XFWA3 WA3 CK CKB WAQ3 VDD VSS dff
XFWA4 WA4 CK CKB WAQ4 VDD VSS dff
XFWA5 WA5 CK CKB WAQ5 VDD VSS dff
XFD0 DIN0 CK CKB DQ0 VDD VSS dff
XFD1 DIN1 CK CKB DQ1 VDD VSS dff
XFD2 DIN2 CK CKB DQ2 VDD VSS dff
XFD3 DIN3 CK CKB DQ3 VDD VSS dff

* clock to the 18 flip-flops, Metal2, 80 um at 0.19 fF/um (as in spice/registers.spice)
CCK CK VSS 15f
CCKB CKB VSS 15f
.ends
