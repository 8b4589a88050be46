* input registers on the clock of the timing control
.subckt registers CK CKB RE WE RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5
+ DIN0 DIN1 DIN2 DIN3 REQ WEQ RAQ0 RAQ1 RAQ2 RAQ3 RAQ4 RAQ5 WAQ0 WAQ1 WAQ2 WAQ3 WAQ4 WAQ5
+ DQ0 DQ1 DQ2 DQ3 VDD VSS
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
.ends
