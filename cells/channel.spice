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

* Ci, 36 units of 694.5 fF in a ring of dummies
xci inn VOUT VSS ci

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

* DECISION LOAD
* Where the SAR's cells are left out, DEC still drives the five gate inputs that the SAR gives it.
.subckt decision_load DEC VDDD VSS
xload1 DEC VSS VSS VDDD VDDD nc1 sky130_fd_sc_hd__inv_1
xload2 DEC VSS VSS VDDD VDDD nc2 sky130_fd_sc_hd__inv_1
xload3 DEC VSS VSS VDDD VDDD nc3 sky130_fd_sc_hd__inv_1
xload4 DEC VSS VSS VDDD VDDD nc4 sky130_fd_sc_hd__inv_1
xload5 DEC VSS VSS VDDD VDDD nc5 sky130_fd_sc_hd__inv_1
.ends decision_load

* CORE WITH THE CODE FROM THE FUSE PINS
* Benches that do not test the search leave the SAR's cells out, which cuts a channel period to
* about a third. With TRIM low the SAR passes FUSE to CODE, so the array takes the fuse
* lines here, and CODE and DONE are held by 1 kohm.
.subckt channel_core_fused VDDA VDDD VSS CLK RST_N TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE VB VEXH VEXL VRH VRL SDRV SIN VOUT OPOUT
xan VDDA VSS CLK FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 dec VB VEXH VEXL VRH VRL SDRV SIN VOUT OPOUT
+ channel_analog
xload dec VDDD VSS decision_load
rcode0 CODE0 FUSE0 1k
rcode1 CODE1 FUSE1 1k
rcode2 CODE2 FUSE2 1k
rcode3 CODE3 FUSE3 1k
rcode4 CODE4 FUSE4 1k
rdone DONE VSS 1k
.ends channel_core_fused

.subckt channel_fused VDDA VDDD VSS CLK RST_N TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE VB VEXH VEXL VRH VRL SDRV SIN VOUT
xcore VDDA VDDD VSS CLK RST_N TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE VB VEXH VEXL VRH VRL SDRV SIN VOUT VOUT channel_core_fused
.ends channel_fused

* CORE WITH THE SAR AS ITS RTL
* The trim bench's mismatch runs take the SAR as rtl/sar.sv, a Verilator model in d_cosim,
* which costs a fraction of its standard cells. The deck defines the model sar_rtl, which
* names build/sar/sar_cosim.so. The bridges switch at half of VDDD and drive the code lines
* from VDDD with 0.2 ns edges, about as fast as the cells' outputs into the array's gates.
.subckt channel_core_rtl VDDA VDDD VSS CLK RST_N TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE VB VEXH VEXL VRH VRL SDRV SIN VOUT OPOUT
xan VDDA VSS CLK CODE0 CODE1 CODE2 CODE3 CODE4 dec VB VEXH VEXL VRH VRL SDRV SIN VOUT OPOUT
+ channel_analog
asar_in [CLK RST_N TRIM dec FUSE4 FUSE3 FUSE2 FUSE1 FUSE0]
+ [d_clk d_rst_n d_trim d_dec d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0] sar_sense
asar [d_clk d_rst_n d_trim d_dec d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_done] sar_rtl
asar_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+ [CODE4 CODE3 CODE2 CODE1 CODE0 DONE] sar_drive
.model sar_sense adc_bridge in_low={0.5*vsupd} in_high={0.5*vsupd}
.model sar_drive dac_bridge out_low=0 out_high={vsupd} t_rise=0.2n t_fall=0.2n
xload dec VDDD VSS decision_load
.ends channel_core_rtl

* MACRO
.subckt channel VDDA VDDD VSS CLK RST_N TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE VB VEXH VEXL VRH VRL SDRV SIN VOUT
xcore VDDA VDDD VSS CLK RST_N TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE VB VEXH VEXL VRH VRL SDRV SIN VOUT VOUT channel_core
.ends channel

.subckt channel_rtl VDDA VDDD VSS CLK RST_N TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE VB VEXH VEXL VRH VRL SDRV SIN VOUT
xcore VDDA VDDD VSS CLK RST_N TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE VB VEXH VEXL VRH VRL SDRV SIN VOUT VOUT channel_core_rtl
.ends channel_rtl
