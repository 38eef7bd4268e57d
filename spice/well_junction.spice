* corner factors for the kit's p-well to deep n-well junction without series resistance,
* taken from the combined library's own pw2dn factors, so both give the same capacitance
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj / 0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
