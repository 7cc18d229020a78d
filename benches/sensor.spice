* Interdigitated sensor on the board, with pads and wiring
* csens is a global parameter so that benches can step it with alterparam.
.subckt sensor DRIVE SENSE VSS
cpad_drive DRIVE VSS 2p
rdrive DRIVE drive_wire 10
cwire_drive drive_wire VSS 5p
csens drive_wire sense_wire {csens}
cwire_sense sense_wire VSS 5p
rsense sense_wire SENSE 10
cpad_sense SENSE VSS 2p
.ends sensor
