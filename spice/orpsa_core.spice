* ORPSA assembly: analog core and the hard block with its controller
* Wire loads Cw_* are estimates from the planned floorplan, not extracted. fcmp's own input
* wiring is in its extracted netlist; Cw_YP/Cw_YN are the route from the fine array to it.

.subckt orpsa_core VINP VINN VREF VTRIM CLK SAMPLE XFER ENC ENF CAL RSTC RSTF
+ SELC3 SELC2 SELC1 SELC0 SELF3 SELF2 SELF1 SELF0 T4 T3 T2 T1 T0
+ CBH3 CBH2 CBH1 CBH0 CBL3 CBL2 CBL1 CBL0 FBH3 FBH2 FBH1 FBH0 FBL3 FBL2 FBL1 FBL0 CDEC FDEC
+ VDDA VSSA

* sampling and transfer switches
XSP VINP XP SAMPLE VDDA VSSA bootsw_s
XSN VINN XN SAMPLE VDDA VSSA bootsw_s
XTP XP YP XFER VDDA VSSA bootsw_t
XTN XN YN XFER VDDA VSSA bootsw_t

* coarse stage
XCC XP XN OUTCP OUTCN CLK SELC3 SELC2 SELC1 SELC0 RSTC CBH3 CBH2 CBH1 CBH0 CBL3 CBL2 CBL1 CBL0
+ VREF VDDA VSSA cdac_c
XKC XP XN CLK ENC OUTCP OUTCN CDEC VDDA VSSA cmp_c

* fine stage
XCF YP YN OUTFP OUTFN CLK SELF3 SELF2 SELF1 SELF0 RSTF FBH3 FBH2 FBH1 FBH0 FBL3 FBL2 FBL1 FBL0
+ VREF VDDA VSSA cdac_f
XKF YP YN CLK ENF CAL T4 T3 T2 T1 T0 OUTFP OUTFN FDEC VTRIM VDDA VSSA fcmp

* estimated wire loads
Cw_XP XP VSSA 15f
Cw_XN XN VSSA 15f
Cw_YP YP VSSA 4f
Cw_YN YN VSSA 4f
Cw_OUTCP OUTCP VSSA 6f
Cw_OUTCN OUTCN VSSA 6f
Cw_OUTFP OUTFP VSSA 6f
Cw_OUTFN OUTFN VSSA 6f
Cw_CLK CLK VSSA 25f
Cw_VREF VREF VSSA 20f
.ends orpsa_core

* the hard block: core and controller; the core takes its clock from the controller's tree
.subckt orpsa VINP VINN VREF VTRIM CLK RST_N TRIM_FORCE TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID CAL_DONE
+ TRIM_OUT4 TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 VDDA VSSA VDDD VSSD params: tctl=1.5n ttree=0
XCORE VINP VINN VREF VTRIM CLKA SAMPLE XFER ENC ENF CAL RSTC RSTF
+ SELC3 SELC2 SELC1 SELC0 SELF3 SELF2 SELF1 SELF0 T4 T3 T2 T1 T0
+ CBH3 CBH2 CBH1 CBH0 CBL3 CBL2 CBL1 CBL0 FBH3 FBH2 FBH1 FBH0 FBL3 FBL2 FBL1 FBL0 CDEC FDEC
+ VDDA VSSA orpsa_core
XCTRL CLK RST_N TRIM_FORCE TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ CBH3 CBH2 CBH1 CBH0 CBL3 CBL2 CBL1 CBL0 FBH3 FBH2 FBH1 FBH0 FBL3 FBL2 FBL1 FBL0 FDEC
+ CLKA SAMPLE XFER ENC ENF CAL RSTC RSTF SELC3 SELC2 SELC1 SELC0 SELF3 SELF2 SELF1 SELF0
+ T4 T3 T2 T1 T0 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID CAL_DONE
+ TRIM_OUT4 TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 VDDD sar_ctrl tctl={tctl} ttree={ttree}

* estimated wire loads of the control nets
Cw_SAMPLE SAMPLE VSSD 4f
Cw_XFER XFER VSSD 4f
Cw_ENC ENC VSSD 3f
Cw_ENF ENF VSSD 3f
Cw_CAL CAL VSSD 3f
Cw_RSTC RSTC VSSD 4f
Cw_RSTF RSTF VSSD 3f
.ends orpsa
