* DELIBERATE BAD INPUT: a model file without the library fets.
.subckt sky130_fd_pr__res_generic_nd r0 r1
R1 r0 r1 1000
.ends sky130_fd_pr__res_generic_nd
