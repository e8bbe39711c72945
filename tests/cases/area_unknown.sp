.subckt rx_slice in out vss
xq in out vss sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
.ends rx_slice
