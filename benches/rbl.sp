* topsram8 critical column, read of the farthest cell (row 15) onto RBL

.include $ROOT/spice/column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the input buffers on their own rail
VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* precharge until 1 ns and RWL15 from 2 ns, with the footer selected and the sense stage transparent
VPCB BPCB 0 PWL(0 0 1n 0 1.05n {vdd})
XBPCB PCB BPCB VDRV 0 sg13g2_buf_1
VRWL BRWL 0 PWL(0 0 2n 0 2.05n {vdd})
XBRWL RWL15 BRWL VDRV 0 sg13g2_buf_1
VCS BCS 0 {vdd}
XBCS CS BCS VDRV 0 sg13g2_buf_1
VSDE BSDE 0 0
XBSDE SDE BSDE VDRV 0 sg13g2_buf_1
VSSL BSSL 0 {vdd}
XBSSL SSL BSSL VDRV 0 sg13g2_buf_1
VSSLB BSSLB 0 0
XBSSLB SSLB BSSLB VDRV 0 sg13g2_buf_1

* write driver enabled with D low, holding WBL low and WBLB high, and no write word line
VD BD 0 0
XBD D BD VDRV 0 sg13g2_buf_1
VEN BEN 0 {vdd}
XBEN EN BEN VDRV 0 sg13g2_buf_1

* device under test, with the other rows and the neighbours' bit lines quiet
XDUT WBL WBLB RBL CS SDE PCB SSL SSLB D EN SO
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD 0 0 VDD VDD 0 VDD VDD column

* light load on SO
CSO SO 0 2f

* row 15 holds a 1 on QB, so its M7 conducts
.ic v(xdut.q15)=0
.ic v(xdut.qb15)={vdd}

.save v(rwl15) v(rbl) v(xdut.xs.sn) v(so)
.option klu
.tran 5p 4n 0 5p

* We call the sense stage tripped when SN, its first inverter's output, crosses VDD/2.
* That includes the inverter's own delay, so it is later than RBL passing the threshold.
.meas tran t_rwl when v(rwl15)='vdd/2' rise=1
.meas tran t_trip when v(xdut.xs.sn)='vdd/2' rise=1
.meas tran t_half when v(rbl)='vdd/2' fall=1
.meas tran t_so when v(so)='vdd/2' fall=1
.meas tran rbl_discharge_ns param='(t_trip - t_rwl) * 1e9'
.meas tran rbl_half_ns param='(t_half - t_rwl) * 1e9'
.meas tran so_ns param='(t_so - t_rwl) * 1e9'
.end
