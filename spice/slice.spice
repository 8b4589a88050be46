* one-column slice: the macro periphery, column 15 and the other columns as loads
.subckt slice CLK RE WE
+ RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5
+ DIN0 DIN1 DIN2 DIN3 TRIM0 TRIM1 TRIM2 DOUT0 DOUT1 DOUT2 DOUT3
+ VDD VSS
XPER CLK RE WE
+ RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5
+ DIN0 DIN1 DIN2 DIN3 TRIM0 TRIM1 TRIM2
+ RPH SDE SSL SSLB SLAT SLATB
+ RPA0 RPA1 RPA2 RPA3 RPB0 RPB1 RPB2 RPB3
+ WPA0 WPA1 WPA2 WPA3 WPB0 WPB1 WPB2 WPB3
+ RCS0 RCS1 RCS2 RCS3 RCSB0 RCSB1 RCSB2 RCSB3
+ PCB0 PCB1 PCB2 PCB3 WCS0 WCS1 WCS2 WCS3
+ WCSPB0 WCSPB1 WCSPB2 WCSPB3 DQ0 DQ1 DQ2 DQ3
+ VDD VSS periphery
XCORE RPH SDE SSL SSLB SLAT SLATB
+ RPA0 RPA1 RPA2 RPA3 RPB0 RPB1 RPB2 RPB3
+ WPA0 WPA1 WPA2 WPA3 WPB0 WPB1 WPB2 WPB3
+ RCS0 RCS1 RCS2 RCS3 RCSB0 RCSB1 RCSB2 RCSB3
+ PCB0 PCB1 PCB2 PCB3 WCS0 WCS1 WCS2 WCS3
+ WCSPB0 WCSPB1 WCSPB2 WCSPB3 DQ0 DQ1 DQ2 DQ3
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS slicecore
.ends
