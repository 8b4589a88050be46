* input registers, timing control, strobe delay line, decoders
.subckt periphery CLK RE WE
+ RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5
+ DIN0 DIN1 DIN2 DIN3 TRIM0 TRIM1 TRIM2
+ RPH SDE SSL SSLB SLAT SLATB
+ RPA0 RPA1 RPA2 RPA3 RPB0 RPB1 RPB2 RPB3
+ WPA0 WPA1 WPA2 WPA3 WPB0 WPB1 WPB2 WPB3
+ RCS0 RCS1 RCS2 RCS3 RCSB0 RCSB1 RCSB2 RCSB3
+ PCB0 PCB1 PCB2 PCB3 WCS0 WCS1 WCS2 WCS3
+ WCSPB0 WCSPB1 WCSPB2 WCSPB3 DQ0 DQ1 DQ2 DQ3
+ VDD VSS

* input registers
XFRE RE CK CKB REQ VDD VSS dff
XFWE WE CK CKB WEQ VDD VSS dff
XFRA0 RA0 CK CKB RAQ0 VDD VSS dff
XFRA1 RA1 CK CKB RAQ1 VDD VSS dff
XFRA2 RA2 CK CKB RAQ2 VDD VSS dff
XFRA3 RA3 CK CKB RAQ3 VDD VSS dff
XFRA4 RA4 CK CKB RAQ4 VDD VSS dff
XFRA5 RA5 CK CKB RAQ5 VDD VSS dff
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
* clock to 18 flip-flops, Metal2, 80 um at 0.19 fF/um
CCK CK VSS 15f
CCKB CKB VSS 15f

* timing and strobe
XCTRL CLK REQ WEQ STROBE CK CKB RCK RPH SDE SSL SSLB SLAT SLATB WPH VDD VSS ctrl
XDL RCK TRIM0 TRIM1 TRIM2 STROBE VDD VSS delayline

* row predecoders, each line 30 um to its four row drivers, 0.2 fF/um
XPRA RAQ2 RAQ3 RPA0 RPA1 RPA2 RPA3 VDD VSS predec
XPRB RAQ4 RAQ5 RPB0 RPB1 RPB2 RPB3 VDD VSS predec
XPWA WAQ2 WAQ3 WPA0 WPA1 WPA2 WPA3 VDD VSS predec
XPWB WAQ4 WAQ5 WPB0 WPB1 WPB2 WPB3 VDD VSS predec
CRPA0 RPA0 VSS 6f
CRPA1 RPA1 VSS 6f
CRPA2 RPA2 VSS 6f
CRPA3 RPA3 VSS 6f
CRPB0 RPB0 VSS 6f
CRPB1 RPB1 VSS 6f
CRPB2 RPB2 VSS 6f
CRPB3 RPB3 VSS 6f
CWPA0 WPA0 VSS 6f
CWPA1 WPA1 VSS 6f
CWPA2 WPA2 VSS 6f
CWPA3 WPA3 VSS 6f
CWPB0 WPB0 VSS 6f
CWPB1 WPB1 VSS 6f
CWPB2 WPB2 VSS 6f
CWPB3 WPB3 VSS 6f

* column decoders
XCREAD RAQ0 RAQ1 REQ RCS0 RCS1 RCS2 RCS3 RCSB0 RCSB1 RCSB2 RCSB3 VDD VSS coldec
XCPRE RAQ0 RAQ1 RPH PCB0 PCB1 PCB2 PCB3 PRE0 PRE1 PRE2 PRE3 VDD VSS coldec
XCWRITE WAQ0 WAQ1 WEQ WCS0 WCS1 WCS2 WCS3 WCSN0 WCSN1 WCSN2 WCSN3 VDD VSS coldec
XCPULSE WAQ0 WAQ1 WPH WCSP0 WCSP1 WCSP2 WCSP3 WCSPB0 WCSPB1 WCSPB2 WCSPB3 VDD VSS coldec
.ends
