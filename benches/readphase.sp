* topsram8 back-to-back reads at a 40% clock high time, slice, code 7
* written by benches/readphase.py, do not edit

.include $ROOT/spice/slicecore.spice
.include $ROOT/spice/read_periphery.spice
.include $ROOT/spice/write_periphery.spice
.include $ROOT/spice/slice.spice
* the macro's supply, which alone carries its energy
VDD VDD 0 {vdd}

* inputs, each through a buffer's output resistance, with the pin's wire
VCLK CLK_S 0 PWL(0.0000n 0 10.0000n 0 10.3000n {vdd} 14.0000n {vdd} 14.3000n 0 20.0000n 0 20.3000n {vdd} 24.0000n {vdd} 24.3000n 0 30.0000n 0 30.3000n {vdd} 34.0000n {vdd} 34.3000n 0 40.0000n 0 40.3000n {vdd} 44.0000n {vdd} 44.3000n 0 50.0000n 0 50.3000n {vdd} 54.0000n {vdd} 54.3000n 0 60.0000n 0 60.3000n {vdd} 64.0000n {vdd} 64.3000n 0 70.0000n 0 70.3000n {vdd} 74.0000n {vdd} 74.3000n 0 80.0000n 0 80.3000n {vdd} 84.0000n {vdd} 84.3000n 0 90.0000n 0 90.3000n {vdd} 94.0000n {vdd} 94.3000n 0 100.0000n 0 100.3000n {vdd} 104.0000n {vdd} 104.3000n 0)
RCLK CLK_S CLK 2000
VRE RE_S 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 97.5000n {vdd} 97.8000n 0)
RRE RE_S RE 2000
CWRE RE 0 10f
VWE WE_S 0 PWL(0.0000n 0)
RWE WE_S WE 2000
CWWE WE 0 10f
VRA0 RA0_S 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 97.5000n {vdd} 97.8000n 0)
RRA0 RA0_S RA0 2000
CWRA0 RA0 0 10f
VRA1 RA1_S 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 97.5000n {vdd} 97.8000n 0)
RRA1 RA1_S RA1 2000
CWRA1 RA1 0 10f
VRA2 RA2_S 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 27.5000n {vdd} 27.8000n 0 37.5000n 0 37.8000n {vdd} 47.5000n {vdd} 47.8000n 0 57.5000n 0 57.8000n {vdd} 67.5000n {vdd} 67.8000n 0 77.5000n 0 77.8000n {vdd} 87.5000n {vdd} 87.8000n 0)
RRA2 RA2_S RA2 2000
CWRA2 RA2 0 10f
VRA3 RA3_S 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 37.5000n {vdd} 37.8000n 0 57.5000n 0 57.8000n {vdd} 77.5000n {vdd} 77.8000n 0)
RRA3 RA3_S RA3 2000
CWRA3 RA3 0 10f
VRA4 RA4_S 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 57.5000n {vdd} 57.8000n 0)
RRA4 RA4_S RA4 2000
CWRA4 RA4 0 10f
VRA5 RA5_S 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 97.5000n {vdd} 97.8000n 0)
RRA5 RA5_S RA5 2000
CWRA5 RA5 0 10f
VWA0 WA0_S 0 PWL(0.0000n 0)
RWA0 WA0_S WA0 2000
CWWA0 WA0 0 10f
VWA1 WA1_S 0 PWL(0.0000n 0)
RWA1 WA1_S WA1 2000
CWWA1 WA1 0 10f
VWA2 WA2_S 0 PWL(0.0000n 0)
RWA2 WA2_S WA2 2000
CWWA2 WA2 0 10f
VWA3 WA3_S 0 PWL(0.0000n 0)
RWA3 WA3_S WA3 2000
CWWA3 WA3 0 10f
VWA4 WA4_S 0 PWL(0.0000n 0)
RWA4 WA4_S WA4 2000
CWWA4 WA4 0 10f
VWA5 WA5_S 0 PWL(0.0000n 0)
RWA5 WA5_S WA5 2000
CWWA5 WA5 0 10f
VDIN0 DIN0_S 0 PWL(0.0000n 0)
RDIN0 DIN0_S DIN0 2000
CWDIN0 DIN0 0 10f
VDIN1 DIN1_S 0 PWL(0.0000n 0)
RDIN1 DIN1_S DIN1 2000
CWDIN1 DIN1 0 10f
VDIN2 DIN2_S 0 PWL(0.0000n 0)
RDIN2 DIN2_S DIN2 2000
CWDIN2 DIN2 0 10f
VDIN3 DIN3_S 0 PWL(0.0000n 0)
RDIN3 DIN3_S DIN3 2000
CWDIN3 DIN3 0 10f
VTRIM0 TRIM0_S 0 PWL(0.0000n {vdd})
RTRIM0 TRIM0_S TRIM0 2000
CWTRIM0 TRIM0 0 10f
VTRIM1 TRIM1_S 0 PWL(0.0000n {vdd})
RTRIM1 TRIM1_S TRIM1 2000
CWTRIM1 TRIM1 0 10f
VTRIM2 TRIM2_S 0 PWL(0.0000n {vdd})
RTRIM2 TRIM2_S TRIM2 2000
CWTRIM2 TRIM2 0 10f

