* out_stage's well junctions for its block benches, instance xdut on outputs outp and outn.
* Well junctions of the layout, from the kit generators' devices with guard rings (Magic gencell bounding
* boxes; a p-well island is the guard ring's box plus 0.12 um a side, as tia_core draws them), the junction
* models without series resistance. Level shifters' p-well islands in deep n-well on vdd, 17.27 x 7.34 um:
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
dwell_lsp xdut.lsp vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=126.8 pj=49.2
dwell_lsn xdut.lsn vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=126.8 pj=49.2
* n-wells off vdd, to the substrate: the pair's on its sources and the K device's on its source (17.47 x
* 6.69 um each), the output followers' on the outputs (14.31 x 7.19 um).
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = {sw_nw_pw_cj/9.155e-05}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = {sw_func_nw_pw_cj}
dwell_sp 0 xdut.sp sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=116.9 pj=48.3
dwell_sn 0 xdut.sn sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=116.9 pj=48.3
dwell_nk 0 xdut.nk sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=116.9 pj=48.3
dwell_outp 0 outp sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=102.9 pj=43.0
dwell_outn 0 outn sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=102.9 pj=43.0
