* out_stage's well junctions for its block benches, instance xdut on outputs outp and outn: the same
* subcircuit as the top level's. A deck that also includes core_fixture.spice (which reads junctions.spice) includes
* out_stage_wells.spice and this instance line itself.
.include ../cells/junctions.spice
.include ../cells/out_stage_wells.spice
xout_wells xdut.lsp xdut.lsn xdut.sp xdut.sn xdut.nk outp outn vdd 0 out_stage_wells