* device under test
XDUT CLK RE WE RA0 RA1 RA2 RA3 RA4 RA5
+ WA0 WA1 WA2 WA3 WA4 WA5 DIN0 DIN1 DIN2 DIN3 TRIM0 TRIM1
+ TRIM2 DOUT0 DOUT1 DOUT2 DOUT3
+ VDD 0 slice

* each output drives a kit flip-flop's D pin and wiring
CLDOUT0 DOUT0 0 2.65f
CDOUT0 DOUT0 0 20f
CLDOUT1 DOUT1 0 2.65f
CDOUT1 DOUT1 0 20f
CLDOUT2 DOUT2 0 2.65f
CDOUT2 DOUT2 0 20f
CLDOUT3 DOUT3 0 2.65f
CDOUT3 DOUT3 0 20f

* read-clock latch reset
.ic v(xdut.xper.xctrl.rckb)={vdd}
.ic v(xdut.xper.xctrl.rs)=0

* the other latches
.ic v(xdut.xfre.s)={vdd}
.ic v(xdut.xfra0.s)={vdd}
.ic v(xdut.xfra1.s)={vdd}
.ic v(xdut.xfra2.s)={vdd}
.ic v(xdut.xfra3.s)={vdd}
.ic v(xdut.xfra4.s)={vdd}
.ic v(xdut.xfra5.s)={vdd}
.ic v(xdut.xfwe.s)={vdd}
.ic v(xdut.xfwa0.s)={vdd}
.ic v(xdut.xfwa1.s)={vdd}
.ic v(xdut.xfwa2.s)={vdd}
.ic v(xdut.xfwa3.s)={vdd}
.ic v(xdut.xfwa4.s)={vdd}
.ic v(xdut.xfwa5.s)={vdd}
.ic v(xdut.xfd0.s)={vdd}
.ic v(xdut.xfd1.s)={vdd}
.ic v(xdut.xfd2.s)={vdd}
.ic v(xdut.xfd3.s)={vdd}
.ic v(xdut.xcore.xcol15.xs_ln)=0
.ic v(xdut.xcore.so15)={vdd}
.ic v(xdut.xcore.xcol15.xw_ln)=0
.ic v(xdut.xcore.xcol15.xw_x)={vdd}
.ic v(xdut.xcore.xwn14.ln)=0
.ic v(xdut.xcore.xwn14.x)={vdd}
.ic v(xdut.xcore.xd0.l)=0
.ic v(xdut.xcore.xd0.lb)={vdd}
.ic v(xdut.xcore.xd1.l)=0
.ic v(xdut.xcore.xd1.lb)={vdd}
.ic v(xdut.xcore.xd2.l)=0
.ic v(xdut.xcore.xd2.lb)={vdd}
.ic v(xdut.xcore.xd3.l)=0
.ic v(xdut.xcore.xd3.lb)={vdd}

