* topsram8 read phase at a 40% clock high time, slice, code 7
* written by benches/readphase.py, do not edit

.include $ROOT/spice/slicecore.spice
.include $ROOT/spice/registers.spice
.include $ROOT/spice/read_periphery.spice
.include $ROOT/spice/write_periphery.spice
.include $ROOT/spice/slice.spice
* the macro's supply, which alone carries its energy
VDD VDD 0 {vdd}

* inputs
VCLK CLK 0 PWL(0.0000n 0 10.0000n 0 10.3000n {vdd} 14.0000n {vdd} 14.3000n 0 20.0000n 0 20.3000n {vdd} 24.0000n {vdd} 24.3000n 0 30.0000n 0 30.3000n {vdd} 34.0000n {vdd} 34.3000n 0 40.0000n 0 40.3000n {vdd} 44.0000n {vdd} 44.3000n 0 50.0000n 0 50.3000n {vdd} 54.0000n {vdd} 54.3000n 0)
VRE RE 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 47.5000n {vdd} 47.8000n 0)
VWE WE 0 PWL(0.0000n 0)
VRA0 RA0 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 47.5000n {vdd} 47.8000n 0)
VRA1 RA1 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 47.5000n {vdd} 47.8000n 0)
VRA2 RA2 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 27.5000n {vdd} 27.8000n 0 37.5000n 0 37.8000n {vdd} 47.5000n {vdd} 47.8000n 0)
VRA3 RA3 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 47.5000n {vdd} 47.8000n 0)
VRA4 RA4 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 47.5000n {vdd} 47.8000n 0)
VRA5 RA5 0 PWL(0.0000n 0 17.5000n 0 17.8000n {vdd} 47.5000n {vdd} 47.8000n 0)
VWA0 WA0 0 PWL(0.0000n 0)
VWA1 WA1 0 PWL(0.0000n 0)
VWA2 WA2 0 PWL(0.0000n 0)
VWA3 WA3 0 PWL(0.0000n 0)
VWA4 WA4 0 PWL(0.0000n 0)
VWA5 WA5 0 PWL(0.0000n 0)
VDIN0 DIN0 0 PWL(0.0000n 0)
VDIN1 DIN1 0 PWL(0.0000n 0)
VDIN2 DIN2 0 PWL(0.0000n 0)
VDIN3 DIN3 0 PWL(0.0000n 0)
VTRIM0 TRIM0 0 PWL(0.0000n {vdd})
VTRIM1 TRIM1 0 PWL(0.0000n {vdd})
VTRIM2 TRIM2 0 PWL(0.0000n {vdd})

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
.ic v(xdut.xreg.xfre.s)={vdd}
.ic v(xdut.xreg.xfwe.s)={vdd}
.ic v(xdut.xreg.xfra0.s)={vdd}
.ic v(xdut.xreg.xfra1.s)={vdd}
.ic v(xdut.xreg.xfra2.s)={vdd}
.ic v(xdut.xreg.xfra3.s)={vdd}
.ic v(xdut.xreg.xfra4.s)={vdd}
.ic v(xdut.xreg.xfra5.s)={vdd}
.ic v(xdut.xreg.xfwa0.s)={vdd}
.ic v(xdut.xreg.xfwa1.s)={vdd}
.ic v(xdut.xreg.xfwa2.s)={vdd}
.ic v(xdut.xreg.xfwa3.s)={vdd}
.ic v(xdut.xreg.xfwa4.s)={vdd}
.ic v(xdut.xreg.xfwa5.s)={vdd}
.ic v(xdut.xreg.xfd0.s)={vdd}
.ic v(xdut.xreg.xfd1.s)={vdd}
.ic v(xdut.xreg.xfd2.s)={vdd}
.ic v(xdut.xreg.xfd3.s)={vdd}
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
.ic v(xdut.xcore.xcol15.q0)={vdd}
.ic v(xdut.xcore.xcol15.qb0)=0
.ic v(xdut.xcore.xcol15.q1)={vdd}
.ic v(xdut.xcore.xcol15.qb1)=0
.ic v(xdut.xcore.xcol15.q2)={vdd}
.ic v(xdut.xcore.xcol15.qb2)=0
.ic v(xdut.xcore.xcol15.q3)={vdd}
.ic v(xdut.xcore.xcol15.qb3)=0
.ic v(xdut.xcore.xcol15.q4)={vdd}
.ic v(xdut.xcore.xcol15.qb4)=0
.ic v(xdut.xcore.xcol15.q5)={vdd}
.ic v(xdut.xcore.xcol15.qb5)=0
.ic v(xdut.xcore.xcol15.q6)={vdd}
.ic v(xdut.xcore.xcol15.qb6)=0
.ic v(xdut.xcore.xcol15.q7)={vdd}
.ic v(xdut.xcore.xcol15.qb7)=0
.ic v(xdut.xcore.xcol15.q8)={vdd}
.ic v(xdut.xcore.xcol15.qb8)=0
.ic v(xdut.xcore.xcol15.q9)={vdd}
.ic v(xdut.xcore.xcol15.qb9)=0
.ic v(xdut.xcore.xcol15.q10)={vdd}
.ic v(xdut.xcore.xcol15.qb10)=0
.ic v(xdut.xcore.xcol15.q11)={vdd}
.ic v(xdut.xcore.xcol15.qb11)=0
.ic v(xdut.xcore.xcol15.q12)={vdd}
.ic v(xdut.xcore.xcol15.qb12)=0
.ic v(xdut.xcore.xcol15.q13)={vdd}
.ic v(xdut.xcore.xcol15.qb13)=0
.ic v(xdut.xcore.xcol15.q14)={vdd}
.ic v(xdut.xcore.xcol15.qb14)=0
.ic v(xdut.xcore.xcol15.q15)=0
.ic v(xdut.xcore.xcol15.qb15)={vdd}


.save v(dout3)

.option method=gear reltol=1e-3 klu
.tran 0.125n 60n 0 0.125n
.meas tran dout_1 find v(dout3) at=29.9n
.meas tran dout_2 find v(dout3) at=39.9n
.meas tran dout_3 find v(dout3) at=49.9n
.meas tran errors param='(dout_1 > vdd/2 ? 1 : 0) + (dout_2 < vdd/2 ? 1 : 0) + (dout_3 > vdd/2 ? 1 : 0)'
.end
