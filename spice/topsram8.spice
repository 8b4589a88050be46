* topsram8: 64 x 4 two-port SRAM macro
.subckt topsram8 CLK RE WE
+ RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5
+ DIN0 DIN1 DIN2 DIN3 TRIM0 TRIM1 TRIM2 DOUT0 DOUT1 DOUT2 DOUT3 VDD
+ VSS
XREG CK CKB RE WE RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1
+ WA2 WA3 WA4 WA5 DIN0 DIN1 DIN2 DIN3 REQ WEQ RAQ0 RAQ1
+ RAQ2 RAQ3 RAQ4 RAQ5 WAQ0 WAQ1 WAQ2 WAQ3 WAQ4 WAQ5 DQ0 DQ1
+ DQ2 DQ3 VDD VSS registers
XPER CLK REQ WEQ RAQ0 RAQ1 RAQ2 RAQ3 RAQ4 RAQ5 TRIM0 TRIM1 TRIM2
+ CK CKB WPH RPH SDE SSL SSLB SLAT SLATB RPA0 RPA1 RPA2
+ RPA3 RPB0 RPB1 RPB2 RPB3 RCS0 RCS1 RCS2 RCS3 RCSB0 RCSB1 RCSB2
+ RCSB3 PCB0 PCB1 PCB2 PCB3 VDD VSS read_periphery
XWPER WEQ WPH WAQ0 WAQ1 WAQ2 WAQ3 WAQ4 WAQ5 WPA0 WPA1 WPA2 WPA3
+ WPB0 WPB1 WPB2 WPB3 WCS0 WCS1 WCS2 WCS3 WCSPB0 WCSPB1 WCSPB2 WCSPB3
+ VDD VSS write_periphery
XCORE RPH SDE SSL SSLB SLAT SLATB RPA0 RPA1 RPA2 RPA3 RPB0 RPB1
+ RPB2 RPB3 WPA0 WPA1 WPA2 WPA3 WPB0 WPB1 WPB2 WPB3 RCS0 RCS1
+ RCS2 RCS3 RCSB0 RCSB1 RCSB2 RCSB3 PCB0 PCB1 PCB2 PCB3 WCS0 WCS1
+ WCS2 WCS3 WCSPB0 WCSPB1 WCSPB2 WCSPB3 DQ0 DQ1 DQ2 DQ3 DOUT0 DOUT1
+ DOUT2 DOUT3 VDD VSS core
.ends
