* topsram8 latch-setting pulses of the timing control against the fanout-of-four delay

.include $ROOT/spice/read_periphery.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD VDD 0 {vdd}

* clock through a kit buffer, a read and a write every cycle, row 0, column address 3, code 7
VCLK BCLK 0 PULSE(0 {vdd} 2n 0.3n 0.3n 4.7n 10n)
XBCLK CLK BCLK VDD 0 sg13g2_buf_1
XPER CLK VDD VDD VDD VDD 0 0 0 0 VDD VDD VDD
+ CK CKB WPH RPH SDE SSL SSLB SLAT SLATB RPA0 RPA1 RPA2
+ RPA3 RPB0 RPB1 RPB2 RPB3 RCS0 RCS1 RCS2 RCS3 RCSB0 RCSB1 RCSB2
+ RCSB3 PCB0 PCB1 PCB2 PCB3 VDD 0 read_periphery

* loads as in the macro: 18 register clock pins and wire on CK and CKB, the write column
* decoder on WPH, 16 row drivers and wire on RPH, 16 sense latches and wire on SSL and SSLB,
* four output latches and wire on SLAT and SLATB
CCK CK 0 40f
CCKB CKB 0 40f
CWPH WPH 0 7f
CRPH RPH 0 30f
CSSL SSL 0 30f
CSSLB SSLB 0 30f
CSLAT SLAT 0 15f
CSLATB SLATB 0 15f
.ic v(xper.xctrl.rckb)={vdd}
.ic v(xper.xctrl.rs)=0

* fanout-of-four chain of minimum inverters: each stage drives four like it
.subckt inverter IN OUT VDD VSS
XMP OUT IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
VIN IN 0 PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
XI1 IN S1 VDD 0 inverter
XI2 S1 S2 VDD 0 inverter
XI2L1 S1 D1 VDD 0 inverter
XI2L2 S1 D2 VDD 0 inverter
XI2L3 S1 D3 VDD 0 inverter
XI3 S2 S3 VDD 0 inverter
XI3L1 S2 D4 VDD 0 inverter
XI3L2 S2 D5 VDD 0 inverter
XI3L3 S2 D6 VDD 0 inverter
XI4 S3 S4 VDD 0 inverter
XI4L1 S3 D7 VDD 0 inverter
XI4L2 S3 D8 VDD 0 inverter
XI4L3 S3 D9 VDD 0 inverter

.option method=gear reltol=1e-4 klu
.tran 5p 14n 0 5p

* the third stage, driven and loaded as a fanout-of-four gate
.meas tran fo4_rise trig v(s2) val={vdd/2} fall=1 targ v(s3) val={vdd/2} rise=1
.meas tran fo4_fall trig v(s2) val={vdd/2} rise=1 targ v(s3) val={vdd/2} fall=1
.meas tran fo4_ps param='0.5e12 * (fo4_rise + fo4_fall)'

* SETB low sets the read-clock latch, WPH high writes, SLAT high opens the output latches
.meas tran set_pulse trig v(xper.xctrl.setb) val={vdd/2} fall=1 targ v(xper.xctrl.setb) val={vdd/2} rise=1
.meas tran write_pulse trig v(wph) val={vdd/2} rise=1 targ v(wph) val={vdd/2} fall=1
.meas tran output_pulse trig v(slat) val={vdd/2} rise=1 targ v(slat) val={vdd/2} fall=1
.meas tran set_pulse_ps param='1e12 * set_pulse'
.meas tran write_pulse_ps param='1e12 * write_pulse'
.meas tran output_pulse_ps param='1e12 * output_pulse'
.meas tran pulse_fo4 param='min(min(set_pulse, write_pulse), output_pulse) / (0.5 * (fo4_rise + fo4_fall))'
.end
