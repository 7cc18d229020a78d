* Capacitive liquid-level channel, top level

* The SAR is the netlist that Yosys makes from rtl/sar.sv.
.include ../build/sar/sar.spice

* ANALOG BLOCKS AND CI
* OPOUT is the op-amp's output and VOUT the net that carries Ci, the reset switch and the
* comparator. The SAR is left out here, so that the comparator's bench can hold the code from
* its own pins and run about three times faster.
.subckt channel_analog VDDA VSS CLK CODE0 CODE1 CODE2 CODE3 CODE4 DEC VB VEXH VEXL VRH VRL
+ SDRV SIN VOUT OPOUT

* blocks
xbias VDDA VSS iopa bias
xopa VB inn OPOUT iopa VDDA VSS opamp
xsw CLK inn VOUT VEXH VEXL SDRV phi1 phi1b phi2 phi2b strobe VDDA VSS switches
xref inn VRH VRL phi1 phi1b phi2 phi2b CODE0 CODE1 CODE2 CODE3 CODE4 VDDA VSS refarray
xcmp VOUT VB strobe DEC VDDA VSS comparator

* Ci, five 5 pF plates
* Top plates on the virtual ground, bottom plates on the driven output. 49.85 um sides give
* 5.00 pF at tt (50 um after edge bias at 2 fF/um2).
xci1 inn VOUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xci2 inn VOUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xci3 inn VOUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xci4 inn VOUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xci5 inn VOUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* wire estimates
rsin SIN inn 1                           $ pad to op-amp input, metal
cw_inn inn VSS 300f
cw_vout VOUT VSS 300f
cw_opout OPOUT VSS 50f
cw_phi1 phi1 VSS 100f
cw_phi1b phi1b VSS 100f
cw_phi2 phi2 VSS 100f
cw_phi2b phi2b VSS 100f
cw_strobe strobe VSS 20f
cw_dec DEC VSS 10f
cw_iopa iopa VSS 20f
cw_code0 CODE0 VSS 30f
cw_code1 CODE1 VSS 30f
cw_code2 CODE2 VSS 30f
cw_code3 CODE3 VSS 30f
cw_code4 CODE4 VSS 30f
.ends channel_analog

* CORE WITH THE OP-AMP OUTPUT ON ITS OWN PORT
* channel ties OPOUT to VOUT; loop and rz benches break the loop between them.
.subckt channel_core VDDA VDDD VSS CLK RST_N TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE VB VEXH VEXL VRH VRL SDRV SIN VOUT OPOUT
xan VDDA VSS CLK CODE0 CODE1 CODE2 CODE3 CODE4 dec VB VEXH VEXL VRH VRL SDRV SIN VOUT OPOUT
+ channel_analog
xsar CLK RST_N TRIM dec FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 CODE0 CODE1 CODE2 CODE3 CODE4 DONE VDDD VSS sar
.ends channel_core

* MACRO
.subckt channel VDDA VDDD VSS CLK RST_N TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE VB VEXH VEXL VRH VRL SDRV SIN VOUT
xcore VDDA VDDD VSS CLK RST_N TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE VB VEXH VEXL VRH VRL SDRV SIN VOUT VOUT channel_core
.ends channel
