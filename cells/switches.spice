.subckt switches CLK INN VOUT VEXH VEXL SDRV PHI1 PHI1B PHI2 PHI2B STROBE VDDA VSS

* CLOCK INPUT AND STROBE
Xclkinn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on CLK
Xclkinp clkb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xstrbn STROBE clkb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF latch clock in 0.3 ns
Xstrbp STROBE clkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x for rise
Xclkpn clkp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min drive
Xclkpp clkp clkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise

* HOLD DELAY
* phi2 falls on the delayed clock, so the comparator strobed by CLK rising decides while phi2
* still holds VOUT. Poly R and MIM C move in opposite directions to the MOS corners.
Xhd0n hdr clkp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 64k only
Xhd0p hdr clkp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xhdr hdr hdc VSS sky130_fd_pr__res_high_po w=0.35 l=63 $ 64 kohm, RC 64 ns
Xhdc hdc VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
Xhd1n hd1 hdc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow ramp input
Xhd1p hd1 hdc VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xhd2n hd2 hd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edge restore
Xhd2p hd2 hd1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xhd3n clkd hd2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edge restore
Xhd3p clkd hd2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise

* NON-OVERLAP CORE
* phi1 = NOR(clkb, phi2 delayed), phi2 = NOR(clk delayed, phi1 delayed)
Xn1na ph1c clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min NOR pull-down
Xn1nb ph1c fb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min NOR pull-down
Xn1pa n1s clkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, 4x for rise
Xn1pb ph1c fb2 n1s VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, 4x for rise
Xn2na ph2c clkd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min NOR pull-down
Xn2nb ph2c fb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min NOR pull-down
Xn2pa n2s clkd VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, 4x for rise
Xn2pb ph2c fb1 n2s VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, 4x for rise

* GAP DELAYS
Xgd10n gr1 ph1c VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 64k only
Xgd10p gr1 ph1c VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xgr1 gr1 gc1 VSS sky130_fd_pr__res_high_po w=0.35 l=63 $ 64 kohm, RC 32 ns
Xgc1 gc1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF
Xgd11n ga1 gc1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow ramp input
Xgd11p ga1 gc1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xgd12n gb1 ga1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edge restore
Xgd12p gb1 ga1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xgd13n fb1 gb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edge restore
Xgd13p fb1 gb1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xgd20n gr2 ph2c VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 64k only
Xgd20p gr2 ph2c VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xgr2 gr2 gc2 VSS sky130_fd_pr__res_high_po w=0.35 l=63 $ 64 kohm, RC 32 ns
Xgc2 gc2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF
Xgd21n ga2 gc2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow ramp input
Xgd21p ga2 gc2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xgd22n gb2 ga2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edge restore
Xgd22p gb2 ga2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xgd23n fb2 gb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edge restore
Xgd23p fb2 gb2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise

* PHASE DRIVERS
* PHIxB comes one stage earlier than PHIx, so each pair crosses within one stage delay.
Xbu1n bu1 ph1c VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min
Xbu1p bu1 ph1c VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xbv1n bv1 bu1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 4
Xbv1p bv1 bu1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x for rise
Xbb1n PHI1B bv1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS gates and array logic
Xbb1p PHI1B bv1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x for rise
Xbw1n bw1 bv1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 4
Xbw1p bw1 bv1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x for rise
Xbd1n PHI1 bw1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ about 0.4 pF of switch gates
Xbd1p PHI1 bw1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ 2x for rise
Xbu2n bu2 ph2c VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min
Xbu2p bu2 ph2c VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for rise
Xbv2n bv2 bu2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 4
Xbv2p bv2 bu2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x for rise
Xbb2n PHI2B bv2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS gates and array logic
Xbb2p PHI2B bv2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x for rise
Xbw2n bw2 bv2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 4
Xbw2p bw2 bv2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x for rise
Xbd2n PHI2 bw2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ about 0.4 pF of switch gates
Xbd2p PHI2 bw2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ 2x for rise

* RESET SWITCH
* NMOS alone. Both sides sit at VB in reset, where a PMOS does not conduct, and a PMOS held
* off by VDDA leaks nanoamperes from VOUT into INN near the top of the swing when hot.
Xrstn INN PHI1 VOUT VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ 12 ohm at 0.35 V at ss, limit 20

* SENSOR DRIVE
Xdrhn SDRV PHI1 VEXH VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 32 ohm at 0.45 V at ss, limit 50
Xdrhp SDRV PHI1B VEXH VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, off below 0.5 V
Xdrln SDRV PHI2 VEXL VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 25 ohm at 0.35 V at ss, limit 50
Xdrlp SDRV PHI2B VEXL VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, off below 0.5 V

.ends switches
