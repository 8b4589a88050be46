* write row predecoders and write column decoders
.subckt write_periphery WEQ WPH WAQ0 WAQ1 WAQ2 WAQ3 WAQ4 WAQ5
+ WPA0 WPA1 WPA2 WPA3 WPB0 WPB1 WPB2 WPB3 WCS0 WCS1 WCS2 WCS3 WCSPB0 WCSPB1 WCSPB2 WCSPB3
+ VDD VSS

* row predecoders, each line 30 um to its four local drivers, 0.2 fF/um
XPWA WAQ2 WAQ3 WPA0 WPA1 WPA2 WPA3 VDD VSS predec
XPWB WAQ4 WAQ5 WPB0 WPB1 WPB2 WPB3 VDD VSS predec
CWPA0 WPA0 VSS 6f
CWPA1 WPA1 VSS 6f
CWPA2 WPA2 VSS 6f
CWPA3 WPA3 VSS 6f
CWPB0 WPB0 VSS 6f
CWPB1 WPB1 VSS 6f
CWPB2 WPB2 VSS 6f
CWPB3 WPB3 VSS 6f

* column decoders
XCWRITE WAQ0 WAQ1 WEQ WCS0 WCS1 WCS2 WCS3 WCSN0 WCSN1 WCSN2 WCSN3 VDD VSS coldec
XCPULSE WAQ0 WAQ1 WPH WCSP0 WCSP1 WCSP2 WCSP3 WCSPB0 WCSPB1 WCSPB2 WCSPB3 VDD VSS coldec
.ends