* stored data at the start
.ic v(xdut.xcore.xwn16.ln)=0
.ic v(xdut.xcore.xwn16.x)={vdd}
.ic v(xdut.xcore.xcol15.q0)={vdd}
.ic v(xdut.xcore.xcol15.qb0)=0
.ic v(xdut.xcore.xcol15.q1)=0
.ic v(xdut.xcore.xcol15.qb1)={vdd}
.ic v(xdut.xcore.xcol15.q2)={vdd}
.ic v(xdut.xcore.xcol15.qb2)=0
.ic v(xdut.xcore.xcol15.q3)=0
.ic v(xdut.xcore.xcol15.qb3)={vdd}
.ic v(xdut.xcore.xcol15.q4)={vdd}
.ic v(xdut.xcore.xcol15.qb4)=0
.ic v(xdut.xcore.xcol15.q5)=0
.ic v(xdut.xcore.xcol15.qb5)={vdd}
.ic v(xdut.xcore.xcol15.q6)={vdd}
.ic v(xdut.xcore.xcol15.qb6)=0
.ic v(xdut.xcore.xcol15.q7)=0
.ic v(xdut.xcore.xcol15.qb7)={vdd}
.ic v(xdut.xcore.xcol15.q8)={vdd}
.ic v(xdut.xcore.xcol15.qb8)=0
.ic v(xdut.xcore.xcol15.q9)=0
.ic v(xdut.xcore.xcol15.qb9)={vdd}
.ic v(xdut.xcore.xcol15.q10)={vdd}
.ic v(xdut.xcore.xcol15.qb10)=0
.ic v(xdut.xcore.xcol15.q11)=0
.ic v(xdut.xcore.xcol15.qb11)={vdd}
.ic v(xdut.xcore.xcol15.q12)={vdd}
.ic v(xdut.xcore.xcol15.qb12)=0
.ic v(xdut.xcore.xcol15.q13)=0
.ic v(xdut.xcore.xcol15.qb13)={vdd}
.ic v(xdut.xcore.xcol15.q14)={vdd}
.ic v(xdut.xcore.xcol15.qb14)=0
.ic v(xdut.xcore.xcol15.q15)=0
.ic v(xdut.xcore.xcol15.qb15)={vdd}


.save v(dout3) v(xdut.xper.xctrl.clkd) v(xdut.xper.xctrl.strd)

.option method=gear reltol=1e-3 klu
.tran 0.125n 110n 0 0.125n
.meas tran dout_1 find v(dout3) at=29.9n
.meas tran dout_2 find v(dout3) at=39.9n
.meas tran dout_3 find v(dout3) at=49.9n
.meas tran dout_4 find v(dout3) at=59.9n
.meas tran dout_5 find v(dout3) at=69.9n
.meas tran dout_6 find v(dout3) at=79.9n
.meas tran dout_7 find v(dout3) at=89.9n
.meas tran dout_8 find v(dout3) at=99.9n
.meas tran phase trig v(xdut.xper.xctrl.clkd) val={vdd/2} rise=2 targ v(xdut.xper.xctrl.strd) val={vdd/2} fall=1
.meas tran phase_ns param='1e9 * phase'
.meas tran errors param='(dout_1 > vdd/2 ? 1 : 0) + (dout_2 < vdd/2 ? 1 : 0) + (dout_3 > vdd/2 ? 1 : 0) + (dout_4 < vdd/2 ? 1 : 0) + (dout_5 > vdd/2 ? 1 : 0) + (dout_6 < vdd/2 ? 1 : 0) + (dout_7 > vdd/2 ? 1 : 0) + (dout_8 < vdd/2 ? 1 : 0)'
.end
