* topsram8 read phase at a 40% clock high time, slice, code 7
* written by benches/readphase.py, do not edit

.include $ROOT/spice/column.spice
.include $ROOT/spice/slicecore.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/slice.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the drivers on their own so that the macro's energy is read alone
VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* inputs through a kit buffer
VCLK BCLK 0 PWL(0.0000n 0 10.0000n 0 10.3000n {vdd} 14.0000n {vdd} 14.3000n 0 20.0000n 0 20.3000n {vdd} 24.0000n {vdd} 24.3000n 0 30.0000n 0 30.3000n {vdd} 34.0000n {vdd} 34.3000n 0 40.0000n 0 40.3000n {vdd} 44.0000n {vdd} 44.3000n 0 50.0000n 0 50.3000n {vdd} 54.0000n {vdd} 54.3000n 0)
XBCLK CLK BCLK VDRV 0 sg13g2_buf_1
VRE BRE 0 PWL(0.0000n 0 15.0000n 0 15.3000n {vdd} 45.0000n {vdd} 45.3000n 0)
XBRE RE BRE VDRV 0 sg13g2_buf_1
VWE BWE 0 PWL(0.0000n 0)
XBWE WE BWE VDRV 0 sg13g2_buf_1
VRA0 BRA0 0 PWL(0.0000n 0 15.0000n 0 15.3000n {vdd} 45.0000n {vdd} 45.3000n 0)
XBRA0 RA0 BRA0 VDRV 0 sg13g2_buf_1
VRA1 BRA1 0 PWL(0.0000n 0 15.0000n 0 15.3000n {vdd} 45.0000n {vdd} 45.3000n 0)
XBRA1 RA1 BRA1 VDRV 0 sg13g2_buf_1
VRA2 BRA2 0 PWL(0.0000n 0 15.0000n 0 15.3000n {vdd} 25.0000n {vdd} 25.3000n 0 35.0000n 0 35.3000n {vdd} 45.0000n {vdd} 45.3000n 0)
XBRA2 RA2 BRA2 VDRV 0 sg13g2_buf_1
VRA3 BRA3 0 PWL(0.0000n 0 15.0000n 0 15.3000n {vdd} 45.0000n {vdd} 45.3000n 0)
XBRA3 RA3 BRA3 VDRV 0 sg13g2_buf_1
VRA4 BRA4 0 PWL(0.0000n 0 15.0000n 0 15.3000n {vdd} 45.0000n {vdd} 45.3000n 0)
XBRA4 RA4 BRA4 VDRV 0 sg13g2_buf_1
VRA5 BRA5 0 PWL(0.0000n 0 15.0000n 0 15.3000n {vdd} 45.0000n {vdd} 45.3000n 0)
XBRA5 RA5 BRA5 VDRV 0 sg13g2_buf_1
VWA0 BWA0 0 PWL(0.0000n 0)
XBWA0 WA0 BWA0 VDRV 0 sg13g2_buf_1
VWA1 BWA1 0 PWL(0.0000n 0)
XBWA1 WA1 BWA1 VDRV 0 sg13g2_buf_1
VWA2 BWA2 0 PWL(0.0000n 0)
XBWA2 WA2 BWA2 VDRV 0 sg13g2_buf_1
VWA3 BWA3 0 PWL(0.0000n 0)
XBWA3 WA3 BWA3 VDRV 0 sg13g2_buf_1
VWA4 BWA4 0 PWL(0.0000n 0)
XBWA4 WA4 BWA4 VDRV 0 sg13g2_buf_1
VWA5 BWA5 0 PWL(0.0000n 0)
XBWA5 WA5 BWA5 VDRV 0 sg13g2_buf_1
VDIN0 BDIN0 0 PWL(0.0000n 0)
XBDIN0 DIN0 BDIN0 VDRV 0 sg13g2_buf_1
VDIN1 BDIN1 0 PWL(0.0000n 0)
XBDIN1 DIN1 BDIN1 VDRV 0 sg13g2_buf_1
VDIN2 BDIN2 0 PWL(0.0000n 0)
XBDIN2 DIN2 BDIN2 VDRV 0 sg13g2_buf_1
VDIN3 BDIN3 0 PWL(0.0000n 0)
XBDIN3 DIN3 BDIN3 VDRV 0 sg13g2_buf_1
VTRIM0 BTRIM0 0 PWL(0.0000n {vdd})
XBTRIM0 TRIM0 BTRIM0 VDRV 0 sg13g2_buf_1
VTRIM1 BTRIM1 0 PWL(0.0000n {vdd})
XBTRIM1 TRIM1 BTRIM1 VDRV 0 sg13g2_buf_1
VTRIM2 BTRIM2 0 PWL(0.0000n {vdd})
XBTRIM2 TRIM2 BTRIM2 VDRV 0 sg13g2_buf_1

