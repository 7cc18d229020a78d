.subckt comparator INP INN STROBE OUT VDDA VSS

* STROBE INVERTER
xmpck clkb STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives tail and resets
xmnck clkb STROBE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL AND INPUT PAIR
* The pair is standard Vt. At 0.35 V an lvt pair runs near 1 V of overdrive, so it integrates
* little before the latch fires and the latch PMOS offset reaches the input almost unscaled.
xmtail tail clkb VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ standard Vt to keep leakage low
xmin1 sn INP tail VDDA sky130_fd_pr__pfet_01v8 W=48 L=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ standard Vt for gm/ID, 0.85 mV of Vt sigma
xmin2 sp INN tail VDDA sky130_fd_pr__pfet_01v8 W=48 L=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ same as min1

* REGENERATIVE PAIRS
* dp rises when INP > INN.
xmcp1 dn dp sn VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt, turns on early in the stack
xmcp2 dp dn sp VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmcn1 dn dp VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ latch gain
xmcn2 dp dn VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* PRECHARGE TO VSS
xmrs1 dn clkb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum load on the latch
xmrs2 dp clkb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs3 sn clkb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs4 sp clkb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BUFFERS
xmpbn dnb dn VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal loads on dp and dn, sized for the wiring
xmnbn dnb dn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpbp dpb dp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbp dpb dp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH, HOLDS WHILE BOTH INPUTS ARE HIGH
xmpq1 q dpb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2
xmpq2 q qb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnq1 q dpb nq VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnq2 nq qb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpqb1 qb dnb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2
xmpqb2 qb q VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnqb1 qb dnb nqb VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnqb2 nqb q VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VB DECOUPLING
* The strobe pulls charge through both input gates. VOUT meets it with Ci in series with the
* input node (19 to 23 pF), so VB gets as much on chip, and the trip point then no longer
* depends on the source that feeds the VB pin. Twelve 30 um units give 21.8 pF at tt.
xdec1 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec2 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec3 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec4 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec5 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec6 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec7 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec8 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec9 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec10 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec11 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec12 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* OUTPUT
xmpo OUT qb VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives five gate inputs and the DEC wiring
xmno OUT qb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
