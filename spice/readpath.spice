* read path of the slice: the read registers, timing control, delay line, read decoders, row
* drivers and column 15 with its loads; the write registers and the write path hold their levels.
* The slice lists these devices first and in this order (tests/test_draws.py), so that a mismatch
* sample draws the same die on both.
.subckt readpath CLK RE RA0 RA1 RA2 RA3 RA4 RA5 TRIM0 TRIM1 TRIM2 DOUT3 VDD VSS
XFRE RE CK CKB REQ VDD VSS dff
XFRA0 RA0 CK CKB RAQ0 VDD VSS dff
XFRA1 RA1 CK CKB RAQ1 VDD VSS dff
XFRA2 RA2 CK CKB RAQ2 VDD VSS dff
XFRA3 RA3 CK CKB RAQ3 VDD VSS dff
XFRA4 RA4 CK CKB RAQ4 VDD VSS dff
XFRA5 RA5 CK CKB RAQ5 VDD VSS dff

XPER CLK REQ VSS RAQ0 RAQ1 RAQ2 RAQ3 RAQ4 RAQ5 TRIM0 TRIM1 TRIM2
+ CK CKB WPH RPH SDE SSL SSLB SLAT SLATB RPA0 RPA1 RPA2
+ RPA3 RPB0 RPB1 RPB2 RPB3 RCS0 RCS1 RCS2 RCS3 RCSB0 RCSB1 RCSB2
+ RCSB3 PCB0 PCB1 PCB2 PCB3 VDD VSS read_periphery

* loads of the parts left out: 15 fF of clock wire and the clock pins of the 11 write registers,
* four 0.15 um gates of about 0.35 fF each on CK and on CKB, and eight gates of the write
* pulse's column decoder on WPH
CCK CK VSS 30f
CCKB CKB VSS 30f
CWPH WPH VSS 7f

XCORE RPH SDE SSL SSLB SLAT SLATB RPA0 RPA1 RPA2 RPA3 RPB0 RPB1
+ RPB2 RPB3 RCS0 RCS1 RCS2 RCS3 RCSB0 RCSB1 RCSB2 RCSB3 PCB0 PCB1
+ PCB2 PCB3 DOUT3 VDD VSS readcore
.ends
