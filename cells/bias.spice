.subckt bias VDDA VSS IOPA

* PMOS MIRROR
xmp1 nb pg VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ lvt for headroom at ss, gm/ID 8
xmp2 pg pg VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same as mp1

* REFERENCE SIDE, 3 UNITS
xmn1a nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, gm/ID 18, long L for output resistance
xmn1b nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn1c nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DEGENERATED SIDE, 12 UNITS
xmn2a pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 4
xmn2b pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2c pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2d pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2e pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2f pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2g pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2h pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2i pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2j pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2k pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2l pg nb rs VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DEGENERATION
xrs rs VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20.8 $ 12 uA a branch at tt

* OUTPUT, 2 UNITS
* Wider than the reference units, so the output is 5/6 of a branch and the core carries less
* current for the 10 uA that the op-amp needs.
xmn3a IOPA nb VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20/48 of the reference, 5 uA
xmn3b IOPA nb VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* START-UP
* The pull-up holds su high while the core is off, so xmsk pulls the mirror gate down from any
* operating point, ramped or not. Once nb conducts, xmsd holds su low and xmsk is off.
xmspa su_mid VSS VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ weak pull-up, two in series for under 1 uA
xmspb su VSS su_mid VDDA sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ same as xmspa
xmsd su nb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds su under 25 mV at ff and -40 C, where the pull-up is strongest
xmsk pg su VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick device

.ends bias
