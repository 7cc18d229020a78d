.subckt opamp INP INN OUT IBIAS VDDA VSS

* BIAS REFERENCE
* The PMOS are all lvt because the standard pfet needs about 1.35 V of VSG at ss.
xdiode IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, 2.5 uA/um, gm/ID 8
xcopy_n bias_n IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xcopy_c cascode_n IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xbias_n bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=28.8 l=6 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76 $ sink unit, gm/ID 15, L for ro

* cascode gate bias
xrep_n cascode_n cascode_n cascode_foot VSS sky130_fd_pr__nfet_01v8 w=25.6 l=4 nf=2 ad=3.712 as=7.424 pd=26.18 ps=52.36 $ replica of the NMOS cascode at its current density
xres_n cascode_foot VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50k, folding nodes at 0.25 V
xpull_p cascode_p bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=28.8 l=6 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76 $ 5 uA
xrep_p cascode_p cascode_p cascode_head VDDA sky130_fd_pr__pfet_01v8_lvt w=68 l=2 nf=8 ad=9.86 as=12.325 pd=70.32 ps=87.9 $ replica of the PMOS cascode
xres_p VDDA cascode_head VSS sky130_fd_pr__res_high_po w=0.35 l=59.3 $ 60k, 0.3 V across the mirror

* INPUT PAIR AND TAIL
xtail tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=9 l=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 24 uA
xin_p fold_p INP tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=3 nf=16 ad=58 as=65.25 pd=404.6 ps=455.2 $ 11 uA, gm/ID 16, L for ro and 1/f
xin_n fold_n INN tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=3 nf=16 ad=58 as=65.25 pd=404.6 ps=455.2 $ 11 uA, gm/ID 16, L for ro and 1/f

* FOLDED CASCODE
xsink_p fold_p bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=94.5 l=6 nf=6 ad=13.7 as=18.27 pd=96.24 ps=128.3 $ 18 uA, wide for VDS above vdsat, L for ro
xsink_n fold_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=94.5 l=6 nf=6 ad=13.7 as=18.27 pd=96.24 ps=128.3 $ 18 uA, wide for VDS above vdsat, L for ro
xcasn_p stage1 cascode_n fold_p VSS sky130_fd_pr__nfet_01v8 w=36 l=4 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ 7 uA, gm/ID 17, L 4 for gm ro with 0.26 V across it
xcasn_n mirror cascode_n fold_n VSS sky130_fd_pr__nfet_01v8 w=36 l=4 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ same as xcasn_p
xcasp_p stage1 cascode_p source_p VDDA sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ gm/ID 14, L for gm ro
xcasp_n mirror cascode_p source_n VDDA sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ gm/ID 14, L for gm ro
xmir_p source_p mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ gm/ID 12, L for ro
xmir_n source_n mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ gm/ID 12, L for ro

* OUTPUT STAGE
xpull_l load_gate bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=28.8 l=6 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76 $ 5 uA
xload_ref load_gate load_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.31 uA/um like the load
xm7 OUT load_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1920 l=1 nf=80 ad=278.4 as=285.4 pd=1943 ps=1992 $ 0.75 mA, gm/ID 13 for the swing, 24 um fingers for the 15 um tap distance
xm6 OUT stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1400 l=0.3 nf=70 ad=203 as=208.8 pd=1420 ps=1461 $ gm/ID 22 near weak inversion

* COMPENSATION
xrz stage1 comp VSS sky130_fd_pr__res_high_po w=1.41 l=10.6 $ 2.2k, 1/gm6 + 1/(2.5 gm1) at 18 mS and 190 uS
* Cc is built of 25 um units because the layout's MIM generator clamps a plate to 30 um a side.
xcc1 comp OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of eight, 10.1 pF in all for GBW 2.6 MHz at tt
xcc2 comp OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of eight, 10.1 pF in all for GBW 2.6 MHz at tt
xcc3 comp OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of eight, 10.1 pF in all for GBW 2.6 MHz at tt
xcc4 comp OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of eight, 10.1 pF in all for GBW 2.6 MHz at tt
xcc5 comp OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of eight, 10.1 pF in all for GBW 2.6 MHz at tt
xcc6 comp OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of eight, 10.1 pF in all for GBW 2.6 MHz at tt
xcc7 comp OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of eight, 10.1 pF in all for GBW 2.6 MHz at tt
xcc8 comp OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of eight, 10.1 pF in all for GBW 2.6 MHz at tt

.ends opamp