* device under test
XDUT CLK RE WE RA0 RA1 RA2 RA3 RA4 RA5
+ WA0 WA1 WA2 WA3 WA4 WA5
+ DIN0 DIN1 DIN2 DIN3 TRIM0 TRIM1 TRIM2 DOUT0 DOUT1 DOUT2 DOUT3 VDD 0 slice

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

* stored data at the start
.ic v(xdut.xcore.xcol15.xc0.q)={vdd}
.ic v(xdut.xcore.xcol15.xc0.qb)=0
.ic v(xdut.xcore.xcol15.xc1.q)={vdd}
.ic v(xdut.xcore.xcol15.xc1.qb)=0
.ic v(xdut.xcore.xcol15.xc2.q)={vdd}
.ic v(xdut.xcore.xcol15.xc2.qb)=0
.ic v(xdut.xcore.xcol15.xc3.q)={vdd}
.ic v(xdut.xcore.xcol15.xc3.qb)=0
.ic v(xdut.xcore.xcol15.xc4.q)={vdd}
.ic v(xdut.xcore.xcol15.xc4.qb)=0
.ic v(xdut.xcore.xcol15.xc5.q)={vdd}
.ic v(xdut.xcore.xcol15.xc5.qb)=0
.ic v(xdut.xcore.xcol15.xc6.q)={vdd}
.ic v(xdut.xcore.xcol15.xc6.qb)=0
.ic v(xdut.xcore.xcol15.xc7.q)={vdd}
.ic v(xdut.xcore.xcol15.xc7.qb)=0
.ic v(xdut.xcore.xcol15.xc8.q)={vdd}
.ic v(xdut.xcore.xcol15.xc8.qb)=0
.ic v(xdut.xcore.xcol15.xc9.q)={vdd}
.ic v(xdut.xcore.xcol15.xc9.qb)=0
.ic v(xdut.xcore.xcol15.xc10.q)={vdd}
.ic v(xdut.xcore.xcol15.xc10.qb)=0
.ic v(xdut.xcore.xcol15.xc11.q)={vdd}
.ic v(xdut.xcore.xcol15.xc11.qb)=0
.ic v(xdut.xcore.xcol15.xc12.q)={vdd}
.ic v(xdut.xcore.xcol15.xc12.qb)=0
.ic v(xdut.xcore.xcol15.xc13.q)={vdd}
.ic v(xdut.xcore.xcol15.xc13.qb)=0
.ic v(xdut.xcore.xcol15.xc14.q)={vdd}
.ic v(xdut.xcore.xcol15.xc14.qb)=0
.ic v(xdut.xcore.xcol15.xc15.q)=0
.ic v(xdut.xcore.xcol15.xc15.qb)={vdd}


.save v(dout3)

.option method=gear reltol=1e-3 itl4=30 klu
.tran 0.125n 60n 0 0.125n
.meas tran dout_1 find v(dout3) at=29.9n
.meas tran dout_2 find v(dout3) at=39.9n
.meas tran dout_3 find v(dout3) at=49.9n
.meas tran errors param='(dout_1 > vdd/2 ? 1 : 0) + (dout_2 < vdd/2 ? 1 : 0) + (dout_3 > vdd/2 ? 1 : 0)'
.end
