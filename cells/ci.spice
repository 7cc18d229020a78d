.subckt ci INN VOUT VSS

* UNITS
* Top plates (capm, metal4) on INN and bottom plates (metal3) on VOUT, so the bottom plate's
* substrate capacitance loads the driven output.
xc01 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49  $ 694.5 fF at tt (2 fF/um2 after 0.15 um of edge bias), l 10 nm over w so 36 give 25.00 pF
xc02 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc03 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc04 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc05 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc06 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc07 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc08 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc09 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc10 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc11 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc12 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc13 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc14 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc15 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc16 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc17 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc18 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc19 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc20 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc21 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc22 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc23 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc24 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc25 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc26 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc27 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc28 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc29 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc30 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc31 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc32 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc33 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc34 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc35 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xc36 INN VOUT sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49

* DUMMY RING
xd01 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49  $ same unit, so every active unit sees a unit beside it
xd02 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd03 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd04 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd05 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd06 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd07 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd08 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd09 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xd28 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
.ends ci
