* critical column as drawn: no wire loads, neighbour bit lines as bare ports
.subckt column WBL WBLB RBL CS SDE PCB SSL SSLB D EN SO
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS WBL_L WBLB_L RBL_L WBL_R WBLB_R RBL_R

* cells, row 0 next to the sense stage
XC0 WBL WBLB WWL0 RWL0 RBL SL VDD VSS bitcell
XC1 WBL WBLB WWL1 RWL1 RBL SL VDD VSS bitcell
XC2 WBL WBLB WWL2 RWL2 RBL SL VDD VSS bitcell
XC3 WBL WBLB WWL3 RWL3 RBL SL VDD VSS bitcell
XC4 WBL WBLB WWL4 RWL4 RBL SL VDD VSS bitcell
XC5 WBL WBLB WWL5 RWL5 RBL SL VDD VSS bitcell
XC6 WBL WBLB WWL6 RWL6 RBL SL VDD VSS bitcell
XC7 WBL WBLB WWL7 RWL7 RBL SL VDD VSS bitcell
XC8 WBL WBLB WWL8 RWL8 RBL SL VDD VSS bitcell
XC9 WBL WBLB WWL9 RWL9 RBL SL VDD VSS bitcell
XC10 WBL WBLB WWL10 RWL10 RBL SL VDD VSS bitcell
XC11 WBL WBLB WWL11 RWL11 RBL SL VDD VSS bitcell
XC12 WBL WBLB WWL12 RWL12 RBL SL VDD VSS bitcell
XC13 WBL WBLB WWL13 RWL13 RBL SL VDD VSS bitcell
XC14 WBL WBLB WWL14 RWL14 RBL SL VDD VSS bitcell
XC15 WBL WBLB WWL15 RWL15 RBL SL VDD VSS bitcell

* column periphery
XF SL CS SDE VDD VSS footer
XP RBL PCB VDD precharge
XS RBL SSL SSLB SO VDD VSS sense
XW D EN WBL WBLB VDD VSS wdriver
.ends
