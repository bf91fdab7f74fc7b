* out_stage's well junctions, for the top level and the stage's block benches alike, from the kit generators'
* outlines with their guard rings (Magic gencell bounding boxes; a p-well island is the guard ring's box plus
* 0.12 um a side, as tia_core draws them); each the kit junction's capacitance at its reverse bias vr at the
* typical corner's operating point (cells/junctions.spice, which the including deck reads first).
.subckt out_stage_wells lsp lsn sp sn nk outp outn vdd vss
* level shifters' p-well islands in deep n-well on vdd (17.27 x 7.34 um), on their sources
xwell_lsp lsp vdd junction_pw2dn area=126.8 pj=49.2 vr=1.60
xwell_lsn lsn vdd junction_pw2dn area=126.8 pj=49.2 vr=1.60
* the n-wells not on vdd, to the substrate: the pair's (13.47 x 4.44 um at L 0.3, W 45), the K device's (16.47 x 6.69 um
* at L 0.45), the followers' on the outputs (14.31 x 7.19 um)
xwell_sp vss sp junction_ps2nw area=59.8 pj=35.8 vr=1.36
xwell_sn vss sn junction_ps2nw area=59.8 pj=35.8 vr=1.36
xwell_nk vss nk junction_ps2nw area=110.2 pj=46.3 vr=1.68
xwell_outp vss outp junction_ps2nw area=102.9 pj=43.0 vr=0.89
xwell_outn vss outn junction_ps2nw area=102.9 pj=43.0 vr=0.89
.ends out_stage_wells
