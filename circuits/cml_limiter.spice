* cml_limiter: resistor-loaded CML gain stage

* Tail current is 12.5 uA per um of wtail. The load is res_high_po of rwid by rlen.
.subckt cml_limiter vdd vss in_p in_n out_p out_n tail wtail=100 wpair=24 rwid=2.85 rlen=2.25

* tail mirrored from the local 12.5 uA/um reference, L of the reference
xtail t tail vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.5 nf=4
+ ad={0.29*wtail/2} as={0.29*wtail*3/4} pd={4*(wtail/4+0.29)} ps={6*(wtail/4+0.29)}

* input pair
xin_p out_n in_p t vss sky130_fd_pr__nfet_01v8_lvt w={wpair} l=0.15 nf=2
+ ad={0.29*wpair/2} as={0.29*wpair} pd={2*(wpair/2+0.29)} ps={4*(wpair/2+0.29)}
xin_n out_p in_n t vss sky130_fd_pr__nfet_01v8_lvt w={wpair} l=0.15 nf=2
+ ad={0.29*wpair/2} as={0.29*wpair} pd={2*(wpair/2+0.29)} ps={4*(wpair/2+0.29)}

* loads
xr_p vdd out_p vss sky130_fd_pr__res_high_po w={rwid} l={rlen}
xr_n vdd out_n vss sky130_fd_pr__res_high_po w={rwid} l={rlen}

.ends cml_limiter
